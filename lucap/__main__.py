# ----------------------------------------------------------------------------
# __main__.py : command-line entry point
# ----------------------------------------------------------------------------
import sys

INTERRUPTED = 130       # the shell's code for a run ended by SIGINT


def interrupted(number, frame):
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    raise KeyboardInterrupt


# Only the first Ctrl-C interrupts, so that a second one cannot break into the handling of the first.
# The block opens before the first import that runs Python code. A SIGINT that the process was started
# to ignore stays ignored.
try:
    import signal
    if signal.getsignal(signal.SIGINT) is signal.default_int_handler:
        signal.signal(signal.SIGINT, interrupted)
    from lucap.cli import main
    code = main()
except KeyboardInterrupt:
    print("lucap: interrupted", file=sys.stderr)
    code = INTERRUPTED
finally:
    # SIGINT stays blocked until the exit, so that CPython exits with 130. Otherwise it kills itself by
    # SIGINT at exit once a KeyboardInterrupt has passed through an exec or eval of a string, even one
    # caught later, as in sympy and dataclasses. The import is repeated because the interrupt can land
    # inside the first one.
    import signal
    signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
sys.exit(code)

# ----------------------------------------------------------------------------
# __main__.py : command-line entry point
# ----------------------------------------------------------------------------
import sys

INTERRUPTED = 130       # the shell's code for a run ended by SIGINT


def interrupted(number, frame):
    lucap.interrupts.append(number)
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    raise KeyboardInterrupt


def unraisable(item):
    """Deliver again a Ctrl-C that Python dropped.

    A KeyboardInterrupt raised inside a weakref callback or a finaliser (the module lock of an import
    is one) is printed and dropped, and the run would go on with SIGINT ignored. The handler is set
    again and a short-lived thread interrupts the main thread once more. It is a thread, because an
    interrupt raised from this hook would land in the hook and be dropped in turn. Should the second
    one land in a callback too, this hook runs again.
    """
    if not issubclass(item.exc_type, KeyboardInterrupt):
        sys.__unraisablehook__(item)
        return
    try:
        signal.signal(signal.SIGINT, interrupted)
    except ValueError:              # not the main thread; the handler set there still stands
        pass
    _thread.start_new_thread(_thread.interrupt_main, (signal.SIGINT,))


# Only the first Ctrl-C interrupts, so that a second one cannot break into the handling of the first.
# The block opens before the first import that runs Python code. A SIGINT that the process was started
# to ignore stays ignored.
try:
    import _thread
    import signal

    import lucap
    if signal.getsignal(signal.SIGINT) is signal.default_int_handler:
        signal.signal(signal.SIGINT, interrupted)
        sys.unraisablehook = unraisable
    from lucap.cli import main

    # A library that catches every exception can swallow the KeyboardInterrupt of a Ctrl-C during its
    # import, which leaves SIGINT ignored; the Ctrl-C kept by the handler still ends the run here, and
    # once more after the commands' own imports.
    if lucap.interrupts:
        raise KeyboardInterrupt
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

# ----------------------------------------------------------------------------
# __main__.py : entry point of python -m proof
# ----------------------------------------------------------------------------
import sys

INTERRUPTED = 130       # the shell's code for a run ended by SIGINT
EARLY = "proof: interrupted; no verdict was changed"
noted = []


def note(number, frame):
    noted.append(number)


def unraisable(item):
    """A KeyboardInterrupt that Python dropped in a weakref callback or a finaliser counts as a Ctrl-C."""
    if issubclass(item.exc_type, KeyboardInterrupt):
        _thread.interrupt_main(signal.SIGINT)
    else:
        sys.__unraisablehook__(item)


def early():
    print(EARLY, file=sys.stderr, flush=True)
    sys.exit(INTERRUPTED)


# Ctrl-C never raises KeyboardInterrupt in the imports. Raised there, it can be turned into another
# error by the library it lands in (numpy reports a failed import), and once it has passed through an
# exec or eval of a string, as in sympy and typing, CPython kills itself by SIGINT at the exit. A Ctrl-C
# is noted instead until the runner takes SIGINT, and the proof ends once the imports are done. A SIGINT
# that the process was started to ignore stays ignored.
try:
    import _thread
    import signal
    taken = signal.getsignal(signal.SIGINT) is signal.default_int_handler
    if taken:
        signal.signal(signal.SIGINT, note)
        sys.unraisablehook = unraisable
except KeyboardInterrupt:
    early()

from proof.cli import Runner, main, take_interrupts

runner = Runner()
if taken:
    take_interrupts(runner)
if noted:
    early()
sys.exit(main(None, runner))

# ----------------------------------------------------------------------------
# __main__.py : entry point of python -m proof
# ----------------------------------------------------------------------------
import sys


def unraisable(item):
    """Deliver again a Ctrl-C that Python dropped in a weakref callback or a finaliser (the module lock
    of an import is one), from a short-lived thread, because one raised from this hook is dropped too."""
    if not issubclass(item.exc_type, KeyboardInterrupt):
        sys.__unraisablehook__(item)
        return
    import _thread
    _thread.start_new_thread(_thread.interrupt_main, ())


# sympy takes a second or more to import, and Ctrl-C in that second must not give a traceback
sys.unraisablehook = unraisable
try:
    from proof.cli import main
except KeyboardInterrupt:
    print("proof: interrupted; no verdict was changed", file=sys.stderr)
    sys.exit(130)

sys.exit(main())

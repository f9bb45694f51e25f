# ----------------------------------------------------------------------------
# __main__.py : entry point of python -m proof
# ----------------------------------------------------------------------------
import sys

# sympy takes a second or more to import, and Ctrl-C in that second must not give a traceback
try:
    from proof.cli import main
except KeyboardInterrupt:
    print("proof: interrupted; no verdict was changed", file=sys.stderr)
    sys.exit(130)

sys.exit(main())

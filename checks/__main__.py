# ----------------------------------------------------------------------------
# __main__.py : entry point of python -m checks
# ----------------------------------------------------------------------------
import argparse
import sys

from checks import compare, mapping
from lucap.errors import LucapError

INTERRUPTED = 130       # the shell's code for a run ended by SIGINT


def main(argv=None):
    parser = argparse.ArgumentParser(prog="checks", description="the project's own checks of written libraries")
    commands = parser.add_subparsers(dest="command", required=True)
    mapping.add_parser(commands)
    compare.add_parser(commands)
    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except LucapError as error:
        print(f"checks {args.command}: error: {error}", file=sys.stderr)
        return error.exit_code
    except KeyboardInterrupt:
        print(f"checks {args.command}: interrupted", file=sys.stderr)
        return INTERRUPTED


if __name__ == "__main__":
    sys.exit(main())

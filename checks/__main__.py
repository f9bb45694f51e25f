# ----------------------------------------------------------------------------
# __main__.py : command-line dispatcher of the checks
# ----------------------------------------------------------------------------
import argparse
import sys

from checks import compare
from lucap.errors import LucapError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="checks", description="Lucap's own checks of its written libraries")
    commands = parser.add_subparsers(dest="command", required=True)
    compare.add_parser(commands)
    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except LucapError as error:
        print(f"checks: error: {error}", file=sys.stderr)
        return error.exit_code


if __name__ == "__main__":
    sys.exit(main())

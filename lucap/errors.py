# ----------------------------------------------------------------------------
# errors.py : error classes and exit codes
# ----------------------------------------------------------------------------


def not_utf8(error):
    """Where a UnicodeDecodeError of a whole text file lies, for a message."""
    line = error.object[:error.start].count(b"\n") + 1
    return f"line {line} is not UTF-8 text"


class LucapError(Exception):
    """An error that stops a run with a message and an exit code."""

    exit_code = 1


class InputError(LucapError):
    """Bad input: a cell list, a cell name, a kit name. Nothing is written."""

    exit_code = 2


class SetupError(LucapError):
    """A missing kit file, tool or library."""

    exit_code = 2


class BenchError(LucapError):
    """A simulation that failed; its cell is left out and no default is written."""

    exit_code = 1


class CacheError(LucapError):
    """A bench cache that cannot be opened, read or written."""

    exit_code = 2

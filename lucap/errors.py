# ----------------------------------------------------------------------------
# errors.py : error classes and exit codes
# ----------------------------------------------------------------------------
from pathlib import Path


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


# ---- input files -----------------------------------------------------------
def read_text(path, what):
    """The UTF-8 text of an input file; a missing, unreadable or non-UTF-8 file is refused by name."""
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise InputError(f"{path}: the {what} does not exist") from None
    except UnicodeDecodeError as error:
        raise InputError(f"{path}: the {what} does not parse: {not_utf8(error)}") from None
    except OSError as error:
        raise InputError(f"{path}: the {what} cannot be read: {error.strerror}") from None

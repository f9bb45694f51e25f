# ----------------------------------------------------------------------------
# errors.py : error classes and exit codes
# ----------------------------------------------------------------------------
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


class OutputError(LucapError):
    """An output file or folder that cannot be written; no partial file is left."""

    exit_code = 2


# ----------------------------------------------------------------------------
# files.py : input reads, output writes and the run lock
# ----------------------------------------------------------------------------
import contextlib
import fcntl
import json
import math
import os
from pathlib import Path

from lucap.errors import InputError, OutputError

LOCKS = Path("/proc/locks")


# ---- input files -----------------------------------------------------------
def not_utf8(error):
    """Where a UnicodeDecodeError of a whole text file lies, for a message."""
    line = error.object[:error.start].count(b"\n") + 1
    return f"line {line} is not UTF-8 text"


def read_bytes(path, what):
    """The bytes of an input file; a missing or unreadable file is refused by name."""
    try:
        return Path(path).read_bytes()
    except FileNotFoundError:
        raise InputError(f"{path}: the {what} does not exist") from None
    except OSError as error:
        raise InputError(f"{path}: the {what} cannot be read: {error.strerror}") from None


def decoded(data, path, what):
    """UTF-8 text of bytes read from path; other bytes are refused by name."""
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise InputError(f"{path}: the {what} does not parse: {not_utf8(error)}") from None


def read_text(path, what):
    """The UTF-8 text of an input file; a missing, unreadable or non-UTF-8 file is refused by name."""
    return decoded(read_bytes(path, what), path, what)


def read_json(path, what):
    """A JSON object from a file; a missing, unreadable or garbled file, or another JSON value, is refused."""
    text = read_text(path, what)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: the {what} does not parse: {error}") from None
    if not isinstance(data, dict):
        raise InputError(f"{path}: the {what} is not a JSON object")
    return data


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# ---- output files ----------------------------------------------------------
def reason(error):
    return error.strerror or str(error)


def make_folder(path):
    try:
        Path(path).mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise OutputError(f"{path} cannot be made: {reason(error)}") from None


def write_text(path, text):
    """Write through a temporary file and a rename, so that a failed write leaves the old file or none."""
    return write_bytes(path, text.encode("utf-8"))


def write_bytes(path, data):
    path = Path(path)
    make_folder(path.parent)
    temporary = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    try:
        with open(temporary, "wb") as stream:
            stream.write(data)
        os.replace(temporary, path)
    except OSError as error:
        with contextlib.suppress(OSError):
            temporary.unlink()
        raise OutputError(f"{path} cannot be written: {reason(error)}") from None
    return path


def remove(path):
    try:
        Path(path).unlink(missing_ok=True)
    except OSError as error:
        raise OutputError(f"{path} cannot be removed: {reason(error)}") from None


# ---- run lock --------------------------------------------------------------
def holder(descriptor):
    """The pid that holds the flock of an open file, from /proc/locks; None where it cannot be told."""
    status = os.fstat(descriptor)
    inode = f"{os.major(status.st_dev):02x}:{os.minor(status.st_dev):02x}:{status.st_ino}"
    try:
        lines = LOCKS.read_text().splitlines()
    except OSError:
        return None
    for line in lines:
        words = line.split()
        if "FLOCK" in words and "->" not in words and inode in words:
            return int(words[words.index(inode) - 1])
    return None


@contextlib.contextmanager
def held(folder):
    """An exclusive flock on FOLDER/lock for the length of the block.

    The file is opened for reading only and never written, so that a folder on a full file system can
    still be locked, and the holder's pid is read from the kernel rather than from the file.
    """
    path = Path(folder) / "lock"
    try:
        descriptor = os.open(path, os.O_RDONLY | os.O_CREAT, 0o644)
    except OSError as error:
        raise OutputError(f"{path} cannot be made: {reason(error)}") from None
    try:
        try:
            fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            pid = holder(descriptor)
            owner = f"the run of pid {pid}" if pid else "another run"
            raise OutputError(f"--out {folder} is held by {owner} ({path})") from None
        yield path
    finally:
        os.close(descriptor)


def shown(path, folder):
    """path as a command records it: relative to folder where it lies inside it, else by its name alone."""
    inner = relative(path, folder)
    return str(inner) if inner is not None else Path(path).name


def relative(path, folder):
    """path relative to folder where it lies inside it, else None."""
    joined = os.path.join(folder, path)
    for normal in (os.path.abspath, os.path.realpath):
        inner, outer = Path(normal(joined)), Path(normal(folder))
        if inner.is_relative_to(outer):
            return inner.relative_to(outer)
    return None

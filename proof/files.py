# ----------------------------------------------------------------------------
# files.py : the proof's own writes, whole or not at all
# ----------------------------------------------------------------------------
import contextlib
import os
from pathlib import Path

from proof.errors import ProofError

PROBE = 4096


def reason(error):
    return error.strerror or str(error)


def make_folder(path):
    try:
        Path(path).mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise ProofError(f"{path} cannot be made: {reason(error)}") from None


def write_bytes(path, data):
    """Write path in place; a failed write removes what it left of the file."""
    path = Path(path)
    try:
        with open(path, "wb") as stream:
            stream.write(data)
    except OSError as error:
        with contextlib.suppress(OSError):
            path.unlink()
        raise ProofError(f"{path} cannot be written: {reason(error)}") from None


def replace_bytes(path, data):
    """Write through a temporary file and a rename, so that a failed write leaves the old file or none."""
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
        raise ProofError(f"{path} cannot be written: {reason(error)}") from None


def remove(path):
    try:
        Path(path).unlink(missing_ok=True)
    except OSError as error:
        raise ProofError(f"{path} cannot be removed: {reason(error)}") from None


def check_folder(folder):
    """Make the folder and write one block into it, so that a read-only or full file system is refused
    by the folder's name before any deck runs."""
    folder = Path(folder)
    make_folder(folder)
    probe = folder / f".probe.{os.getpid()}"
    try:
        with open(probe, "wb") as stream:
            stream.write(b"\0" * PROBE)
    except OSError as error:
        with contextlib.suppress(OSError):
            probe.unlink()
        raise ProofError(f"{folder} cannot be written: {reason(error)}") from None
    remove(probe)

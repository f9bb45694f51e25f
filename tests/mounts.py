# ----------------------------------------------------------------------------
# mounts.py : small tmpfs mounts, read-only or full, for write tests
# ----------------------------------------------------------------------------
import subprocess
from contextlib import contextmanager
from pathlib import Path

# A test that needs a mount fails where it cannot make one, because root ignores file permissions and a
# mount is the only way to make a write fail.
FILLER = "filler"


def command(*words):
    done = subprocess.run(list(words), capture_output=True, text=True)
    assert done.returncode == 0, f"{' '.join(words)} failed: {done.stderr.strip() or done.returncode}"


@contextmanager
def tmpfs(folder, size="2m"):
    """A tmpfs of the given size on folder for the length of the block, always unmounted after it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command("mount", "-t", "tmpfs", "-o", f"size={size}", "tmpfs", str(folder))
    try:
        yield folder
    finally:
        command("umount", str(folder))


def read_only(folder):
    command("mount", "-o", "remount,ro", str(folder))


def fill(folder):
    """Write one file until the file system is full."""
    block = b"\0" * 4096
    try:
        with open(Path(folder) / FILLER, "wb") as stream:
            while True:
                stream.write(block)
                stream.flush()
    except OSError as error:
        assert error.strerror == "No space left on device", error


def contents(folder):
    """{relative path: bytes} of every file under folder but the filler."""
    folder = Path(folder)
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*"))
            if path.is_file() and path.name != FILLER}

# ----------------------------------------------------------------------------
# run.py : ngspice batch runs, one process per deck
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from proof.errors import ProofError

FIGURE = re.compile(r"^([a-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b", re.I)


def simulator():
    found = shutil.which("ngspice")
    if not found:
        raise ProofError("ngspice is not on PATH")
    return found


def figures(log, names):
    """{name: value} of the printed figures; every name must be there, and no error line."""
    values = {}
    for line in log.splitlines():
        if ERROR.match(line):
            raise ProofError(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line.strip())
        if match:
            values[match[1].lower()] = float(match[2])
    if missing := [name for name in names if name not in values]:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise ProofError(f"the log lacks the figures {shown}")
    return values


def run_deck(lines, folder, names):
    """Run one deck in its own folder with one thread; (figures, seconds).

    Standard output and error go to two files, because ngspice writes its notes to the error stream
    unbuffered, and in one file they cut printed figures in two.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log, errors = folder / "deck.sp", folder / "deck.log", folder / "deck.err"
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(log, "w") as output, open(errors, "w") as error_output:
        status = subprocess.run([simulator(), "-b", deck.name], cwd=folder, stdout=output, stderr=error_output,
                                stdin=subprocess.DEVNULL, env=environment).returncode
    seconds = time.monotonic() - start
    if status != 0:
        raise ProofError(f"{deck}: ngspice exited with {status}")
    try:
        figures(errors.read_text(errors="replace"), [])
        return figures(log.read_text(errors="replace"), names), seconds
    except ProofError as error:
        raise ProofError(f"{log}: {error}") from None


def run_all(jobs, count, work):
    """work(position) for each of count decks, jobs at a time, results in order; the first error is raised."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(work, position) for position in range(count)]
        return [future.result() for future in futures]

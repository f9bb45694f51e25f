# ----------------------------------------------------------------------------
# cache.py : bench results keyed by a hash of the deck
# ----------------------------------------------------------------------------
import json
import math
import sqlite3
from pathlib import Path

from lucap.engine.worker import unchecked
from lucap.errors import CacheError

DAMAGED = (sqlite3.SQLITE_CORRUPT, sqlite3.SQLITE_NOTADB)
RECOVERY = "run again with --fresh, which moves the damaged file aside and starts a new cache"
ROW_RECOVERY = "run again with --fresh, which simulates every bench afresh and writes its row anew"


class Damaged(sqlite3.DatabaseError):
    """Raised where quick_check reports problems as rows rather than as an exception."""

    sqlite_errorcode = sqlite3.SQLITE_CORRUPT


JSON_KINDS = {dict: "object", list: "list", int: "number", float: "number", str: "string", bool: "boolean",
              type(None): "null"}


def stored_figures(text, names=None):
    """The figures of a row as put_many stored them. A ValueError says what the row holds instead."""
    if not isinstance(text, str):
        raise ValueError("holds no figures" if text is None else "holds a blob in place of its figures")
    try:
        figures = json.loads(text)
    except ValueError:
        raise ValueError("holds figures that are not JSON") from None
    if not isinstance(figures, dict):
        raise ValueError(f"holds a JSON {JSON_KINDS.get(type(figures), 'value')} in place of an object of figures")
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"holds {json.dumps(value)} as its figure {name}, not a number")
        # no finished bench is stored with NaN or Infinity, so one of them marks a damaged row
        if not math.isfinite(value):
            raise ValueError(f"holds {json.dumps(value)} as its figure {name}, not a finite number")
    if names is not None and set(figures) != set(names):
        raise ValueError(f"holds the figures {', '.join(sorted(figures)) or 'none'}, "
                         f"not {', '.join(sorted(names))}")
    return figures


def stored_checks(text):
    """The parameter-check lines of a circuit as put_checks stored them. A ValueError says what the row
    holds instead."""
    if not isinstance(text, str):
        raise ValueError("are missing" if text is None else "are a blob")
    try:
        lines = json.loads(text)
    except ValueError:
        raise ValueError("are not JSON") from None
    if not isinstance(lines, list):
        raise ValueError(f"are a JSON {JSON_KINDS.get(type(lines), 'value')} in place of a list of lines")
    for line in lines:
        if not isinstance(line, str):
            raise ValueError(f"hold {json.dumps(line)}, which is not a line")
    if lines != sorted(set(lines)):
        raise ValueError("are not sorted and distinct")
    if (line := unchecked(lines)) is not None:
        raise ValueError(f"hold '{line}', which is not a parameter-check line under a header")
    return tuple(lines)


class Cache:
    """SQLite store of finished benches. Only the parent process writes it. A fresh cache serves
    nothing and stores every result, so that a later run can reuse what a fresh one simulated.
    A fresh run moves a damaged file aside to the first free PATH.damaged-N and starts a new one.
    A second table holds the parameter-check lines of each circuit that a worker loaded."""

    def __init__(self, path, fresh=False):
        self.path, self.fresh, self.moved = Path(path), fresh, None
        try:
            self.path.parent.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            raise CacheError(f"the cache {self.path} cannot be placed: {error}") from None
        try:
            self.db = self._open()
        except sqlite3.DatabaseError as error:
            if getattr(error, "sqlite_errorcode", None) not in DAMAGED:
                raise CacheError(f"the cache {self.path} cannot be opened: {error}") from None
            if not fresh:
                raise CacheError(f"the cache {self.path} is damaged ({error}); {RECOVERY}") from None
            try:
                self.moved = self._move_aside()
                self.db = self._open()
            except (OSError, sqlite3.DatabaseError) as error:
                raise CacheError(f"a new cache {self.path} cannot be started: {error}") from None

    def _open(self):
        db = sqlite3.connect(self.path)
        try:
            problems = [row[0] for row in db.execute("pragma quick_check")]
            if problems != ["ok"]:
                raise Damaged("; ".join(problems[:3]))
            db.execute("create table if not exists bench (key text primary key, label text, figures text)")
            db.execute("create table if not exists model_check (key text primary key, label text, lines text)")
            db.commit()
        except sqlite3.DatabaseError:
            db.close()
            raise
        return db

    def _move_aside(self):
        number = 1
        while (aside := self.path.with_name(f"{self.path.name}.damaged-{number}")).exists():
            number += 1
        self.path.rename(aside)
        return aside

    # ---- rows --------------------------------------------------------------
    # A binding error is a fault of the caller rather than of the file, so it keeps its traceback.
    def get(self, key, names=None):
        """The figures stored under key, or None. Where names are given the row must hold exactly those."""
        if self.fresh:
            return None
        try:
            row = self.db.execute("select label, figures from bench where key = ?", (key,)).fetchone()
        except sqlite3.ProgrammingError:
            raise
        except sqlite3.DatabaseError as error:
            raise self._failed("read", error) from None
        if row is None:
            return None
        label, text = row
        try:
            return stored_figures(text, names)
        except ValueError as problem:
            raise CacheError(f"the cache {self.path} is damaged (the row of {label} {problem}); "
                             f"{ROW_RECOVERY}") from None

    def put_many(self, rows):
        """Store (key, label, figures) rows in one transaction."""
        try:
            with self.db:
                self.db.executemany("insert or replace into bench values (?, ?, ?)",
                                    [(key, label, json.dumps(figures, allow_nan=False))
                                     for key, label, figures in rows])
        except sqlite3.ProgrammingError:
            raise
        except sqlite3.DatabaseError as error:
            raise self._failed("written", error) from None

    def get_checks(self, key):
        """The parameter-check lines stored under a circuit's key, as a tuple, or None."""
        if self.fresh:
            return None
        try:
            row = self.db.execute("select label, lines from model_check where key = ?", (key,)).fetchone()
        except sqlite3.ProgrammingError:
            raise
        except sqlite3.DatabaseError as error:
            raise self._failed("read", error) from None
        if row is None:
            return None
        label, text = row
        try:
            return stored_checks(text)
        except ValueError as problem:
            raise CacheError(f"the cache {self.path} is damaged (the parameter-check lines of {label} {problem}); "
                             f"{ROW_RECOVERY}") from None

    def put_checks(self, rows):
        """Store (key, circuit name, lines) rows in one transaction."""
        try:
            with self.db:
                self.db.executemany("insert or replace into model_check values (?, ?, ?)",
                                    [(key, label, json.dumps(list(lines))) for key, label, lines in rows])
        except sqlite3.ProgrammingError:
            raise
        except sqlite3.DatabaseError as error:
            raise self._failed("written", error) from None

    def count(self):
        """The number of benches stored."""
        try:
            return self.db.execute("select count(*) from bench").fetchone()[0]
        except sqlite3.DatabaseError as error:
            raise self._failed("read", error) from None

    def _failed(self, action, error):
        advice = f"; {RECOVERY}" if getattr(error, "sqlite_errorcode", None) in DAMAGED else ""
        return CacheError(f"the cache {self.path} could not be {action}: {error}{advice}")

    def close(self):
        self.db.close()


class NoCache:
    """Stands in where a run must simulate everything afresh."""

    def get(self, key, names=None):
        return None

    def put_many(self, rows):
        pass

    def get_checks(self, key):
        return None

    def put_checks(self, rows):
        pass

    def close(self):
        pass

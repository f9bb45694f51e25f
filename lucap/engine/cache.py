# ----------------------------------------------------------------------------
# cache.py : bench results keyed by a hash of the deck
# ----------------------------------------------------------------------------
import json
import sqlite3
from pathlib import Path


class Cache:
    """SQLite store of finished benches. Only the parent process writes it. A fresh cache serves
    nothing and stores every result, so that a later run can reuse what a fresh one simulated."""

    def __init__(self, path, fresh=False):
        self.path, self.fresh = Path(path), fresh
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.db = sqlite3.connect(self.path)
        self.db.execute("create table if not exists bench (key text primary key, label text, figures text)")
        self.db.commit()

    def get(self, key):
        if self.fresh:
            return None
        row = self.db.execute("select figures from bench where key = ?", (key,)).fetchone()
        return json.loads(row[0]) if row else None

    def put_many(self, rows):
        """Store (key, label, figures) rows in one transaction."""
        with self.db:
            self.db.executemany("insert or replace into bench values (?, ?, ?)",
                                [(key, label, json.dumps(figures)) for key, label, figures in rows])

    def close(self):
        self.db.close()


class NoCache:
    """Stands in where a run must simulate everything afresh."""

    def get(self, key):
        return None

    def put_many(self, rows):
        pass

    def close(self):
        pass

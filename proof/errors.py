# ----------------------------------------------------------------------------
# errors.py : the proof's one error type
# ----------------------------------------------------------------------------


class ProofError(Exception):
    """The proof cannot run: a missing or garbled input, or a failed simulation."""

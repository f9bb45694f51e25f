# ----------------------------------------------------------------------------
# fields.py : field names of the per-cell report
# ----------------------------------------------------------------------------
# Only the names that other modules read back are listed here. The rest of the report is named in report.py.

# ---- cell ------------------------------------------------------------------
CELL         = "cell"
CORNER       = "corner"
RUN          = "run"
FUNCTIONS    = "functions"
THREE_STATE  = "three_state"
PINS         = "pins"
FITS         = "fits"
EDGES        = "edges"

# ---- fits and edges --------------------------------------------------------
PIN          = "pin"
EDGE         = "edge"
STATE        = "state"
PREDICTED    = "predicted_pct"
WRITTEN      = "written_fF"
DELAY        = "delay_capacitance_fF"
STATIC_DELAY = "static_delay_fF"
MILLER_DELAY = "miller_delay_fF"
MILLER_EDGE  = "miller_edge_fF"

# ---- pin summaries ---------------------------------------------------------
EXTREMES     = ("min", "max", "edge_max")


def extreme(edge, kind):
    """The field of a pin's extreme value, such as rise_max_fF."""
    return f"{edge}_{kind}_fF"


def extreme_state(edge, kind):
    """The field of the state of that extreme, such as rise_max_state."""
    return f"{edge}_{kind}_state"

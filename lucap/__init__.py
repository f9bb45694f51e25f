# ----------------------------------------------------------------------------
# __init__.py : Lucap, pin-capacitance-first Liberty characteriser
# ----------------------------------------------------------------------------
__version__ = "0.1.0"
interrupts = []         # SIGINTs taken by the entry point, kept where a library swallows one

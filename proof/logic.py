# ----------------------------------------------------------------------------
# logic.py : side states of each proved pin
# ----------------------------------------------------------------------------
from itertools import product

import sympy
from liberty.boolean_functions import parse_boolean_function

from proof.errors import ProofError


def state_text(state):
    """A state as Liberty writes a when condition, for example !B&!C&D_N."""
    return "&".join(f"{'' if level else '!'}{name}" for name, level in state) or "1"


def parse_state(text):
    """((name, level), ...) of a state written as !B&!C&D_N; 1 is the empty state."""
    if text.strip() == "1":
        return ()
    state = []
    for word in text.split("&"):
        word = word.strip()
        name = word.lstrip("!")
        if not name or not name.replace("_", "").isalnum() or len(word) - len(name) > 1:
            raise ProofError(f"state {text!r} does not parse")
        state.append((name, word == name))
    return tuple(state)


def evaluate(expression, inputs, vector):
    """The truth of a Liberty boolean expression for one input vector."""
    try:
        function = parse_boolean_function(expression)
    except Exception:
        raise ProofError(f"the expression {expression!r} does not parse") from None
    names = {str(symbol) for symbol in function.free_symbols}
    if unknown := sorted(names - set(inputs)):
        raise ProofError(f"the expression {expression!r} names {', '.join(unknown)}, which are not inputs")
    value = function.subs({sympy.Symbol(name): bool(level) for name, level in zip(inputs, vector)})
    if value not in (sympy.true, sympy.false):
        raise ProofError(f"the expression {expression!r} does not decide for {vector}")
    return bool(value)


def states(cell, pin):
    """Every side state of a pin: for an input, each assignment of the other inputs; for a
    three-state output, each input vector that turns its driver off."""
    inputs = cell.inputs
    if pin in inputs:
        others = [name for name in inputs if name != pin]
        return [tuple(zip(others, levels)) for levels in product((0, 1), repeat=len(others))]
    condition = cell.pins[pin].three_state
    if not condition:
        raise ProofError(f"pin {pin} is neither an input nor a three-state output")
    found = [tuple(zip(inputs, vector)) for vector in product((0, 1), repeat=len(inputs))
             if evaluate(condition, inputs, vector)]
    if not found:
        raise ProofError(f"pin {pin}: no input vector turns its driver off ({condition})")
    return found

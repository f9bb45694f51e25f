# ----------------------------------------------------------------------------
# logic.py : truth tables, functions and sensitising states from DC runs
# ----------------------------------------------------------------------------
import itertools
from dataclasses import dataclass

import sympy
from sympy.logic import SOPform

from lucap.engine.deck import Bench
from lucap.errors import BenchError
from lucap.files import finite

# The test current is 0.1 uA, not 1 uA: nor4b_1 Y driven high through its four-PMOS stack moved
# 16.8 mV under 1 uA (16.8 kohm) at tt, which no driven/floating threshold pair at 1 uA separates.
PROBE_CURRENT = 1e-7    # test current into each output, both signs
FLOAT_MOVE = 0.100      # an output that moves more than this under the test current floats
DRIVEN_MOVE = 0.010     # a driven output moves less than this
RAIL_SHARE = 0.10       # a driven output lies within this share of the supply from a rail


def classify(resting, pushed, pulled, vdd):
    """0, 1 or 'z' for an output from its DC levels with no, positive and negative test current."""
    for level in (resting, pushed, pulled):
        if not finite(level):
            raise BenchError("an output level is missing from the DC runs")
    move = max(abs(pushed - resting), abs(pulled - resting))
    if move > FLOAT_MOVE:
        return "z"
    if move >= DRIVEN_MOVE:
        raise BenchError(f"the output moved {move * 1e3:.1f} mV under {PROBE_CURRENT * 1e6:g} uA, "
                         "between the driven and floating thresholds")
    if resting <= RAIL_SHARE * vdd:
        return 0
    if resting >= (1 - RAIL_SHARE) * vdd:
        return 1
    raise BenchError(f"a driven output rests at {resting:.3f} V, not within 10% of a rail")


@dataclass
class Logic:
    inputs: list
    outputs: list
    table: dict           # {input vector (tuple of 0/1): {output: 0, 1 or 'z'}}

    def states(self, pin):
        """Every assignment of the other inputs, as {pin: level} dicts in counting order."""
        return [dict(state) for state in side_states(self.inputs, pin)]

    def vector(self, assignment):
        return tuple(assignment[name] for name in self.inputs)

    def value(self, output, assignment):
        return self.table[self.vector(assignment)][output]

    def sense(self, pin, output, state):
        """'positive' or 'negative' where toggling the pin toggles the output in this state, else None."""
        low, high = (self.value(output, {**state, pin: level}) for level in (0, 1))
        if "z" in (low, high) or low == high:
            return None
        return "positive" if high == 1 else "negative"

    def timing_sense(self, pin, output, state=None):
        """positive_unate, negative_unate or non_unate of an output for one pin, over every side state that
        state (a {name: level} part of one) allows. A side state that floats the output adds nothing, and a
        pin that toggles the output in none of them has no sense and fails."""
        fixed = dict(state or {})
        if pin not in self.inputs or output not in self.outputs:
            raise BenchError(f"{pin} to {output} is not an arc of the inputs {', '.join(self.inputs)} and the "
                             f"outputs {', '.join(self.outputs)}")
        if unknown := sorted(set(fixed) - set(self.inputs) | ({pin} & set(fixed))):
            raise BenchError(f"the side state {fixed} names {', '.join(unknown)}, which is not another input")
        found = {self.sense(pin, output, side) for side in self.states(pin) if fixed.items() <= side.items()}
        found.discard(None)
        if not found:
            raise BenchError(f"{pin} toggles {output} in no side state of {fixed or 'the cell'}, so it has no "
                             "timing sense")
        return "non_unate" if len(found) > 1 else f"{found.pop()}_unate"

    def switched(self, pin, state, rising):
        """{output: 'rise' or 'fall'} of every output that the pin's edge toggles in the state, in output order.

        An output that floats at either end of the edge is not switched. A pin that is a three-state output
        is driven with its driver off, so it switches nothing.
        """
        if pin in self.outputs:
            if self.level(pin, state) != "z":
                raise BenchError(f"{pin} is driven in state {state}, so it has no edge of its own there")
            return {}
        if pin not in self.inputs:
            raise BenchError(f"{pin} is neither an input nor an output")
        if pin in state:
            raise BenchError(f"the side state {state} of {pin} holds {pin} itself")
        found = {}
        for output in self.outputs:
            before, after = (self.level(output, {**state, pin: level}) for level in ((0, 1) if rising else (1, 0)))
            if "z" in (before, after) or before == after:
                continue
            found[output] = "rise" if after == 1 else "fall"
        return found

    def level(self, output, assignment):
        """value() that fails by name on a missing input, vector or output and on a level other than 0, 1 or z."""
        if missing := [name for name in self.inputs if name not in assignment]:
            raise BenchError(f"the state {assignment} gives no level for {', '.join(missing)}")
        if extra := sorted(set(assignment) - set(self.inputs)):
            raise BenchError(f"the state {assignment} names {', '.join(extra)}, which are not inputs")
        vector = self.vector(assignment)
        levels = self.table.get(vector)
        if not isinstance(levels, dict) or output not in levels:
            raise BenchError(f"the truth table has no level of {output} at {assignment}")
        found = levels[output]
        if isinstance(found, bool) or found not in (0, 1, "z"):
            raise BenchError(f"the truth table gives {output} the level {found!r} at {assignment}")
        return found

    def floats(self, output):
        return [vector for vector, levels in self.table.items() if levels[output] == "z"]

    def function(self, output):
        ones = [list(vector) for vector, levels in self.table.items() if levels[output] == 1]
        dontcares = [list(vector) for vector in self.floats(output)]
        return liberty_expression(SOPform(self._symbols(), ones, dontcares), self.inputs)

    def three_state(self, output):
        floating = [list(vector) for vector in self.floats(output)]
        return liberty_expression(SOPform(self._symbols(), floating), self.inputs) if floating else None

    def _symbols(self):
        return sympy.symbols(" ".join(self.inputs) + " ", seq=True)


def liberty_expression(expression, order):
    """A sum of products in Liberty syntax: ! for not, & for and, | for or."""
    if expression is sympy.true:
        return "1"
    if expression is sympy.false:
        return "0"
    terms = expression.args if isinstance(expression, sympy.Or) else (expression,)

    def literal(item):
        if isinstance(item, sympy.Not):
            return "!" + str(item.args[0])
        return str(item)

    def product(term):
        items = term.args if isinstance(term, sympy.And) else (term,)
        names = sorted(items, key=lambda item: order.index(str(item.args[0] if isinstance(item, sympy.Not) else item)))
        return "&".join(literal(item) for item in names)

    products = sorted((product(term) for term in terms), key=lambda text: [order.index(name.lstrip("!"))
                                                                           for name in text.split("&")])
    return " | ".join(f"({text})" for text in products)


# ---- DC benches ------------------------------------------------------------
def benches(setup):
    """Three DC operating points per input vector: no test current, then plus and minus."""
    cell, vdd = setup.cell, setup.corner.vdd
    out = []
    for vector in itertools.product((0, 1), repeat=len(cell.inputs)):
        levels = {pin: level * vdd for pin, level in zip(cell.inputs, vector)}
        for sign in (0, 1, -1):
            probe = {output: sign * PROBE_CURRENT for output in cell.outputs}
            commands = setup.preamble(levels, probe=probe) + ["op"]
            commands += [f"let dc_{output.lower()} = v({output})" for output in cell.outputs]
            label = f"{cell.short}/{setup.corner.name}/logic/{''.join(map(str, vector))}/{sign:+d}"
            out.append(Bench(setup.main, tuple(commands), tuple(f"dc_{o.lower()}" for o in cell.outputs), label,
                             setup.stamp, kind="logic"))
    return out


def discover(setup, results):
    """The Logic of a cell from the results of its DC benches, in the order benches() gave them."""
    cell, vdd = setup.cell, setup.corner.vdd
    failed = [result for result in results if not result.ok]
    if failed:
        raise BenchError(failed[0].failure)
    table = {}
    vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    for index, vector in enumerate(vectors):
        resting, pushed, pulled = (results[3 * index + k].figures for k in range(3))
        levels = {}
        for output in cell.outputs:
            name = f"dc_{output.lower()}"
            try:
                levels[output] = classify(resting[name], pushed[name], pulled[name], vdd)
            except BenchError as error:
                raise BenchError(f"{cell.name} {output} at {dict(zip(cell.inputs, vector))}: {error}") from None
        table[vector] = levels
    return Logic(list(cell.inputs), list(cell.outputs), table)


def side_states(inputs, pin):
    """Every assignment of the inputs other than pin, as ((name, level), ...) in counting order."""
    others = [name for name in inputs if name != pin]
    return [tuple(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]

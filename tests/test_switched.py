# ----------------------------------------------------------------------------
# test_switched.py : outputs switched per edge in the cell report
# ----------------------------------------------------------------------------
from lucap.benches import EdgeKey
from lucap.characterise import sensitised
from lucap.report import cell_record, cell_text
from simulation import logic_result, pool


def outputs_by_edge(record):
    return {(edge["pin"], edge["edge"], edge["state"]): edge["outputs"] for edge in record["edges"]}


def outputs_column(record):
    """{(pin, edge, state): text of the outputs column} of the text report's per-edge table."""
    lines = cell_text(record).splitlines()
    heading = next(line for line in lines if line.startswith("pin   edge  state") and line.endswith("outputs"))
    start = lines.index(heading) + 1
    rows = lines[start:lines.index("", start)]
    return {(row[:6].strip(), row[6:12].strip(), row[12:30].strip()): row[heading.index("outputs"):] for row in rows}


# ---- fa_1 ------------------------------------------------------------------
def test_fa_pin_a_switches_sum_alone_or_both_outputs_by_state(pool):
    result = logic_result("fa_1")
    record = cell_record(result, "switched")
    found, column = outputs_by_edge(record), outputs_column(record)
    picked = {key: found[key] for key in found if key[0] == "A"}
    print("fa_1 A: " + "; ".join(f"{edge} {state} {outputs}" for (_, edge, state), outputs in picked.items()))

    # carry into COUT needs B or CIN high, so with both low only SUM follows A
    assert found[("A", "rise", "!B&!CIN")] == {"SUM": "rise"}, picked
    assert found[("A", "fall", "!B&!CIN")] == {"SUM": "fall"}, picked
    assert found[("A", "rise", "B&!CIN")] == {"COUT": "rise", "SUM": "fall"}, picked
    assert found[("A", "fall", "B&!CIN")] == {"COUT": "fall", "SUM": "rise"}, picked
    assert column[("A", "rise", "!B&!CIN")] == "SUM rise", column
    assert column[("A", "rise", "B&!CIN")] == "COUT rise, SUM fall", column
    assert column[("A", "fall", "B&!CIN")] == "COUT fall, SUM rise", column

    # the delay is still measured to the first switched output alone
    state = (("B", 1), ("CIN", 0))
    assert sensitised(result, EdgeKey("A", state, True)) == ("COUT", True)
    assert sensitised(result, EdgeKey("A", state, False)) == ("COUT", True)
    assert sensitised(result, EdgeKey("A", (("B", 0), ("CIN", 0)), True)) == ("SUM", True)


def test_fa_every_input_edge_switches_sum(pool):
    found = outputs_by_edge(cell_record(logic_result("fa_1"), "switched"))
    assert len(found) == 24, sorted(found)
    missing = [key for key, outputs in found.items() if "SUM" not in outputs]
    assert not missing, f"fa_1 edges that leave SUM: {missing}"


# ---- xnor3_1 ---------------------------------------------------------------
def xnor_direction(rising, state):
    """The direction of X = !(A^B^C) as the pin ends its edge in the state."""
    ones = sum(level for name, level in state) + (1 if rising else 0)
    return "rise" if ones % 2 == 0 else "fall"


def test_xnor3_switches_x_in_every_state_and_both_ways_on_each_pin_edge(pool):
    result = logic_result("xnor3_1")
    record = cell_record(result, "switched")
    found, column = outputs_by_edge(record), outputs_column(record)
    assert len(found) == 24, sorted(found)
    for pin in ("A", "B", "C"):
        for rising in (True, False):
            name = "rise" if rising else "fall"
            states = [item.key for item in result.records if item.key.pin == pin and item.key.rising == rising]
            directions = {key.state_text(): found[(pin, name, key.state_text())] for key in states}
            print(f"xnor3_1 {pin} {name}: " + ", ".join(f"{state} X {outputs.get('X')}"
                                                       for state, outputs in directions.items()))
            assert len(states) == 4, directions
            for key in states:
                state = key.state_text()
                expected = xnor_direction(rising, key.state)
                assert directions[state] == {"X": expected}, (pin, name, directions)
                assert column[(pin, name, state)] == f"X {expected}", (pin, name, column)
            assert {outputs["X"] for outputs in directions.values()} == {"rise", "fall"}, (pin, name, directions)

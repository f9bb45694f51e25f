# ----------------------------------------------------------------------------
# test_functions.py : discovered truth tables against the kit's Verilog
# ----------------------------------------------------------------------------
import itertools
import shutil
import subprocess

import pytest

from simulation import discovered, kit, pool, setup

CELLS = ["nor4b_1", "inv_1", "mux2_4", "ebufn_8", "fa_1", "xnor3_1"]
LEVELS = {"0": 0, "1": 1, "z": "z"}


def truth_bench(cell):
    inputs, outputs = cell.inputs, cell.outputs
    connections = ", ".join(f".{pin}({pin})" for pin in inputs + outputs)
    width = len(inputs)
    return "\n".join([
        "module lucap_truth_table;",
        f"    reg {', '.join(inputs)};",
        f"    wire {', '.join(outputs)};",
        "    integer vector;",
        f"    {cell.name} dut ({connections});",
        "    initial begin",
        f"        for (vector = 0; vector < {2 ** width}; vector = vector + 1) begin",
        f"            {{{', '.join(inputs)}}} = vector;",
        f"            #1 $display(\"row %b{' %b' * len(outputs)}\", {{{', '.join(inputs)}}}, {', '.join(outputs)});",
        "        end",
        "        $finish;",
        "    end",
        "endmodule",
        ""])


def verilog_table(cell, folder):
    """{input vector: {output: 0, 1 or 'z'}} from the kit's functional Verilog model under Icarus Verilog."""
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    if missing := [name for name, path in tools.items() if path is None]:
        pytest.fail(f"{' and '.join(missing)} not found on PATH, so the Verilog model cannot be run")
    source = folder / f"{cell.short}_tb.v"
    source.write_text(truth_bench(cell))
    program = folder / f"{cell.short}.vvp"
    # the functional models read UNIT_DELAY, which is defined empty for zero-delay gates
    built = subprocess.run([tools["iverilog"], "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(program), str(source),
                            str(kit().primitives), str(kit().verilog)], capture_output=True, text=True)
    assert built.returncode == 0, f"iverilog failed on {cell.name}: {built.stderr[-2000:]}"
    ran = subprocess.run([tools["vvp"], "-n", str(program)], capture_output=True, text=True)
    assert ran.returncode == 0, f"vvp failed on {cell.name}: {ran.stderr[-2000:]}"

    table = {}
    for line in ran.stdout.splitlines():
        words = line.split()
        if not words or words[0] != "row":
            continue
        inputs, levels = words[1], words[2:]
        assert len(inputs) == len(cell.inputs) and len(levels) == len(cell.outputs), f"unread line '{line}'"
        assert all(level in LEVELS for level in levels), f"{cell.name}: the Verilog model gives '{line}'"
        table[tuple(int(bit) for bit in inputs)] = {output: LEVELS[level]
                                                    for output, level in zip(cell.outputs, levels)}
    vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    assert sorted(table) == vectors, f"{cell.name}: the Verilog run printed vectors {sorted(table)}"
    return table


@pytest.mark.parametrize("short", CELLS)
def test_discovered_function_matches_the_kit_verilog(pool, tmp_path, short):
    cell = setup(short).cell
    expected = verilog_table(cell, tmp_path)
    logic, _ = discovered(short)
    found = logic.table
    differ = {vector: (found.get(vector), levels) for vector, levels in expected.items()
              if found.get(vector) != levels}
    functions = {output: logic.function(output) for output in cell.outputs}
    assert not differ, (f"{cell.name} ({', '.join(cell.inputs)}): discovered against Verilog differ at {differ}; "
                        f"discovered functions {functions}")


def test_missing_icarus_verilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="not found on PATH"):
        verilog_table(setup("inv_1").cell, tmp_path)

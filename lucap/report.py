# ----------------------------------------------------------------------------
# report.py : per-cell and per-run reports
# ----------------------------------------------------------------------------
import json
from pathlib import Path

from lucap.capacitance import START_SHARE
from lucap.engine.pool import Usage

FEMTO = 1e15


def _femto(value):
    return None if value is None else round(value * FEMTO, 5)


def cell_record(result, run):
    setup = result.setup
    record = {"cell": setup.cell.name, "corner": setup.corner.name, "run": run,
              "reference_transition_ns": result.transition * 1e9,
              "reference_load_fF": {output: load * FEMTO for output, load in result.loads.items()},
              "functions": {output: result.logic.function(output) for output in setup.cell.outputs},
              "three_state": {output: result.logic.three_state(output) for output in setup.cell.outputs},
              "pins": {}, "edges": []}
    for pin, summary in {**result.summaries, **result.outputs}.items():
        record["pins"][pin] = {
            "rise_min_fF": _femto(summary.rise[0].value), "rise_min_state": summary.rise[0].state,
            "rise_max_fF": _femto(summary.rise[1].value), "rise_max_state": summary.rise[1].state,
            "fall_min_fF": _femto(summary.fall[0].value), "fall_min_state": summary.fall[0].state,
            "fall_max_fF": _femto(summary.fall[1].value), "fall_max_state": summary.fall[1].state,
            "rise_edge_max_fF": _femto(summary.rise_edge.value), "rise_edge_max_state": summary.rise_edge.state,
            "fall_edge_max_fF": _femto(summary.fall_edge.value), "fall_edge_max_state": summary.fall_edge.state}
    for edge in result.records:
        record["edges"].append({
            "pin": edge.key.pin, "edge": edge.key.name, "state": edge.key.state_text(),
            "delay_capacitance_fF": _femto(edge.delay_capacitance), "edge_capacitance_fF": _femto(edge.edge_capacitance),
            "static_start_fF": _femto(edge.static_start),
            "static_delay_fF": _femto(edge.static_delay), "miller_delay_fF": _femto(edge.miller_delay),
            "static_edge_fF": _femto(edge.static_edge), "miller_edge_fF": _femto(edge.miller_edge),
            "tail_ns": edge.tail * 1e9,
            "delay_ps": None if edge.delay is None else round(edge.delay * 1e12, 4),
            "slew_ps": None if edge.slew is None else round(edge.slew * 1e12, 4),
            "transistors": [{"device": item.device, "terminal": item.terminal,
                             "delay_capacitance_fF": _femto(item.delay_capacitance),
                             "edge_capacitance_fF": _femto(item.edge_capacitance),
                             "drain_charge_fC": _femto(item.drain_charge),
                             "drain_peak_uA": round(item.drain_peak * 1e6, 4)} for item in edge.transistors],
            "outputs": result.logic.switched(edge.key.pin, dict(edge.key.state), edge.key.rising)})
    return record


def outputs_text(switched):
    return ", ".join(f"{output} {direction}" for output, direction in switched.items()) or "none"


def cell_text(record):
    lines = [record["generated"]] if record.get("generated") else []
    lines += [f"{record['cell']} at {record['corner']}, run {record['run']}",
             f"reference transition {record['reference_transition_ns']:.6g} ns, loads "
             + ", ".join(f"{name} {value:.4g} fF" for name, value in record["reference_load_fF"].items()), "",
             "Pin capacitance (delay window) over the side states, with the state of each extreme:", "",
             f"{'pin':<6}{'edge':<6}{'min fF':>9}  {'state':<18}{'max fF':>9}  {'state':<18}{'edge max fF':>12}"]
    for pin, item in record["pins"].items():
        for edge in ("rise", "fall"):
            lines.append(f"{pin:<6}{edge:<6}{item[edge + '_min_fF']:>9.4f}  {item[edge + '_min_state']:<18}"
                         f"{item[edge + '_max_fF']:>9.4f}  {item[edge + '_max_state']:<18}{item[edge + '_edge_max_fF']:>12.4f}")
    lines += ["", "Static and Miller parts per edge (fF), with the held run's start capacitance up to "
              f"{START_SHARE * 100:g}% of the swing, and the outputs that the edge switches:", "",
              f"{'pin':<6}{'edge':<6}{'state':<18}{'start':>8}{'delay':>8}{'static':>8}{'miller':>8}{'edge':>8}"
              f"{'static':>8}{'miller':>8}  outputs"]
    for edge in record["edges"]:
        lead = f"{edge['pin']:<6}{edge['edge']:<6}{edge['state']:<18}"
        switched = outputs_text(edge["outputs"])
        if edge["static_delay_fF"] is None:
            lines.append(f"{lead}{'':>8}{edge['delay_capacitance_fF']:>8.4f}{'':>16}"
                         f"{edge['edge_capacitance_fF']:>8.4f}{'':>16}  {switched}")
            continue
        lines.append(f"{lead}{edge['static_start_fF']:>8.4f}{edge['delay_capacitance_fF']:>8.4f}"
                     f"{edge['static_delay_fF']:>8.4f}{edge['miller_delay_fF']:>8.4f}{edge['edge_capacitance_fF']:>8.4f}"
                     f"{edge['static_edge_fF']:>8.4f}{edge['miller_edge_fF']:>8.4f}  {switched}")
    lines += ["", "Per-transistor charge at the state of each pin's greatest delay capacitance "
              "(probe charge as capacitance, drain charge and peak drain current):", "",
              f"{'pin':<6}{'edge':<6}{'device':<8}{'term':<6}{'delay fF':>10}{'edge fF':>10}{'drain fC':>10}{'peak uA':>10}"]
    for pin, item in record["pins"].items():
        for edge_name in ("rise", "fall"):
            state = item[edge_name + "_max_state"]
            for edge in record["edges"]:
                if edge["pin"] == pin and edge["edge"] == edge_name and edge["state"] == state:
                    for part in edge["transistors"]:
                        lines.append(f"{pin:<6}{edge_name:<6}{part['device']:<8}{part['terminal']:<6}"
                                     f"{part['delay_capacitance_fF']:>10.4f}{part['edge_capacitance_fF']:>10.4f}"
                                     f"{part['drain_charge_fC']:>10.3f}{part['drain_peak_uA']:>10.2f}")
    return "\n".join(lines) + "\n"


def write_cell(folder, result, run, generated=None):
    """The JSON and text reports of a cell; generated is the line that names the tool, run and command."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = cell_record(result, run)
    if generated:
        record["generated"] = generated
    (folder / f"{result.setup.cell.name}.json").write_text(json.dumps(record, indent=1) + "\n")
    (folder / f"{result.setup.cell.name}.txt").write_text(cell_text(record))
    return record


def run_lines(corner, run, timing, failures, results):
    """The run report of one corner: totals, then worker time per cell from its circuits' usage."""
    lines = [f"run {run} at {corner.name}"]
    if corner.extrapolated:
        lines.append(f"temperature {corner.temp:g} C lies outside -40 to 125 C: every figure is extrapolated")
    cells = [(result.setup.cell.name, timing.of(result.setup.circuits)) for result in results]
    total = Usage()
    for _, usage in cells:
        total.add(usage)
    lines += [f"benches simulated {total.benches}, served from the cache {total.cached}",
              f"model parses {total.parses}, {total.parse_seconds:.1f} s; benches {total.run_seconds:.1f} s; "
              f"parse share {total.parse_share * 100:.1f}%", "",
              "Worker time per cell (model parses and benches, summed over workers):", "",
              f"{'cell':<30}{'benches':>8}{'cached':>8}{'parses':>8}{'parse s':>9}{'bench s':>9}{'time s':>9}"
              f"{'parse share':>13}"]
    for name, usage in cells:
        lines.append(f"{name:<30}{usage.benches:>8}{usage.cached:>8}{usage.parses:>8}{usage.parse_seconds:>9.1f}"
                     f"{usage.run_seconds:>9.1f}{usage.seconds:>9.1f}{usage.parse_share * 100:>12.1f}%")
    lines.append("")
    lines += [f"failed: {name}: {error}" for name, error in failures.items()] or ["failed: none"]
    return lines


def write_run(folder, corner, run, timing, failures, results):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = run_lines(corner, run, timing, failures, results)
    (folder / "run.txt").write_text("\n".join(lines) + "\n")
    return lines

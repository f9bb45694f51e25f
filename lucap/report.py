# ----------------------------------------------------------------------------
# report.py : per-cell and per-run reports
# ----------------------------------------------------------------------------
import json
from pathlib import Path

from lucap import fields
from lucap.benches import START_SHARE
from lucap.engine.timing import Usage
from lucap.files import write_text
from lucap.unseen import KIND as UNSEEN

FEMTO = 1e15


def _femto(value):
    return None if value is None else round(value * FEMTO, 5)


def _kilo(ohms):
    return None if ohms is None else round(ohms / 1e3, 5)


def cell_record(result, run):
    setup = result.setup
    record = {fields.CELL: setup.cell.name, fields.CORNER: setup.corner.name, fields.RUN: run,
              "kit_liberty": setup.corner.header_file, "kit_reference": setup.corner.reference_file,
              "temperature_C": setup.corner.temp, "extrapolated": setup.corner.extrapolated,
              "reference_transition_ns": result.transition * 1e9,
              "reference_load_fF": {output: load * FEMTO for output, load in result.loads.items()},
              "other_load_fF": {output: load * FEMTO for output, load in result.other_loads.items()},
              fields.FUNCTIONS: {output: result.logic.function(output) for output in setup.cell.outputs},
              fields.THREE_STATE: {output: result.logic.three_state(output) for output in setup.cell.outputs},
              fields.PINS: {}, fields.FITS: [], fields.EDGES: []}

    # pin summaries
    for pin, summary in {**result.summaries, **result.outputs}.items():
        item = record[fields.PINS][pin] = {}
        for edge, kind, extreme in (("rise", "min", summary.rise[0]), ("rise", "max", summary.rise[1]),
                                    ("fall", "min", summary.fall[0]), ("fall", "max", summary.fall[1]),
                                    ("rise", "edge_max", summary.rise_edge), ("fall", "edge_max", summary.fall_edge)):
            item[fields.extreme(edge, kind)] = _femto(extreme.value)
            item[fields.extreme_state(edge, kind)] = extreme.state

    # fits and edges
    for (pin, rising), group in result.fits.items():
        record[fields.FITS].append({
            fields.PIN: pin, fields.EDGE: "rise" if rising else "fall", "passes": group.passes,
            "seed_fF": _femto(group.seed), "nominal_fF": _femto(group.nominal),
            "span_kohm": [_kilo(group.low), _kilo(group.high)], "proof_kohm": [_kilo(ohms) for ohms in group.proof],
            "fit_kohm": [_kilo(ohms) for ohms in group.used], "left_out_kohm": [_kilo(ohms) for ohms in group.left_out],
            fields.PREDICTED: round(group.predicted * 100, 4)})
    for edge in result.records:
        fitted = edge.fit
        record[fields.EDGES].append({
            fields.PIN: edge.key.pin, fields.EDGE: edge.key.name, fields.STATE: edge.key.state_text(),
            fields.DELAY: _femto(edge.delay_capacitance), "edge_capacitance_fF": _femto(edge.edge_capacitance),
            "static_start_fF": _femto(edge.static_start),
            fields.STATIC_DELAY: _femto(edge.static_delay), fields.MILLER_DELAY: _femto(edge.miller_delay),
            "static_edge_fF": _femto(edge.static_edge), fields.MILLER_EDGE: _femto(edge.miller_edge),
            "tail_ns": edge.tail * 1e9,
            "delay_ps": None if edge.delay is None else round(edge.delay * 1e12, 4),
            "slew_ps": None if edge.slew is None else round(edge.slew * 1e12, 4),
            "transistors": [{"device": item.device, "terminal": item.terminal,
                             "delay_capacitance_fF": _femto(item.delay_capacitance),
                             "edge_capacitance_fF": _femto(item.edge_capacitance),
                             "drain_charge_fC": _femto(item.drain_charge),
                             "drain_peak_uA": round(item.drain_peak * 1e6, 4)} for item in edge.transistors],
            fields.WRITTEN: _femto(edge.written),
            "fit_least_fF": None if fitted is None else _femto(fitted.least),
            "fit_greatest_fF": None if fitted is None else _femto(fitted.greatest),
            fields.PREDICTED: None if fitted is None else round(fitted.predicted * 100, 4),
            "fit_points": [] if fitted is None else [{"kohm": _kilo(ohms), "c_eff_fF": _femto(value)}
                                                     for ohms, value in fitted.points],
            "fit_points_other_load": [] if fitted is None else [
                {"kohm": _kilo(ohms), "c_eff_fF": _femto(value)}
                for name, points in list(fitted.loads.items())[1:] for ohms, value in points],
            "outputs": result.logic.switched(edge.key.pin, dict(edge.key.state), edge.key.rising)})

    # timing arcs
    record["arcs"] = [arc_record(arc) for arc in result.arcs]
    record["arcs_left_out"] = [{fields.PIN: miss.pin, "output": miss.output, "reason": miss.text}
                               for miss in result.arc_misses]

    # parameter-check lines; a result made outside characterise() has none
    record["model_check_lines"] = sorted(getattr(result, "model_checks", ()))
    return record


def arc_record(arc):
    error, bound, where = arc.worst
    grids = {}
    for group in arc.groups:
        for name, table in group.tables.items():
            grids[name] = [len(table.transitions), len(table.loads)]
    return {fields.PIN: arc.pin, "output": arc.output, "timing_sense": arc.sense,
            "states": [group.state and "&".join(f"{'' if level else '!'}{name}" for name, level in group.state)
                       for group in arc.groups if group.state is not None],
            "grid_points": grids, "points_added": arc.added, "probes": arc.probes,
            "worst_probe_ps": round(error * 1e12, 4), "worst_probe_bound_ps": round(bound * 1e12, 4),
            "worst_probe": where,
            "unseen": {name: {"error_ps": round(found[0] * 1e12, 4), "bound_ps": round(found[1] * 1e12, 4),
                              "where": found[2]} for name, found in sorted(arc.unseen.items())}}


def outputs_text(switched):
    return ", ".join(f"{output} {direction}" for output, direction in switched.items()) or "none"


def kit_liberty_line(corner, header_file, reference_file):
    if reference_file is None:
        return f"header and grids from {header_file}, the nearest kit Liberty, as the kit ships none of {corner}"
    return f"header and grids from {header_file}"


def extrapolated_line(temp):
    return f"temperature {temp:g} C lies outside -40 to 125 C: every figure is extrapolated"


def cell_text(record):
    lines = [record["generated"]] if record.get("generated") else []
    lines += [f"{record[fields.CELL]} at {record[fields.CORNER]}, run {record[fields.RUN]}",
              kit_liberty_line(record[fields.CORNER], record["kit_liberty"], record["kit_reference"])]
    if record["extrapolated"]:
        lines.append(extrapolated_line(record["temperature_C"]))
    lines += [f"reference transition {record['reference_transition_ns']:.6g} ns, loads "
              + ", ".join(f"{name} {value:.4g} fF" for name, value in record["reference_load_fF"].items())
              + "; fit also at the other end of each load interval, "
              + ", ".join(f"{name} {value:.4g} fF" for name, value in record["other_load_fF"].items()), "",
              "Written pin capacitance (fitted under a resistive drive) over the side states, with the state of "
              "each extreme and the greatest edge capacitance:", "",
              f"{'pin':<6}{'edge':<6}{'min fF':>9}  {'state':<18}{'max fF':>9}  {'state':<18}{'edge max fF':>12}"]
    for pin, item in record[fields.PINS].items():
        for edge in ("rise", "fall"):
            least, greatest, widest = (item[fields.extreme(edge, kind)] for kind in fields.EXTREMES)
            least_state, greatest_state = (item[fields.extreme_state(edge, kind)] for kind in ("min", "max"))
            lines.append(f"{pin:<6}{edge:<6}{least:>9.4f}  {least_state:<18}{greatest:>9.4f}  {greatest_state:<18}"
                         f"{widest:>12.4f}")
    lines += ["", "Fit under a resistive drive per pin and edge: the stiff-ramp nominal that set the first pass, "
              "the solved nominal, its drive span and proof R values, and the fit R values (kohm):", "",
              f"{'pin':<6}{'edge':<6}{'passes':>7}{'seed fF':>9}{'nominal':>9}{'span':>18}  {'proof R':<26}"
              f"{'pred %':>7}  fit R (left out)"]
    for item in record[fields.FITS]:
        left = f" ({', '.join(f'{ohms:.4g}' for ohms in item['left_out_kohm'])})" if item["left_out_kohm"] else ""
        lines.append(f"{item[fields.PIN]:<6}{item[fields.EDGE]:<6}{item['passes']:>7}{item['seed_fF']:>9.4f}"
                     f"{item['nominal_fF']:>9.4f}{item['span_kohm'][0]:>9.4g}{item['span_kohm'][1]:>9.4g}  "
                     f"{' '.join(f'{ohms:.4g}' for ohms in item['proof_kohm']):<26}{item[fields.PREDICTED]:>7.2f}  "
                     + " ".join(f"{ohms:.4g}" for ohms in item["fit_kohm"]) + left)
    lines += ["", "Fit per side state: the written mid-range, the least and greatest C_eff over the span, the "
              "predicted worst error, and C_eff at every fit R in rising order of R (fF):", "",
              f"{'pin':<6}{'edge':<6}{'state':<18}{'written':>8}{'least':>8}{'most':>8}{'pred %':>7}  C_eff"]
    for edge in record[fields.EDGES]:
        if edge[fields.WRITTEN] is None:
            continue
        lines.append(f"{edge[fields.PIN]:<6}{edge[fields.EDGE]:<6}{edge[fields.STATE]:<18}{edge[fields.WRITTEN]:>8.4f}"
                     f"{edge['fit_least_fF']:>8.4f}{edge['fit_greatest_fF']:>8.4f}{edge[fields.PREDICTED]:>7.2f}  "
                     + " ".join(f"{point['c_eff_fF']:.4f}" for point in edge["fit_points"]))
    lines += ["", "Stiff-ramp figures at the reference point: static and Miller parts per edge (fF), with the held "
              "run's start capacitance up to "
              f"{START_SHARE * 100:g}% of the swing, and the outputs that the edge switches:", "",
              f"{'pin':<6}{'edge':<6}{'state':<18}{'start':>8}{'delay':>8}{'static':>8}{'miller':>8}{'edge':>8}"
              f"{'static':>8}{'miller':>8}  outputs"]
    for edge in record[fields.EDGES]:
        lead = f"{edge[fields.PIN]:<6}{edge[fields.EDGE]:<6}{edge[fields.STATE]:<18}"
        switched = outputs_text(edge["outputs"])
        if edge[fields.STATIC_DELAY] is None:
            lines.append(f"{lead}{'':>8}{edge[fields.DELAY]:>8.4f}{'':>16}"
                         f"{edge['edge_capacitance_fF']:>8.4f}{'':>16}  {switched}")
            continue
        lines.append(f"{lead}{edge['static_start_fF']:>8.4f}{edge[fields.DELAY]:>8.4f}"
                     f"{edge[fields.STATIC_DELAY]:>8.4f}{edge[fields.MILLER_DELAY]:>8.4f}{edge['edge_capacitance_fF']:>8.4f}"
                     f"{edge['static_edge_fF']:>8.4f}{edge[fields.MILLER_EDGE]:>8.4f}  {switched}")
    lines += ["", "Per-transistor charge of the stiff-ramp run at the state of each pin's greatest written capacitance "
              "(probe charge as capacitance, drain charge and peak drain current):", "",
              f"{'pin':<6}{'edge':<6}{'device':<8}{'term':<6}{'delay fF':>10}{'edge fF':>10}{'drain fC':>10}{'peak uA':>10}"]
    for pin, item in record[fields.PINS].items():
        for edge_name in ("rise", "fall"):
            state = item[fields.extreme_state(edge_name, "max")]
            for edge in record[fields.EDGES]:
                if edge[fields.PIN] == pin and edge[fields.EDGE] == edge_name and edge[fields.STATE] == state:
                    for part in edge["transistors"]:
                        lines.append(f"{pin:<6}{edge_name:<6}{part['device']:<8}{part['terminal']:<6}"
                                     f"{part['delay_capacitance_fF']:>10.4f}{part['edge_capacitance_fF']:>10.4f}"
                                     f"{part['drain_charge_fC']:>10.3f}{part['drain_peak_uA']:>10.2f}")
    lines += ["", "Timing arcs: the grid of each table after refinement (transitions x loads), the points that "
              "refinement added and the probes run over both output edges, and the worst probe that passed:", "",
              f"{'pin':<6}{'output':<8}{'sense':<16}{'states':>7}  {'rise grid':<10}{'fall grid':<10}{'added':>6}"
              f"{'probes':>8}{'worst ps':>10}{'bound ps':>10}  where"]
    for arc in record.get("arcs", []):
        rise, fall = (arc["grid_points"].get(name) for name in ("cell_rise", "cell_fall"))
        lines.append(f"{arc[fields.PIN]:<6}{arc['output']:<8}{arc['timing_sense']:<16}{len(arc['states']):>7}  "
                     f"{'x'.join(map(str, rise)):<10}{'x'.join(map(str, fall)):<10}{arc['points_added']:>6}"
                     f"{arc['probes']:>8}{arc['worst_probe_ps']:>10.3f}{arc['worst_probe_bound_ps']:>10.3f}  "
                     f"{arc['worst_probe']}")
    for miss in record.get("arcs_left_out", []):
        lines.append(f"{miss[fields.PIN]:<6}{miss['output']:<8}left out: {miss['reason']}")
    judged = [arc for arc in record.get("arcs", []) if arc.get("unseen")]
    if judged:
        lines += ["", "Unseen points: the greatest error of each table type at one quarter and three quarters of "
                  "every interval of both axes, against 5% or 2 ps:", "",
                  f"{'pin':<6}{'output':<8}{'table':<18}{'error ps':>10}{'bound ps':>10}  where"]
        for arc in judged:
            for name, found in arc["unseen"].items():
                lines.append(f"{arc[fields.PIN]:<6}{arc['output']:<8}{name:<18}{found['error_ps']:>10.3f}"
                             f"{found['bound_ps']:>10.3f}  {found['where']}")
    lines += ["", "Parameter-check lines that the operating point after each load of the cell's circuits wrote, "
              "accepted on every bench of the circuit:", ""]
    lines += [f"    {line}" for line in record["model_check_lines"]] or ["    none"]
    return "\n".join(lines) + "\n"


def write_cell(folder, result, run, generated=None, liberty_sha256=None):
    """The JSON and text reports of a cell; generated is the line that names the tool, run and command, and
    liberty_sha256 the digest of the Liberty file written with the report."""
    record = cell_record(result, run)
    if generated:
        record["generated"] = generated
    if liberty_sha256:
        record["liberty_sha256"] = liberty_sha256
    write_text(Path(folder) / f"{result.setup.cell.name}.json", json.dumps(record, indent=1) + "\n")
    write_text(Path(folder) / f"{result.setup.cell.name}.txt", cell_text(record))
    return record


def run_lines(corner, run, timing, failures, results, spent=None):
    """The run report of one corner: totals, then worker time per cell from its circuits' usage."""
    lines = [f"run {run} at {corner.name}", kit_liberty_line(corner.name, corner.header_file, corner.reference_file)]
    if corner.extrapolated:
        lines.append(extrapolated_line(corner.temp))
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
    judged = [(result.setup.cell.name, [spent.get((circuit, UNSEEN), (0.0, 0)) for circuit in result.setup.circuits])
              for result in results if result.unseen] if spent else []
    if judged:
        lines += ["Benches of the unseen points, counted in the table above (bench seconds over workers):", "",
                  f"{'cell':<30}{'benches':>8}{'bench s':>9}"]
        for name, parts in judged:
            lines.append(f"{name:<30}{sum(part[1] for part in parts):>8}{sum(part[0] for part in parts):>9.1f}")
        lines.append("")
    circuits = {circuit for result in results for circuit in result.setup.circuits}
    again = [label for circuit, label in timing.reloaded if circuit in circuits]
    lines.append(f"benches run again on the circuit loaded afresh after a convergence failure: {len(again)}")
    lines += [f"  {label}" for label in again]
    lines.append("")
    lines += [f"failed: {name}: {error}" for name, error in failures.items()] or ["failed: none"]
    return lines


def write_run(folder, corner, run, timing, failures, results, spent=None):
    lines = run_lines(corner, run, timing, failures, results, spent)
    write_text(Path(folder) / "run.txt", "\n".join(lines) + "\n")
    return lines

# ----------------------------------------------------------------------------
# liberty.py : Liberty writer for one cell at one corner
# ----------------------------------------------------------------------------
from lucap import sense
from lucap.files import write_text
from lucap.kit import SUPPLIES

HEADER_COPIED = ("delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                 "pulling_resistance_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                 "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                 "slew_derate_from_library")
STRINGS = {"delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
           "pulling_resistance_unit"}
PG_TYPES = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
EDGE_ATTRIBUTES = ("lucap_rise_edge_capacitance", "lucap_fall_edge_capacitance")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def fmt(value):
    if value == 0:
        return "0"
    return f"{value:.10f}".rstrip("0").rstrip(".") if abs(value) >= 1e-4 else f"{value:.6e}"


def quoted(text):
    return f'"{text}"'


class Writer:
    def __init__(self):
        self.lines, self.depth = [], 0

    def line(self, text=""):
        self.lines.append("    " * self.depth + text if text else "")

    def attribute(self, name, value, string=False):
        self.line(f"{name} : {quoted(value) if string else value};")

    def open(self, kind, *args):
        self.line(f"{kind} ({', '.join(args)}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")


def library_name(corner):
    return f"lucap_{corner.name}"


def header(writer, setup, comments, templates=()):
    corner, kit_header = setup.corner, setup.header
    for comment in comments:
        writer.line(f"/* {comment} */")
    writer.open("library", quoted(library_name(corner)))
    for name, group, kind in (("lucap_rise_edge_capacitance", "pin", "float"),
                              ("lucap_fall_edge_capacitance", "pin", "float")):
        writer.line(f"define ({name}, {group}, {kind});")
    writer.line('technology ("cmos");')
    for key in HEADER_COPIED:
        writer.attribute(key, kit_header.attributes[key], key in STRINGS)
    scale, unit_name = kit_header.units["capacitive_load_unit"]
    writer.line(f'capacitive_load_unit ({fmt(scale)}, "{unit_name}");')
    writer.attribute("nom_process", fmt(1.0))
    writer.attribute("nom_temperature", fmt(corner.temp))
    writer.attribute("nom_voltage", fmt(corner.vdd))
    writer.attribute("default_operating_conditions", corner.name, True)
    writer.open("operating_conditions", quoted(corner.name))
    writer.attribute("process", fmt(1.0))
    writer.attribute("temperature", fmt(corner.temp))
    writer.attribute("voltage", fmt(corner.vdd))
    writer.attribute("tree_type", "balanced_tree", True)
    writer.close()
    for name in ("VPWR", "VGND", "VPB", "VNB"):
        writer.line(f'voltage_map ("{name}", {fmt(setup.level(name))});')
    for rows, columns in templates:
        writer.open("lu_table_template", quoted(template_name(rows, columns)))
        writer.attribute("variable_1", "input_net_transition")
        writer.attribute("variable_2", "total_output_net_capacitance")
        writer.line(f'index_1 ("{", ".join(str(n + 1) for n in range(rows))}");')
        writer.line(f'index_2 ("{", ".join(str(n + 1) for n in range(columns))}");')
        writer.close()
    transitions, voltages, rows = kit_header.driver
    writer.open("lu_table_template", quoted("driver_waveform_template"))
    writer.attribute("variable_1", "input_net_transition")
    writer.attribute("variable_2", "normalized_voltage")
    writer.line(f'index_1 ("{", ".join(fmt(t) for t in transitions)}");')
    writer.line(f'index_2 ("{", ".join(fmt(v) for v in voltages)}");')
    writer.close()
    writer.open("normalized_driver_waveform", quoted("driver_waveform_template"))
    writer.attribute("driver_waveform_name", "ramp", True)
    writer.line(f'index_1 ("{", ".join(fmt(t) for t in transitions)}");')
    writer.line(f'index_2 ("{", ".join(fmt(v) for v in voltages)}");')
    indent = "    " * (writer.depth + 1)
    writer.line("values (" + f", \\\n{indent}".join(f'"{", ".join(fmt(value) for value in row)}"' for row in rows) + ");")
    writer.close()


def capacitance_attributes(writer, summary, unit):
    writer.line(f"/* rise range from {summary.rise[0].state} to {summary.rise[1].state}; "
                f"fall range from {summary.fall[0].state} to {summary.fall[1].state} */")
    writer.attribute("capacitance", fmt(summary.capacitance / unit))
    writer.attribute("rise_capacitance", fmt(summary.rise_capacitance / unit))
    writer.attribute("fall_capacitance", fmt(summary.fall_capacitance / unit))
    writer.line(f"rise_capacitance_range ({fmt(summary.rise[0].value / unit)}, {fmt(summary.rise[1].value / unit)});")
    writer.line(f"fall_capacitance_range ({fmt(summary.fall[0].value / unit)}, {fmt(summary.fall[1].value / unit)});")
    writer.attribute("lucap_rise_edge_capacitance", fmt(summary.rise_edge.value / unit))
    writer.attribute("lucap_fall_edge_capacitance", fmt(summary.fall_edge.value / unit))


# ---- timing ----------------------------------------------------------------
def template_name(rows, columns):
    return f"del_1_{rows}_{columns}"


def templates(result):
    return sorted({(len(table.transitions), len(table.loads)) for arc in result.arcs for group in arc.groups
                   for table in group.tables.values()})


def table_group(writer, name, table, header):
    time_unit, load_unit = header.time_unit, header.capacitance_unit
    writer.open(name, quoted(template_name(len(table.transitions), len(table.loads))))
    writer.line(f'index_1 ("{", ".join(fmt(t / time_unit) for t in table.transitions)}");')
    writer.line(f'index_2 ("{", ".join(fmt(l / load_unit) for l in table.loads)}");')
    indent = "    " * (writer.depth + 1)
    rows = [f'"{", ".join(fmt(value / time_unit) for value in row)}"' for row in table.values]
    writer.line("values (" + f", \\\n{indent}".join(rows) + ");")
    writer.close()


def timing_group(writer, arc, group, header):
    writer.open("timing", "")
    writer.attribute("related_pin", arc.pin, True)
    writer.attribute("timing_type", group.timing_type)
    writer.attribute("timing_sense", group.sense)
    if group.state is not None:
        writer.attribute("when", sense.when(group.state), True)
        writer.attribute("sdf_cond", sense.sdf_cond(group.state), True)
    for name in (name for name in TABLES if name in group.tables):
        table_group(writer, name, group.tables[name], header)
    writer.close()


def max_transition(result, pin):
    """The greatest input transition that every table of the pin's arcs covers, else the kit grid's."""
    covered = [table.transitions[-1] for arc in result.arcs if arc.pin == pin for group in arc.groups
               for table in group.tables.values()]
    if covered:
        return min(covered)
    return min(grid[0][-1] for grid in result.kit_grids.values()) * result.setup.header.time_unit


def max_capacitance(result, output):
    """The greatest load that every table of the output's arcs covers, else the kit grid's."""
    covered = [table.loads[-1] for arc in result.arcs if arc.output == output for group in arc.groups
               for table in group.tables.values()]
    if covered:
        return min(covered)
    return result.kit_grids[output][1][-1] * result.setup.header.capacitance_unit


def cell_group(writer, result):
    setup = result.setup
    cell, unit = setup.cell, setup.header.capacitance_unit
    writer.open("cell", quoted(cell.name))
    writer.attribute("area", fmt(cell.area))
    for name in sorted(SUPPLIES):
        writer.open("pg_pin", quoted(name))
        writer.attribute("pg_type", PG_TYPES[name])
        writer.attribute("voltage_name", name, True)
        writer.close()
    for pin in cell.inputs:
        summary = result.summaries[pin]
        writer.open("pin", quoted(pin))
        writer.attribute("direction", "input")
        writer.attribute("related_power_pin", "VPWR", True)
        writer.attribute("related_ground_pin", "VGND", True)
        capacitance_attributes(writer, summary, unit)
        writer.attribute("max_transition", fmt(max_transition(result, pin) / setup.header.time_unit))
        writer.close()
    for output in cell.outputs:
        writer.open("pin", quoted(output))
        writer.attribute("direction", "output")
        writer.attribute("related_power_pin", "VPWR", True)
        writer.attribute("related_ground_pin", "VGND", True)
        writer.attribute("function", result.logic.function(output), True)
        if condition := result.logic.three_state(output):
            writer.attribute("three_state", condition, True)
            capacitance_attributes(writer, result.outputs[output], unit)
        writer.attribute("max_capacitance", fmt(max_capacitance(result, output) / unit))
        for miss in (miss for miss in result.arc_misses if miss.output == output):
            writer.line(f"/* arc from {miss.pin} left out: {miss.text} */")
        for arc in (arc for arc in result.arcs if arc.output == output):
            for group in arc.groups:
                timing_group(writer, arc, group, setup.header)
        writer.close()
    writer.close()


def cell_library(result, comments):
    """The text of one whole library holding one cell."""
    writer = Writer()
    header(writer, result.setup, comments, templates(result))
    cell_group(writer, result)
    writer.close()
    return "\n".join(writer.lines) + "\n"


def write_cell(path, result, comments):
    """One whole library holding one cell, written to a temporary name and renamed."""
    return write_text(path, cell_library(result, comments))

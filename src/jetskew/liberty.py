"""Liberty views: one library per cell with NLDM and LVF tables, and the merge of those files."""

import re
from pathlib import Path

from .tables import EDGES, QUANTITIES, grid_table, matrix

def lvf_template_name(rows, columns):
    return f"lvf_slice_{rows}x{columns}"

# time values in ns, 1 fs resolution
TIME_FORMAT = "{:.6f}"
PLAIN_FORMAT = "{:.6f}"


class MergeError(Exception):
    pass


def _quoted_list(values, fmt):
    return '"' + ", ".join(fmt.format(v) for v in values) + '"'


def table_lines(name, template, index_1, index_2, values, fmt=TIME_FORMAT, indent=12, attributes=()):
    pad = " " * indent
    inner = pad + "    "
    lines = [f'{pad}{name} ("{template}") {{']
    for key, value in attributes:
        lines.append(f'{inner}{key} : "{value}";')
    lines.append(f"{inner}index_1 ({_quoted_list(index_1, '{:.7f}')});")
    lines.append(f"{inner}index_2 ({_quoted_list(index_2, '{:.7f}')});")
    rows = [_quoted_list(row, fmt) for row in values]
    separator = ", \\\n" + inner + "        "
    lines.append(f"{inner}values ({separator.join(rows)});")
    lines.append(f"{pad}}}")
    return lines


def lvf_template(rows, columns):
    """A template that fixes the axes and the table's shape; every table gives its own indices."""
    def count(size):
        return ", ".join(str(n + 1) for n in range(size))
    return "\n".join([
        f'    lu_table_template ("{lvf_template_name(rows, columns)}") {{',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        f'        index_1 ("{count(rows)}");',
        f'        index_2 ("{count(columns)}");',
        "    }",
    ])


def nldm_name(quantity, edge):
    return f"cell_{edge}" if quantity == "delay" else f"{edge}_transition"


def lvf_name(kind, quantity, edge):
    base = f"cell_{edge}" if quantity == "delay" else f"{edge}_transition"
    return f"ocv_{kind}_{base}"


def timing_group(config, facts, nominal, grid, moment_tables):
    """The clock to output timing group: NLDM on the full grid, LVF on the slice where complete."""
    lines = ["        timing () {",
             f'            related_pin : "{config["related"]}";',
             f'            timing_sense : "{config["timing_sense"]}";',
             f'            timing_type : "{config["timing_type"]}";']
    template = grid_template(facts, config)
    for quantity in QUANTITIES:
        for edge in EDGES:
            values = grid_table(nominal, config["arc"], quantity, edge, grid)
            lines += table_lines(nldm_name(quantity, edge), template, grid["index_1"], grid["index_2"], values)
    for table in moment_tables:
        if not table.complete:
            continue
        for sigma_type, column in (("early", "early_sigma"), ("late", "late_sigma")):
            lines += table_lines(lvf_name("sigma", table.quantity, table.edge), template_of(table), table.index_1,
                                 table.index_2, matrix(table, column), attributes=[("sigma_type", sigma_type)])
        for kind, column, fmt in (("std_dev", "std_dev", TIME_FORMAT), ("mean_shift", "mean_shift", TIME_FORMAT),
                                  ("skewness", "skewness", PLAIN_FORMAT)):
            lines += table_lines(lvf_name(kind, table.quantity, table.edge), template_of(table), table.index_1,
                                 table.index_2, matrix(table, column), fmt=fmt)
    lines.append("        }")
    return lines


def template_of(table):
    return lvf_template_name(len(table.index_1), len(table.index_2))


def grid_template(facts, config):
    key = f"{config['related']}->{config['output']}:{config['timing_type']}:cell_rise"
    return facts["grids"][key]["template"]


def cell_text(cell, config, facts, nominal, grid, moment_tables, capacitances):
    """A cell group. Structure (pins, functions, storage) is the kit's; every number is ours."""
    lines = [f'    cell ("{cell}") {{', f"        area : {facts['area']:.6f};"]
    if facts.get("footprint"):
        lines.append(f'        cell_footprint : "{facts["footprint"]}";')
    if facts.get("clock_gating_integrated_cell"):
        lines.append(f'        clock_gating_integrated_cell : "{facts["clock_gating_integrated_cell"]}";')
    for kind, storage in facts["storage"].items():
        arguments = ", ".join(f'"{a}"' for a in storage["args"])
        lines.append(f"        {kind} ({arguments}) {{")
        for key, value in storage["attributes"].items():
            lines.append(f'            {key} : "{value}";')
        lines.append("        }")
    for name, attributes in facts["pg_pins"].items():
        lines.append(f'        pg_pin ("{name}") {{')
        for key, value in attributes.items():
            quoted = value if key == "physical_connection" else f'"{value}"'
            lines.append(f"            {key} : {quoted};")
        lines.append("        }")
    for pin, entry in facts["pins"].items():
        lines.append(f'        pin ("{pin}") {{')
        lines.append(f'            direction : "{entry["direction"]}";')
        for flag in ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin"):
            if flag in entry:
                lines.append(f'            {flag} : "{entry[flag]}";')
        if entry["direction"] == "input":
            rise, fall = capacitances[pin]
            lines.append(f"            capacitance : {max(rise, fall):.6f};")
            lines.append(f"            rise_capacitance : {rise:.6f};")
            lines.append(f"            fall_capacitance : {fall:.6f};")
            lines.append(f'            clock : "{"true" if entry.get("clock") == "true" else "false"}";')
            lines.append(f"            max_transition : {grid['index_1'][-1]:.6f};")
        elif entry["direction"] == "internal":
            lines.append(f'            internal_node : "{entry["internal_node"]}";')
        else:
            for key in ("function", "state_function"):
                if key in entry:
                    lines.append(f'            {key} : "{entry[key]}";')
            lines.append(f"            max_capacitance : {grid['index_2'][-1]:.6f};")
            lines.append(f"            max_transition : {grid['index_1'][-1]:.6f};")
        lines.append('            related_ground_pin : "VGND";')
        lines.append('            related_power_pin : "VPWR";')
        if pin == config["output"]:
            lines += timing_group(config, facts, nominal, grid, moment_tables)
        lines.append("        }")
    lines.append("    }")
    return "\n".join(lines)


def library_text(header, cells_text, slice_shapes):
    """Header from the shipped library, the LVF templates of every slice shape in use, then the cells.

    Every per-cell file carries the templates of all cells, so that their headers agree and merge.
    """
    header = header.rstrip()
    if not header.endswith("}"):
        raise ValueError("header text does not end its library group")
    body = header[:-1].rstrip()
    templates = "\n".join(lvf_template(rows, columns) for rows, columns in sorted(set(slice_shapes)))
    return body + "\n" + templates + "\n" + "\n".join(cells_text) + "\n}\n"


def rename_library(header, name):
    return re.sub(r'^library \("[^"]*"\)', f'library ("{name}")', header, count=1)


HEADER_END = re.compile(r'^    cell \(', re.M)


def split_library(text):
    match = HEADER_END.search(text)
    if not match:
        raise MergeError("no cell in library")
    header = text[:match.start()]
    header = re.sub(r'^library \("[^"]*"\)', "library", header, count=1)
    body = text[match.start():].rstrip()
    if not body.endswith("}"):
        raise MergeError("library does not end with its closing brace")
    cells = body[:-1].rstrip()
    names = re.findall(r'^    cell \("([^"]+)"\)', cells, re.M)
    return header, cells, names


def merge(paths, name):
    """One library from per-cell files, which must share one header and name distinct cells."""
    if not paths:
        raise MergeError("nothing to merge")
    first_header = None
    seen = {}
    bodies = []
    for path in paths:
        header, cells, names = split_library(Path(path).read_text())
        if first_header is None:
            first_header = header
        elif header != first_header:
            raise MergeError(f"{path} has a header that differs from {paths[0]}")
        for cell in names:
            if cell in seen:
                raise MergeError(f"cell {cell} is in both {seen[cell]} and {path}")
            seen[cell] = path
        bodies.append(cells)
    header = first_header.replace("library", f'library ("{name}")', 1)
    return header + "\n".join(bodies) + "\n}\n"

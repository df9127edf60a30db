"""Liberty views: one library per cell with NLDM and LVF tables, their read-back, and the merge of those files."""

from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import Attribute, EscapedString, Group

from ..config import ROOT, load_config
from ..decks.points import lvf_slice
from ..runs.dataset import data_path
from ..stats.tables import EDGES, QUANTITIES, grid_table, matrix

# times in ns and loads in pF, written to 1 fs and 1 aF
VALUE_FORMAT = "{:.6f}"
INDEX_FORMAT = "{:.7f}"

# read-back bound, 0.1% or ten steps of the sixth decimal (0.01 ps in ns)
READBACK_SHARE = 0.001
READBACK_FLOOR = 1e-5

# kind, moment column and sigma_type of each LVF group
LVF_GROUPS = (("sigma", "early_sigma", "early"), ("sigma", "late_sigma", "late"), ("std_dev", "std_dev", None),
              ("mean_shift", "mean_shift", None), ("skewness", "skewness", None))


class MergeError(Exception):
    pass


class LibraryTextError(ValueError):
    pass


class ReadbackError(Exception):
    pass


def quoted(value):
    return EscapedString(value)


def number(value):
    return VALUE_FORMAT.format(value)


def joined(values, form):
    return quoted(", ".join(form.format(v) for v in values))


def unquoted(value):
    return str(value).strip('"')


def name_of(group):
    return unquoted(group.args[0]) if group.args else ""


def lvf_template_name(rows, columns):
    return f"lvf_slice_{rows}x{columns}"


def lvf_template(rows, columns):
    """A template that fixes the axes and the table's shape. Every table gives its own indices."""
    return Group("lu_table_template", [quoted(lvf_template_name(rows, columns))], attributes=[
        Attribute("variable_1", quoted("input_net_transition")),
        Attribute("variable_2", quoted("total_output_net_capacitance")),
        Attribute("index_1", [joined(range(1, rows + 1), "{}")]),
        Attribute("index_2", [joined(range(1, columns + 1), "{}")]),
    ])


def constraint_template_name(rows, columns):
    return f"lvf_constraint_{rows}x{columns}"


def lvf_constraint_template(rows, columns):
    """A constraint LVF template that fixes the axes and the shape; every table gives its own indices."""
    return Group("lu_table_template", [quoted(constraint_template_name(rows, columns))], attributes=[
        Attribute("variable_1", quoted("related_pin_transition")),
        Attribute("variable_2", quoted("constrained_pin_transition")),
        Attribute("index_1", [joined(range(1, rows + 1), "{}")]),
        Attribute("index_2", [joined(range(1, columns + 1), "{}")]),
    ])


def constraint_shapes(constraints_config):
    """Shapes of the LVF tables of the pins with a reference set: the shipped 3 by 3 grid and the values each adds."""
    return sorted({(3 + len(entry.get("lvf_added", [])),) * 2 for entry in constraints_config["pins"].values()
                   if entry.get("reference")})


def constraint_timing_group(arc):
    """Setup or hold of one pin: the nominal tables on the shipped grid, and LVF where its moment tables are complete."""
    tables = [table_group(f"{edge}_constraint", arc.template, arc.index_1, arc.index_2, arc.nominal[edge])
              for edge in EDGES]
    for edge in EDGES:
        table = arc.moments.get(edge)
        if table is None or not table.complete:
            continue
        template = constraint_template_name(len(table.index_1), len(table.index_2))
        for kind, column, sigma_type in LVF_GROUPS:
            tables.append(table_group(f"ocv_{kind}_{edge}_constraint", template, table.index_1,
                                      table.index_2, matrix(table, column), sigma_type))
    return Group("timing", [], attributes=[
        Attribute("related_pin", quoted(arc.related)),
        Attribute("timing_type", quoted(arc.timing_type)),
        Attribute("violation_delay_degrade_pct", number(arc.degrade_pct)),
    ], groups=tables)


def slice_shapes(cells_config, samples):
    shapes = set()
    for entry in cells_config["cells"].values():
        rows, columns = lvf_slice(entry, samples)
        shapes.add((len(rows), len(columns)))
    return sorted(shapes)


def table_group(name, template, index_1, index_2, values, sigma_type=None):
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"{name}: values of shape {values.shape} on {len(index_1)} by {len(index_2)} indices")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: values that are not finite at {np.argwhere(~np.isfinite(values)).tolist()}")
    attributes = [Attribute("sigma_type", quoted(sigma_type))] if sigma_type else []
    attributes += [
        Attribute("index_1", [joined(index_1, INDEX_FORMAT)]),
        Attribute("index_2", [joined(index_2, INDEX_FORMAT)]),
        Attribute("values", [joined(row, VALUE_FORMAT) for row in values]),
    ]
    return Group(name, [quoted(template)], attributes=attributes)


def nldm_name(quantity, edge):
    return f"cell_{edge}" if quantity == "delay" else f"{edge}_transition"


def lvf_name(kind, quantity, edge):
    return f"ocv_{kind}_{nldm_name(quantity, edge)}"


def template_of(table):
    return lvf_template_name(len(table.index_1), len(table.index_2))


def grid_template(facts, config):
    key = f"{config['related']}->{config['output']}:{config['timing_type']}:cell_rise"
    return facts["grids"][key]["template"]


def timing_group(config, facts, nominal, grid, moment_tables):
    """The clock to output timing group: NLDM on the full grid, LVF on the slice where complete."""
    tables = []
    template = grid_template(facts, config)
    for quantity in QUANTITIES:
        for edge in EDGES:
            values = grid_table(nominal, config["arc"], quantity, edge, grid)
            tables.append(table_group(nldm_name(quantity, edge), template, grid["index_1"], grid["index_2"], values))
    for table in moment_tables:
        if not table.complete:
            continue
        for kind, column, sigma_type in LVF_GROUPS:
            tables.append(table_group(lvf_name(kind, table.quantity, table.edge), template_of(table), table.index_1,
                                      table.index_2, matrix(table, column), sigma_type))
    return Group("timing", [], attributes=[
        Attribute("related_pin", quoted(config["related"])),
        Attribute("timing_sense", quoted(config["timing_sense"])),
        Attribute("timing_type", quoted(config["timing_type"])),
    ], groups=tables)


def pin_group(pin, entry, config, facts, nominal, grid, moment_tables, capacitances, constraints=()):
    attributes = [Attribute("direction", quoted(entry["direction"]))]
    for flag in ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin"):
        if flag in entry:
            attributes.append(Attribute(flag, quoted(entry[flag])))
    if entry["direction"] == "input":
        rise, fall = capacitances[pin]
        attributes += [
            Attribute("capacitance", number(max(rise, fall))),
            Attribute("rise_capacitance", number(rise)),
            Attribute("fall_capacitance", number(fall)),
            Attribute("clock", quoted("true" if entry.get("clock") == "true" else "false")),
            Attribute("max_transition", number(grid["index_1"][-1])),
        ]
    elif entry["direction"] == "internal":
        attributes.append(Attribute("internal_node", quoted(entry["internal_node"])))
    else:
        attributes += [Attribute(key, quoted(entry[key])) for key in ("function", "state_function") if key in entry]
        attributes += [
            Attribute("max_capacitance", number(grid["index_2"][-1])),
            Attribute("max_transition", number(grid["index_1"][-1])),
        ]
    attributes += [Attribute("related_ground_pin", quoted("VGND")), Attribute("related_power_pin", quoted("VPWR"))]
    groups = [timing_group(config, facts, nominal, grid, moment_tables)] if pin == config["output"] else []
    groups += [constraint_timing_group(arc) for arc in constraints if arc.pin == pin]
    return Group("pin", [quoted(pin)], attributes=attributes, groups=groups)


def cell_group(cell, config, facts, nominal, grid, moment_tables, capacitances, constraints=()):
    """A cell group. Structure (pins, functions, storage) is the kit's; every number is ours."""
    attributes = [Attribute("area", number(facts["area"]))]
    if facts.get("footprint"):
        attributes.append(Attribute("cell_footprint", quoted(facts["footprint"])))
    if facts.get("clock_gating_integrated_cell"):
        attributes.append(Attribute("clock_gating_integrated_cell", quoted(facts["clock_gating_integrated_cell"])))
    groups = []
    for kind, storage in facts["storage"].items():
        groups.append(Group(kind, [quoted(a) for a in storage["args"]],
                            attributes=[Attribute(k, quoted(v)) for k, v in storage["attributes"].items()]))
    for name, pg_attributes in facts["pg_pins"].items():
        groups.append(Group("pg_pin", [quoted(name)], attributes=[
            Attribute(k, v if k == "physical_connection" else quoted(v)) for k, v in pg_attributes.items()]))
    for pin, entry in facts["pins"].items():
        groups.append(pin_group(pin, entry, config, facts, nominal, grid, moment_tables, capacitances, constraints))
    return Group("cell", [quoted(cell)], attributes=attributes, groups=groups)


def library_name(corner, cell):
    return f"jetskew__{corner}__{cell.split('__')[-1]}"


def provenance(cell, corner, reference):
    """The comment of a cell library. It names nothing that differs between make library and make views."""
    if reference.empty:
        raise ValueError(f"{cell}: no reference samples")
    failed = int((reference["failures"] != "").sum())
    nominal_path = data_path(corner, "nominal", cell).relative_to(ROOT)
    reference_path = data_path(corner, "reference", cell).relative_to(ROOT)
    return (f"Written by jetskew library or jetskew views from the nominal decks of {nominal_path} and the samples "
            f"of {reference_path}, {len(reference)} samples, seeds {int(reference['seed'].min())} to "
            f"{int(reference['seed'].max())}, {failed} failed")


def cell_library(testbench, corner, nominal, moment_tables, capacitances, shapes, comment, constraints=()):
    """Header from the shipped library, the LVF templates of every slice shape in use, then the cell.

    Every per-cell file carries the templates of all cells, so that their headers agree and merge.
    """
    library = parse_liberty(testbench.kit["header"])
    if library.group_name != "library" or library.get_groups("cell"):
        raise ValueError("the kit's header is not a library group without cells")
    library.args = [quoted(library_name(corner, testbench.cell))]
    library["comment"] = quoted(comment)
    library.groups += [lvf_template(rows, columns) for rows, columns in sorted(set(shapes))]
    library.groups += [lvf_constraint_template(rows, columns)
                       for rows, columns in constraint_shapes(load_config("constraints.toml"))]
    library.groups.append(cell_group(testbench.cell, testbench.config, testbench.facts, nominal, testbench.grid,
                                     moment_tables, capacitances, constraints))
    return str(library) + "\n"


# Read-back

# Group names are spelled out here apart from the writer's, so that a slip in one is not repeated in the other.
READBACK_NLDM = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
                 ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}
READBACK_LVF = (("ocv_sigma_{}", "early", "early_sigma"), ("ocv_sigma_{}", "late", "late_sigma"),
                ("ocv_std_dev_{}", None, "std_dev"), ("ocv_mean_shift_{}", None, "mean_shift"),
                ("ocv_skewness_{}", None, "skewness"))


def near(written, expected):
    return abs(written - expected) <= max(READBACK_SHARE * abs(expected), READBACK_FLOOR)


def numbers_of(group, key):
    """The rows of a table attribute as floats. A missing or unreadable attribute raises ValueError."""
    rows = group.get_attributes(key)
    if len(rows) != 1 or not isinstance(rows[0], list):
        raise ValueError(f"{group.group_name} has {len(rows)} {key} attributes")
    return [[float(part) for part in unquoted(row).split(",")] for row in rows[0]]


def compare(where, written, expected):
    written = np.asarray(written, float)
    expected = np.asarray(expected, float)
    if written.shape != expected.shape:
        return [f"{where}: shape {written.shape}, expected {expected.shape}"]
    return [f"{where} {list(index)}: written {written[index]:.6f}, expected {expected[index]:.9f}"
            for index in np.ndindex(expected.shape) if not near(written[index], expected[index])]


def table_problems(groups, name, sigma_type, index_1, index_2, values):
    where = name + (f" ({sigma_type})" if sigma_type else "")
    found = [g for g in groups if g.group_name == name and unquoted(g.get("sigma_type") or "") == (sigma_type or "")]
    if len(found) != 1:
        return [f"{where}: {len(found)} groups"]
    try:
        return (compare(f"{where} index_1", numbers_of(found[0], "index_1"), [index_1])
                + compare(f"{where} index_2", numbers_of(found[0], "index_2"), [index_2])
                + compare(where, numbers_of(found[0], "values"), values))
    except ValueError as error:
        return [f"{where}: {error}"]


READBACK_CONSTRAINT = {"rise": "rise_constraint", "fall": "fall_constraint"}


def constraint_readback_problems(pins, constraints):
    """Every written constraint table against the arc it was written from."""
    problems = []
    for arc in constraints:
        pin = pins.get(arc.pin)
        timings = [t for t in (pin.get_groups("timing") if pin is not None else [])
                   if unquoted(t.get("timing_type") or "") == arc.timing_type
                   and unquoted(t.get("related_pin") or "") == arc.related]
        where = f"{arc.pin} {arc.timing_type}"
        if len(timings) != 1:
            problems.append(f"{where}: {len(timings)} timing groups")
            continue
        groups = timings[0].groups
        expected_names = set()
        for edge, name in READBACK_CONSTRAINT.items():
            problems += [f"{where} {p}" for p in table_problems(groups, name, None, arc.index_1, arc.index_2, arc.nominal[edge])]
            table = arc.moments.get(edge)
            if table is None or not table.complete:
                continue
            for pattern, sigma_type, column in READBACK_LVF:
                expected_names.add(pattern.format(name))
                problems += [f"{where} {p}" for p in table_problems(groups, pattern.format(name), sigma_type,
                                                                    table.index_1, table.index_2, matrix(table, column))]
        unexpected = sorted({g.group_name for g in groups if g.group_name.startswith("ocv_")} - expected_names)
        problems += [f"{where} {name} is written but no complete moment table gives it" for name in unexpected]
    return problems


def readback_problems(text, testbench, nominal, moment_tables, capacitances, constraints=()):
    """Every written NLDM, LVF and capacitance figure against what it was written from, read back with liberty-parser."""
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        return [f"the library does not parse: {str(error)[:200]}"]
    config, grid, cell = testbench.config, testbench.grid, testbench.cell
    cells = [c for c in library.get_groups("cell") if name_of(c) == cell]
    if len(cells) != 1:
        return [f"{len(cells)} cell groups named {cell}"]
    pins = {name_of(p): p for p in cells[0].get_groups("pin")}
    problems = []

    # capacitances
    for pin, (rise, fall) in capacitances.items():
        if pin not in pins:
            problems.append(f"pin {pin} is missing")
            continue
        for key, expected in (("capacitance", max(rise, fall)), ("rise_capacitance", rise), ("fall_capacitance", fall)):
            written = pins[pin].get_attributes(key)
            try:
                value = float(str(written[0])) if len(written) == 1 else None
            except ValueError:
                value = None
            if value is None:
                problems.append(f"pin {pin}: {key} is not one number: {written}")
            elif not near(value, expected):
                problems.append(f"pin {pin} {key}: written {value:.6f}, expected {expected:.9f}")

    # one timing group on the output
    output = pins.get(config["output"])
    timings = output.get_groups("timing") if output is not None else []
    if len(timings) != 1:
        return problems + [f"{len(timings)} timing groups on {config['output']}"]
    groups = timings[0].groups

    # NLDM
    for (quantity, edge), name in READBACK_NLDM.items():
        values = grid_table(nominal, config["arc"], quantity, edge, grid)
        problems += table_problems(groups, name, None, grid["index_1"], grid["index_2"], values)

    # LVF
    expected_names = set()
    for table in moment_tables:
        if not table.complete:
            continue
        for pattern, sigma_type, column in READBACK_LVF:
            name = pattern.format(READBACK_NLDM[(table.quantity, table.edge)])
            expected_names.add(name)
            problems += table_problems(groups, name, sigma_type, table.index_1, table.index_2, matrix(table, column))
    unexpected = sorted({g.group_name for g in groups if g.group_name.startswith("ocv_")} - expected_names)
    problems += [f"{name} is written but no complete moment table gives it" for name in unexpected]
    return problems + constraint_readback_problems(pins, constraints)


# Merge

def parse_library(text, where="the library"):
    """A library group read by liberty-parser. Text that does not parse, or holds another group, raises LibraryTextError."""
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise LibraryTextError(f"{where} does not parse: {str(error)[:200]}") from None
    if library.group_name != "library":
        raise LibraryTextError(f"{where} holds a {library.group_name} group, not a library")
    return library


def read_library(path):
    try:
        return parse_library(Path(path).read_text(), str(path))
    except LibraryTextError as error:
        raise MergeError(str(error)) from None


def header_of(library):
    """The library group without its name, comment and cells."""
    return Group("library", [], attributes=[a for a in library.attributes if a.name != "comment"],
                 groups=[g for g in library.groups if g.group_name != "cell"], defines=list(library.defines))


def merge(paths, name):
    """One library from per-cell files, which must share one header and name distinct cells."""
    if not paths:
        raise MergeError("nothing to merge")
    header = None
    seen = {}
    cells = []
    comments = []
    for path in paths:
        library = read_library(path)
        groups = library.get_groups("cell")
        if not groups:
            raise MergeError(f"{path} holds no cell")
        if header is None:
            header = header_of(library)
        elif str(header_of(library)) != str(header):
            raise MergeError(f"{path} has a header that differs from {paths[0]}")
        for group in groups:
            cell = name_of(group)
            if cell in seen:
                raise MergeError(f"cell {cell} is in both {seen[cell]} and {path}")
            seen[cell] = path
        cells += groups
        if library.get("comment") is not None:
            comments.append(unquoted(library["comment"]) + ".")
    header.args = [quoted(name)]
    if comments:
        header["comment"] = quoted(" ".join([f"Joined by jetskew merge from {len(paths)} cell libraries."] + comments))
    header.groups += cells
    return str(header) + "\n"

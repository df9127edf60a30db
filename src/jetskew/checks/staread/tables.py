"""Delay, slew and constraint tables of one arc in ns and pF, looked up at the timed point."""

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from .library import StaReadError, attribute, is_table, name_of, numbers, one, rows, table_key, text_of, timing_of

DELAY_VARIABLES = {"input_net_transition": "transition", "total_output_net_capacitance": "load"}
CHECK_VARIABLES = {"related_pin_transition": "related", "constrained_pin_transition": "constrained"}
# place of each axis in the timed point: (transition, load) of a delay arc, (related, constrained) of a check
POINT_PLACE = {"transition": 0, "load": 1, "related": 0, "constrained": 1}
TIME_UNITS = {"1ns": 1.0, "100ps": 0.1, "10ps": 1e-2, "1ps": 1e-3}
CAPACITANCE_UNITS = {"pf": 1.0, "ff": 1e-3}


@dataclass
class Table:
    group: str
    sigma_type: str
    axes: tuple
    indices: tuple
    values: np.ndarray
    lookup: RegularGridInterpolator = field(init=False, repr=False)

    def __post_init__(self):
        for axis in self.indices:
            if len(axis) < 2:
                raise StaReadError(f"{self.group}: an axis with {len(axis)} value cannot be interpolated")
            # scipy takes a falling axis as well, but Liberty indices must rise
            if not np.all(np.diff(axis) > 0):
                raise StaReadError(f"{self.group}: index {axis.tolist()} does not rise")
        try:
            self.lookup = RegularGridInterpolator(self.indices, self.values, method="linear")
        except ValueError as error:
            raise StaReadError(f"{self.group}: {error}") from error

    def at(self, first, second):
        """Linear on each axis between the bracketing points; a point off the table raises.

        The point is (input transition, load) for a delay arc and (related, constrained pin transition) for a check.
        """
        point = [(first, second)[POINT_PLACE[axis]] for axis in self.axes]
        try:
            return float(self.lookup(point)[0])
        except ValueError as error:
            raise StaReadError(f"{self.group}: {point} lies outside the table") from error


def table_of(group, templates, time_scale, capacitance_scale, variables=DELAY_VARIABLES):
    template = templates.get(name_of(group))
    if template is None:
        raise StaReadError(f"{group.group_name}: template {name_of(group)!r} is not in the library")
    axes = []
    for n in (1, 2):
        variable = attribute(template, f"variable_{n}")
        if variable is None:
            continue
        if variable not in variables:
            raise StaReadError(f"{group.group_name}: variable {variable} of template {name_of(template)} "
                               f"is not one of {', '.join(variables)}")
        axes.append(variables[variable])
    if not axes:
        raise StaReadError(f"{group.group_name}: template {name_of(template)} has no variable")
    scales = {"transition": time_scale, "load": capacitance_scale, "related": time_scale,
              "constrained": time_scale}
    indices = []
    for n, axis in enumerate(axes, 1):
        raw = one(group, f"index_{n}") or one(template, f"index_{n}")
        if raw is None:
            raise StaReadError(f"{group.group_name}: no index_{n}")
        indices.append(np.array(numbers(raw, group)) * scales[axis])
    # skewness has no unit
    unit = 1.0 if group.group_name.startswith("ocv_skewness") else time_scale
    table = rows(one(group, "values"), group)
    shape = tuple(len(axis) for axis in indices)
    expected = [shape[0]] if len(shape) == 1 else [shape[1]] * shape[0]
    if [len(row) for row in table] != expected:
        raise StaReadError(f"{group.group_name}: rows of {[len(row) for row in table]} values do not fill "
                           f"a table of {' by '.join(map(str, shape))}")
    values = np.array(table, dtype=float).reshape(shape) * unit
    return Table(group.group_name, attribute(group, "sigma_type", ""), tuple(axes), tuple(indices), values)


def units(library):
    time_unit = attribute(library, "time_unit", "1ns")
    if time_unit not in TIME_UNITS:
        raise StaReadError(f"time unit {time_unit} not handled")
    capacitance_scale = 1.0
    raw = one(library, "capacitive_load_unit")
    if raw is not None:
        try:
            size, unit = float(raw[0]), text_of(raw[1]).lower()
        except (TypeError, ValueError, IndexError, KeyError):
            raise StaReadError(f"capacitive_load_unit {raw} not read") from None
        if unit not in CAPACITANCE_UNITS:
            raise StaReadError(f"capacitance unit {unit} not handled")
        capacitance_scale = size * CAPACITANCE_UNITS[unit]
    return TIME_UNITS[time_unit], capacitance_scale


def tables_of(library, arc):
    templates = {name_of(group): group for group in library.get_groups("lu_table_template")}
    time_scale, capacitance_scale = units(library)
    timing = timing_of(library, arc)
    variables = CHECK_VARIABLES if arc.check else DELAY_VARIABLES
    return {table_key(child): table_of(child, templates, time_scale, capacitance_scale, variables)
            for child in timing.groups if is_table(child)}


def default_point(tables):
    """The middle of the LVF slice, which is also a point of the nominal grid."""
    lvf = [table for (name, _), table in tables.items() if name.startswith("ocv_") and len(table.axes) == 2]
    plain = [table for table in tables.values() if len(table.axes) == 2]
    if not plain:
        raise StaReadError("no two-dimensional table to take a point from; give --transition and --load")
    source = (lvf or plain)[0]
    axis = dict(zip(source.axes, source.indices))
    if set(axis) != {"transition", "load"}:
        raise StaReadError(f"{source.group}: axes {source.axes} are not transition and load")
    return float(axis["transition"][len(axis["transition"]) // 2]), float(axis["load"][len(axis["load"]) // 2])


def default_check_point(tables):
    """Halfway along the first related and the last constrained interval of the check's grid.

    The point is off the grid, so that a table written as zero at a grid point still moves when doubled, and the two
    transitions differ, so that a swap of the axes shows.
    """
    lvf = [table for (name, _), table in tables.items() if name.startswith("ocv_") and len(table.axes) == 2]
    plain = [table for table in tables.values() if len(table.axes) == 2]
    if not plain:
        raise StaReadError("no two-dimensional constraint table to take a point from; give --check-point")
    source = (lvf or plain)[0]
    axis = dict(zip(source.axes, source.indices))
    if set(axis) != {"related", "constrained"}:
        raise StaReadError(f"{source.group}: axes {source.axes} are not the related and constrained transitions")
    related, constrained = axis["related"], axis["constrained"]
    return float((related[0] + related[1]) / 2), float((constrained[-2] + constrained[-1]) / 2)


def zero_tables(tables, point, limit):
    """Tables within the limit of zero at the point, where neither doubling nor removing them moves a figure."""
    return sorted(key for key, table in tables.items() if abs(table.at(*point)) <= limit)

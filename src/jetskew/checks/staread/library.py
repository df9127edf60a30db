"""The library read, cut to one cell and copied through liberty-parser."""

import copy
import re
from typing import NamedTuple

from liberty.types import EscapedString, Group

from ...views.liberty import LibraryTextError, parse_library

DELAY_TYPES = {"rising_edge", "falling_edge", "combinational", "combinational_rise", "combinational_fall",
               "clear", "preset"}
CHECK_TYPES = {"setup_rising": "setup", "hold_rising": "hold"}
MOMENT_KINDS = ("std_dev", "mean_shift", "skewness")
SCALE = 2.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StaReadError(Exception):
    pass


class ParseError(StaReadError):
    pass


# Reading

def read(text):
    try:
        return parse_library(text)
    except LibraryTextError as error:
        raise ParseError(str(error)) from None


def write(library):
    return str(library) + "\n"


def text_of(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def one(group, name):
    """The raw value of an attribute written at most once, or None."""
    values = group.get_attributes(name)
    if len(values) > 1:
        raise ParseError(f"{group.group_name} ({name_of(group)}) has {len(values)} {name} attributes")
    return values[0] if values else None


def attribute(group, name, default=None):
    value = one(group, name)
    return default if value is None else text_of(value)


def name_of(group):
    return text_of(group.args[0]) if group.args else ""


def table_key(group):
    return group.group_name, attribute(group, "sigma_type", "")


def is_table(group):
    return bool(group.get_attributes("values"))


# Arcs

class Arc(NamedTuple):
    """A delay arc to an output pin, or a setup or hold check, whose output field then names the constrained input."""
    cell: str
    related: str
    output: str
    timing_type: str
    when: str
    ordinal: int

    @property
    def check(self):
        return CHECK_TYPES.get(self.timing_type)

    @property
    def name(self):
        base = f"{self.related}_{self.output}".lower()
        if self.check:
            base += f"_{self.check}"
        return base if self.ordinal == 0 else f"{base}_{self.ordinal}"


def cell_groups(library):
    return {name_of(cell): cell for cell in library.get_groups("cell")}


def timing_groups(cell):
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            yield pin, timing


def timing_type_of(timing):
    return attribute(timing, "timing_type", "combinational")


def _timed_timings(cell):
    """Delay and check timing groups. One of any other type that holds a table cannot be decided, so it raises."""
    for pin, timing in timing_groups(cell):
        timing_type = timing_type_of(timing)
        if timing_type in DELAY_TYPES or timing_type in CHECK_TYPES:
            yield pin, timing, timing_type
        elif any(is_table(child) for child in timing.groups):
            raise StaReadError(f"{name_of(cell)} pin {name_of(pin)}: timing type {timing_type} is not timed here, "
                               "so its tables cannot be decided")


def _arc_key(related, pin, timing_type):
    return related, pin, CHECK_TYPES.get(timing_type)


def arcs(library, cells=None):
    found = []
    for name, cell in cell_groups(library).items():
        if cells and name not in cells:
            continue
        seen = {}
        for pin, timing, timing_type in _timed_timings(cell):
            for related in attribute(timing, "related_pin", "").split():
                key = _arc_key(related, name_of(pin), timing_type)
                ordinal = seen.get(key, -1) + 1
                seen[key] = ordinal
                found.append(Arc(name, related, name_of(pin), timing_type, attribute(timing, "when", ""), ordinal))
    if cells:
        missing = set(cells) - {arc.cell for arc in found}
        if missing:
            raise StaReadError(f"no delay arc or check in the library for {', '.join(sorted(missing))}")
    if not found:
        raise StaReadError("no delay arc or check in the library")
    return found


def timing_of(library, arc):
    cell = cell_groups(library).get(arc.cell)
    if cell is None:
        raise StaReadError(f"cell {arc.cell} is not in the library")
    wanted = _arc_key(arc.related, arc.output, arc.timing_type)
    matches = [timing for pin, timing, timing_type in _timed_timings(cell)
               if arc.related in attribute(timing, "related_pin", "").split()
               and _arc_key(arc.related, name_of(pin), timing_type) == wanted]
    if arc.ordinal >= len(matches):
        raise StaReadError(f"{arc.cell} {arc.name}: timing group not found")
    return matches[arc.ordinal]


def table_groups(timing):
    keys = [table_key(child) for child in timing.groups if is_table(child)]
    if len(set(keys)) != len(keys):
        raise StaReadError(f"a table group is written twice in one timing group: {sorted(keys)}")
    return keys


# Copies

def single_cell(library, cell):
    """A copy of the library with every other cell taken out, so that each run reads quickly."""
    groups = [group for group in library.groups if group.group_name != "cell" or name_of(group) == cell]
    if not any(group.group_name == "cell" for group in groups):
        raise StaReadError(f"cell {cell} is not in the library")
    return copy.deepcopy(Group(library.group_name, library.args, library.attributes, groups, library.defines))


def perturb(library, arc, key, how, factor=SCALE):
    changed = copy.deepcopy(library)
    timing = timing_of(changed, arc)
    matches = [child for child in timing.groups if is_table(child) and table_key(child) == key]
    if len(matches) != 1:
        raise StaReadError(f"{arc.cell} {arc.name}: {len(matches)} groups match {key}")
    group = matches[0]
    if how == "remove":
        timing.groups.remove(group)
    elif how == "scale":
        # each row stays its own quoted string, as OpenSTA reads a 2-D table
        group["values"] = [EscapedString(", ".join(f"{value * factor:.9g}" for value in row))
                           for row in rows(one(group, "values"), group)]
    else:
        raise StaReadError(f"unknown perturbation {how}")
    return changed


def sigma_only(library, cell):
    """A copy in which every timing group of the cell keeps its NLDM and ocv_sigma tables and no moment table."""
    changed = copy.deepcopy(library)
    found = cell_groups(changed).get(cell)
    if found is None:
        raise StaReadError(f"cell {cell} is not in the library")
    moments = tuple(f"ocv_{kind}_" for kind in MOMENT_KINDS)
    for _, timing in timing_groups(found):
        timing.groups = [child for child in timing.groups if not child.group_name.startswith(moments)]
    return changed


def _row(raw, group):
    values = []
    for item in text_of(raw).split(","):
        item = item.strip()
        if not re.fullmatch(NUMBER, item):
            raise ParseError(f"{group.group_name}: not a number in a table: {item!r}")
        values.append(float(item))
    return values


def numbers(raw, group):
    """Every number of a list attribute such as index_1, in order."""
    if not isinstance(raw, list):
        raw = [raw]
    return [value for item in raw for value in _row(item, group)]


def rows(raw, group):
    if not isinstance(raw, list):
        raw = [raw]
    return [_row(item, group) for item in raw]


# OpenSTA 3.1.0 looks constraint LVF up under this misspelling, found in the strings of its binary.
OPENSTA_CONSTRAINT = "_constraiint"


def constraint_lvf(timing):
    return [child for child in timing.groups
            if is_table(child) and child.group_name.startswith("ocv_") and child.group_name.endswith("_constraint")]


def opensta_spelling(library, arc):
    """A copy in which the check's ocv_*_constraint groups carry the names that OpenSTA 3.1.0 looks up."""
    changed = copy.deepcopy(library)
    groups = constraint_lvf(timing_of(changed, arc))
    if not groups:
        raise StaReadError(f"{arc.cell} {arc.name}: no constraint LVF group to respell")
    for group in groups:
        group.group_name = group.group_name.removesuffix("_constraint") + OPENSTA_CONSTRAINT
    return changed

"""Which written Liberty groups OpenSTA reads, found by timing each arc alone with every group perturbed in turn."""

import argparse
import csv
import itertools
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tcl" / "sta_read.tcl"
MODES = ("scalar", "normal", "skew_normal")
SIDES = ("late", "early")
EDGES = ("rise", "fall")
DELAY_TYPES = {"rising_edge", "falling_edge", "combinational", "combinational_rise", "combinational_fall",
               "clear", "preset"}
TOP = "sta_read"
INSTANCE = "timed"
SCALE = 2.0
# Printed with 9 digits in ns. A group that OpenSTA does not read leaves the output identical,
# so anything above the last digits counts as a move.
MOVE_TOLERANCE_NS = 2e-9
# OpenSTA keeps table values in single precision; 1 fs stays far below any group's effect here.
MATCH_TOLERANCE_NS = 1e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PATH_LINE = re.compile(rf"^\s*((?:{NUMBER}\s+)+)([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$")
ARRIVAL_TIME_LINE = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
ARRIVAL_LINE = re.compile(r"^(?:\((\S+) ([\^v])\) )?r (\S+):(\S+) f (\S+):(\S+)$")
CLOCK = "launch"
ARRIVAL_VALUE = re.compile(rf"^({NUMBER})(?:\[({NUMBER}(?:,{NUMBER})*)\])?$")


class StaReadError(Exception):
    pass


class ParseError(StaReadError):
    pass


# Liberty text

@dataclass
class Group:
    name: str
    args: list
    start: int
    end: int
    attributes: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    children: list = field(default_factory=list)

    def groups(self, name):
        return [child for child in self.children if child.name == name]


class _Scanner:
    def __init__(self, text):
        self.text = text
        self.position = 0

    def skip(self):
        text = self.text
        while self.position < len(text):
            character = text[self.position]
            if character in " \t\r\n":
                self.position += 1
            elif character == "\\" and text[self.position + 1:self.position + 2] in ("\n", "\r"):
                self.position += 2
            elif text.startswith("/*", self.position):
                end = text.find("*/", self.position + 2)
                if end < 0:
                    raise ParseError("unterminated comment in Liberty text")
                self.position = end + 2
            elif text.startswith("//", self.position):
                end = text.find("\n", self.position)
                self.position = len(text) if end < 0 else end + 1
            else:
                return

    def until(self, stops):
        """Raw text up to the first unquoted character of stops; the stop is consumed."""
        text = self.text
        start = self.position
        quoted = False
        while self.position < len(text):
            character = text[self.position]
            if character == '"':
                quoted = not quoted
            elif character == "\\" and quoted:
                self.position += 1
            elif not quoted and character in stops:
                value = text[start:self.position]
                self.position += 1
                return value, character
            self.position += 1
        raise ParseError(f"Liberty text ends inside a statement that began at offset {start}")

    def name(self):
        match = re.compile(r"[A-Za-z_][\w.\[\]]*").match(self.text, self.position)
        if not match:
            near = self.text[self.position:self.position + 40]
            raise ParseError(f"expected a name at offset {self.position}: {near!r}")
        self.position = match.end()
        return match.group(0)

    def body(self, group):
        while True:
            self.skip()
            if self.position >= len(self.text):
                if group.name == "":
                    return
                raise ParseError(f"group {group.name} ({', '.join(group.args)}) is not closed")
            if self.text[self.position] == "}":
                if group.name == "":
                    raise ParseError(f"unbalanced closing brace at offset {self.position}")
                self.position += 1
                group.end = self.position
                return
            start = self.position
            name = self.name()
            self.skip()
            character = self.text[self.position:self.position + 1]
            if character == ":":
                self.position += 1
                value, _ = self.until(";\n}")
                if self.text[self.position - 1] == "}":
                    self.position -= 1
                group.attributes[name] = value.strip().strip('"')
            elif character == "(":
                self.position += 1
                raw, _ = self.until(")")
                self.skip()
                after = self.text[self.position:self.position + 1]
                if after == "{":
                    self.position += 1
                    child = Group(name, _arguments(raw), start, start)
                    group.children.append(child)
                    self.body(child)
                else:
                    if after == ";":
                        self.position += 1
                    if name not in group.attributes:
                        group.attributes[name] = raw
                        group.spans[name] = (start, self.position)
            else:
                raise ParseError(f"unexpected text after {name} at offset {self.position}")


def _arguments(raw):
    raw = re.sub(r"\\\r?\n", " ", raw)
    return [part.strip().strip('"') for part in re.split(r",(?=(?:[^\"]*\"[^\"]*\")*[^\"]*$)", raw) if part.strip()]


def parse_liberty(text):
    root = Group("", [], 0, len(text))
    _Scanner(text).body(root)
    libraries = root.groups("library")
    if len(libraries) != 1:
        raise ParseError(f"expected one library group, found {len(libraries)}")
    return libraries[0]


def numbers(raw):
    values = []
    for part in re.findall(r'"([^"]*)"', raw) or [raw]:
        for item in part.split(","):
            item = item.strip()
            if not item:
                continue
            if not re.fullmatch(NUMBER, item):
                raise ParseError(f"not a number in a table: {item!r}")
            values.append(float(item))
    return values


# Tables

@dataclass
class Table:
    group: str
    sigma_type: str
    axes: dict
    index_1: list
    index_2: list
    values: list

    def at(self, transition, load):
        """Bilinear (or linear) interpolation at a point inside the table; ns and pF."""
        coordinates = [transition if self.axes[1] == "transition" else load]
        if self.index_2:
            coordinates.append(transition if self.axes[2] == "transition" else load)
        first = _bracket(self.index_1, coordinates[0], self.group)
        if not self.index_2:
            (i, weight), row = first, self.values[0]
            return row[i] * (1 - weight) + row[i + 1] * weight
        (i, u), (j, v) = first, _bracket(self.index_2, coordinates[1], self.group)
        rows = self.values
        return ((1 - u) * (1 - v) * rows[i][j] + (1 - u) * v * rows[i][j + 1]
                + u * (1 - v) * rows[i + 1][j] + u * v * rows[i + 1][j + 1])


def _bracket(axis, value, group):
    if len(axis) < 2:
        raise StaReadError(f"{group}: an axis with {len(axis)} value cannot be interpolated")
    if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
        raise StaReadError(f"{group}: {value:g} lies outside the axis {axis[0]:g} to {axis[-1]:g}")
    i = min(max(k for k in range(len(axis) - 1) if axis[k] <= value + 1e-12), len(axis) - 2)
    return i, (value - axis[i]) / (axis[i + 1] - axis[i])


VARIABLES = {"input_net_transition": "transition", "total_output_net_capacitance": "load"}


def table_of(group, templates, time_scale, capacitance_scale):
    template = templates.get(group.args[0] if group.args else "")
    if template is None:
        raise StaReadError(f"{group.name}: template {group.args} is not in the library")
    axes = {}
    for n in (1, 2):
        variable = template.attributes.get(f"variable_{n}")
        if variable is not None:
            if variable not in VARIABLES:
                raise StaReadError(f"{group.name}: variable {variable} of template {group.args[0]} is not a delay axis")
            axes[n] = VARIABLES[variable]
    scales = {"transition": time_scale, "load": capacitance_scale}
    index = {}
    for n in axes:
        raw = group.attributes.get(f"index_{n}", template.attributes.get(f"index_{n}"))
        if raw is None:
            raise StaReadError(f"{group.name}: no index_{n}")
        index[n] = [value * scales[axes[n]] for value in numbers(raw)]
    if "values" not in group.attributes:
        raise StaReadError(f"{group.name}: no values")
    # skewness has no unit
    unit = 1.0 if group.name.startswith("ocv_skewness") else time_scale
    flat = [value * unit for value in numbers(group.attributes["values"])]
    width = len(index[2]) if 2 in index else len(index[1])
    rows = [flat[k:k + width] for k in range(0, len(flat), width)]
    expected = len(index[1]) if 2 in index else 1
    if len(rows) != expected or any(len(row) != width for row in rows):
        raise StaReadError(f"{group.name}: {len(flat)} values do not fill the table")
    return Table(group.name, group.attributes.get("sigma_type", ""), axes, index[1], index.get(2, []), rows)


def _units(library):
    time_unit = library.attributes.get("time_unit", "1ns")
    time_scale = {"1ns": 1.0, "1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1}.get(time_unit)
    capacitance_scale = 1.0
    if "capacitive_load_unit" in library.spans:
        parts = _arguments(library.attributes["capacitive_load_unit"])
        capacitance_scale = float(parts[0]) * {"pf": 1.0, "ff": 1e-3}.get(parts[1].lower(), float("nan"))
    if time_scale is None or capacitance_scale != capacitance_scale:
        raise StaReadError(f"library units not handled: time {time_unit}, capacitance "
                           f"{library.attributes.get('capacitive_load_unit')}")
    return time_scale, capacitance_scale


# Arcs

class Arc(NamedTuple):
    cell: str
    related: str
    output: str
    timing_type: str
    when: str
    ordinal: int

    @property
    def name(self):
        base = f"{self.related}_{self.output}".lower()
        return base if self.ordinal == 0 else f"{base}_{self.ordinal}"


class WrittenGroup(NamedTuple):
    cell: str
    arc: str
    group: str
    sigma_type: str


def cell_groups(library):
    return {cell.args[0]: cell for cell in library.groups("cell")}


def timing_groups(cell):
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            yield pin, timing


def arcs(library, cells=None):
    found = []
    for name, cell in cell_groups(library).items():
        if cells and name not in cells:
            continue
        seen = {}
        for pin, timing in timing_groups(cell):
            timing_type = timing.attributes.get("timing_type", "combinational")
            if timing_type not in DELAY_TYPES:
                continue
            for related in timing.attributes.get("related_pin", "").split():
                key = (related, pin.args[0])
                ordinal = seen.get(key, -1) + 1
                seen[key] = ordinal
                found.append(Arc(name, related, pin.args[0], timing_type, timing.attributes.get("when", ""), ordinal))
    if cells:
        missing = set(cells) - {arc.cell for arc in found}
        if missing:
            raise StaReadError(f"no delay arc in the library for {', '.join(sorted(missing))}")
    if not found:
        raise StaReadError("no delay arc in the library")
    return found


def timing_of(library, arc):
    cell = cell_groups(library).get(arc.cell)
    if cell is None:
        raise StaReadError(f"cell {arc.cell} is not in the library")
    matches = [timing for pin, timing in timing_groups(cell)
               if pin.args[0] == arc.output and arc.related in timing.attributes.get("related_pin", "").split()
               and timing.attributes.get("timing_type", "combinational") in DELAY_TYPES]
    if arc.ordinal >= len(matches):
        raise StaReadError(f"{arc.cell} {arc.name}: timing group not found")
    return matches[arc.ordinal]


def table_groups(timing):
    keys = [(child.name, child.attributes.get("sigma_type", "")) for child in timing.children
            if "values" in child.attributes]
    if len(set(keys)) != len(keys):
        raise StaReadError(f"a table group is written twice in one timing group: {sorted(keys)}")
    return keys


def tables_of(library, arc):
    templates = {group.args[0]: group for group in library.groups("lu_table_template")}
    time_scale, capacitance_scale = _units(library)
    timing = timing_of(library, arc)
    return {(child.name, child.attributes.get("sigma_type", "")):
            table_of(child, templates, time_scale, capacitance_scale)
            for child in timing.children if "values" in child.attributes}


# Side pins

def evaluate(expression, levels):
    tokens = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()]", expression)
    if "".join(tokens) != re.sub(r"\s+", "", expression):
        raise StaReadError(f"cannot read the expression {expression!r}")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def alternative():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value = exclusive() or value
        return value

    def exclusive():
        value = product()
        while peek() == "^":
            take()
            value = product() != value
        return value

    def product():
        value = unary()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            value = unary() and value
        return value

    def unary():
        if peek() == "!":
            take()
            return not unary()
        token = take() if peek() is not None else None
        if token == "(":
            value = alternative()
            if peek() != ")":
                raise StaReadError(f"unbalanced parenthesis in {expression!r}")
            take()
        elif token in ("0", "1"):
            value = token == "1"
        elif token is not None and re.match(r"[A-Za-z_]", token):
            if token not in levels:
                raise StaReadError(f"{expression!r} names {token}, which is not an input pin")
            value = bool(levels[token])
        else:
            raise StaReadError(f"cannot read the expression {expression!r}")
        while peek() == "'":
            take()
            value = not value
        return value

    result = alternative()
    if position != len(tokens):
        raise StaReadError(f"cannot read the expression {expression!r}")
    return result


def input_pins(cell):
    return [pin.args[0] for pin in cell.groups("pin") if pin.attributes.get("direction") == "input"]


def _names(expression):
    return set(re.findall(r"[A-Za-z_][\w\[\]]*", expression))


def side_levels(library, arc):
    """Levels that keep the arc live: its when condition true, clear and preset inactive, a clock gate enabled."""
    cell = cell_groups(library)[arc.cell]
    inputs = input_pins(cell)
    wanted = []
    if arc.when:
        wanted.append((arc.when, True))
    for storage in cell.children:
        if storage.name in ("ff", "latch", "ff_bank", "latch_bank"):
            for key in ("clear", "preset"):
                if key in storage.attributes:
                    wanted.append((storage.attributes[key], False))
    fixed = {pin.args[0]: 1 for pin in cell.groups("pin")
             if pin.attributes.get("clock_gate_enable_pin", "").lower() == "true"}
    # a condition on the related pin itself belongs to another arc, such as the clear arc of its own pin
    wanted = [(expression, value) for expression, value in wanted if arc.related not in _names(expression)]
    free = sorted(set().union(*(_names(expression) for expression, _ in wanted)) - set(fixed)) if wanted else []
    unknown = [name for name in free if name not in inputs]
    if unknown:
        raise StaReadError(f"{arc.cell} {arc.name}: conditions name {', '.join(unknown)}, which are not input pins")
    for choice in itertools.product((1, 0), repeat=len(free)):
        levels = dict(fixed, **dict(zip(free, choice)))
        if all(evaluate(expression, levels) == value for expression, value in wanted):
            return levels
    raise StaReadError(f"{arc.cell} {arc.name}: no side pin levels satisfy {wanted}")


def netlist(library, arc, levels):
    cell = cell_groups(library)[arc.cell]
    inputs = input_pins(cell)
    ports = [pin for pin in inputs if pin not in levels]
    connections = []
    for pin in cell.groups("pin"):
        name = pin.args[0]
        if name in levels:
            connections.append(f".{name}(1'b{levels[name]})")
        elif name in inputs or name == arc.output:
            connections.append(f".{name}({name})")
    lines = [f"module {TOP} ({', '.join(ports + [arc.output])});"]
    lines += [f"  input {port};" for port in ports]
    lines += [f"  output {arc.output};", f"  {arc.cell} {INSTANCE} ({', '.join(connections)});", "endmodule", ""]
    return "\n".join(lines)


def launch_of(library, arc):
    cell = cell_groups(library)[arc.cell]
    if any(latch.attributes.get("data_in") == arc.related for latch in cell.groups("latch")):
        raise StaReadError(f"{arc.cell} {arc.name}: OpenSTA times a latch data to output arc only by borrowing "
                           "against a clocked enable, which this design does not set up")
    pin = [p for p in cell.groups("pin") if p.args[0] == arc.related]
    if not pin:
        raise StaReadError(f"{arc.cell}: related pin {arc.related} is not a pin")
    clocked = arc.timing_type in ("rising_edge", "falling_edge") or pin[0].attributes.get("clock", "").lower() == "true"
    return "clock" if clocked else "input"


# Perturbed libraries

def single_cell(text, cell):
    """The library text with every other cell taken out, so that each variant reads quickly."""
    library = parse_liberty(text)
    others = sorted((group.start, group.end) for group in library.groups("cell") if group.args[0] != cell)
    for start, end in reversed(others):
        text = text[:start] + text[end:]
    return text


def perturb(text, arc, key, how, factor=SCALE):
    library = parse_liberty(text)
    timing = timing_of(library, arc)
    matches = [child for child in timing.children
               if (child.name, child.attributes.get("sigma_type", "")) == key and "values" in child.attributes]
    if len(matches) != 1:
        raise StaReadError(f"{arc.cell} {arc.name}: {len(matches)} groups match {key}")
    group = matches[0]
    if how == "remove":
        start, end = group.start, group.end
        while end < len(text) and text[end] in " \t":
            end += 1
        if text[end:end + 1] == "\n":
            end += 1
        while start > 0 and text[start - 1] in " \t":
            start -= 1
        return text[:start] + text[end:]
    if how != "scale":
        raise StaReadError(f"unknown perturbation {how}")
    # numbers are replaced in place, so that every row stays its own quoted string
    start, end = group.spans["values"]
    scaled = re.sub(r'"[^"]*"', lambda row: re.sub(NUMBER, lambda number: f"{float(number.group(0)) * factor:.9g}",
                                                     row.group(0)), text[start:end])
    return text[:start] + scaled + text[end:]


# OpenSTA

@dataclass
class PathFigures:
    arrival: float
    delay: float
    slew: float


@dataclass
class Reading:
    mode: str
    quantile: float
    paths: dict
    arrivals: dict
    warnings: list

    def figures(self):
        flat = {}
        for (side, edge), path in self.paths.items():
            for name in ("arrival", "delay", "slew"):
                flat[f"{side} {edge} {name}"] = getattr(path, name)
        for key, values in self.arrivals.items():
            for n, value in enumerate(values):
                flat[f"moments {key} {n}"] = value
        return flat


def parse_report(text, related, output, edges=EDGES):
    """Figures of one sta_read.tcl run; anything missing or unreadable raises ParseError."""
    sections = {}
    current = None
    header = None
    for line in text.splitlines():
        if line.startswith("sta_read "):
            words = line.split()
            if words[1] == "mode":
                if header is not None or len(words) != 5:
                    raise ParseError(f"unexpected mode line: {line!r}")
                header = (words[2], float(words[4]))
                continue
            current = tuple(words[1:])
            if current in sections:
                raise ParseError(f"section {' '.join(current)} appears twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    if header is None:
        raise ParseError("no mode line in the OpenSTA output")
    if ("end",) not in sections:
        raise ParseError("the OpenSTA output stops before its end")
    paths = {}
    for side in SIDES:
        for edge in edges:
            lines = sections.get(("path", side, edge))
            if lines is None:
                raise ParseError(f"no {side} {edge} path section")
            paths[(side, edge)] = _path_figures(lines, related, output, side, edge)
    if ("arrival",) not in sections:
        raise ParseError("no arrival section")
    arrivals = _arrival_moments(sections[("arrival",)], edges)
    warnings = [line.strip() for line in text.splitlines() if line.lstrip().startswith("Warning")]
    return Reading(header[0], header[1], paths, arrivals, warnings)


def _path_figures(lines, related, output, side, edge):
    where = f"{side} {edge} path"
    types = [line.split(":", 1)[1].strip() for line in lines if line.startswith("Path Type:")]
    if types != [{"late": "max", "early": "min"}[side]]:
        raise ParseError(f"{where}: path type {types}")
    symbol = "^" if edge == "rise" else "v"
    driver = port = arrival = None
    launched = False
    for line in lines:
        match = PATH_LINE.match(line)
        if match:
            values = [float(v) for v in match.group(1).split()]
            if match.group(3) in (f"{INSTANCE}/{related}", related) and driver is None:
                launched = True
            if match.group(3) == f"{INSTANCE}/{output}":
                if match.group(2) != symbol or len(values) != 4 or driver is not None:
                    raise ParseError(f"{where}: unexpected driver line {line!r}")
                driver = values
            elif match.group(3) == output and match.group(4) == "out":
                if match.group(2) != symbol or len(values) != 3 or port is not None:
                    raise ParseError(f"{where}: unexpected output line {line!r}")
                port = values
            continue
        match = ARRIVAL_TIME_LINE.match(line)
        if match:
            if arrival is not None:
                raise ParseError(f"{where}: two arrival lines")
            arrival = float(match.group(1))
        elif "data arrival time" in line or f"{INSTANCE}/{output} " in line:
            raise ParseError(f"{where}: cannot read {line!r}")
    if driver is None or port is None or arrival is None:
        raise ParseError(f"{where}: driver line, output line or arrival line missing")
    if not launched:
        raise ParseError(f"{where}: the path does not start at {related}")
    if abs(port[2] - arrival) > MOVE_TOLERANCE_NS:
        raise ParseError(f"{where}: arrival {arrival} differs from the output time {port[2]}")
    _, slew, delay, _ = driver
    return PathFigures(arrival, delay, slew)


def _arrival_moments(lines, edges):
    moments = {}
    for line in lines:
        if not line.strip():
            continue
        match = ARRIVAL_LINE.match(line.strip())
        if not match:
            raise ParseError(f"cannot read arrival line {line!r}")
        # arrivals of other launches, such as an unclocked clock pin on a clear arc, are not this arc's
        if match.group(1) != CLOCK:
            continue
        clock_edge = "rise" if match.group(2) == "^" else "fall"
        for edge, side, raw in (("rise", "early", match.group(3)), ("rise", "late", match.group(4)),
                                ("fall", "early", match.group(5)), ("fall", "late", match.group(6))):
            if raw == "---":
                continue
            value = ARRIVAL_VALUE.match(raw)
            if not value:
                raise ParseError(f"cannot read arrival value {raw!r}")
            extra = [float(v) for v in value.group(2).split(",")] if value.group(2) else []
            moments[f"{clock_edge} clock {side} {edge}"] = [float(value.group(1))] + extra
    for edge in edges:
        for side in SIDES:
            if not any(key.endswith(f"{side} {edge}") for key in moments):
                raise ParseError(f"no {side} {edge} arrival in report_arrival")
    return moments


def sta_version():
    try:
        result = subprocess.run(["sta", "-version"], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise StaReadError("sta is not on PATH") from error
    if result.returncode != 0 or not result.stdout.strip():
        raise StaReadError(f"sta -version failed: {result.stderr.strip()}")
    return result.stdout.strip()


def run_sta(settings, log):
    env = dict(os.environ, **{f"STA_READ_{key}": str(value) for key, value in settings.items()})
    command = ["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    try:
        result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=120)
    except FileNotFoundError as error:
        raise StaReadError("sta is not on PATH") from error
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    variables = " ".join(f"STA_READ_{key}='{value}'" for key, value in settings.items())
    log.write_text(f"# {variables} {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise StaReadError(f"sta exited with {result.returncode}, see {log}: {result.stderr.strip()[-300:]}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if errors:
        raise StaReadError(f"sta reported errors, see {log}: {errors[0]}")
    return result.stdout


def moved(base, other, tolerance=MOVE_TOLERANCE_NS):
    """Names of the figures that differ between two readings."""
    first, second = base.figures(), other.figures()
    if first.keys() != second.keys():
        return sorted(first.keys() ^ second.keys())
    return [name for name in first if abs(first[name] - second[name]) > tolerance]


# Formulas

FORMULAS = {
    "nominal": "nominal",
    "nominal_std_dev": "nominal ± q std dev",
    "nominal_sigma": "nominal ± q sigma of the side",
    "shift": "nominal + mean shift",
    "shift_std_dev": "nominal + mean shift ± q std dev",
    "shift_sigma": "nominal + mean shift ± q sigma of the side",
    "skew_symmetric": "nominal + mean shift ± std dev (q + (q² - 1) G1 / 6)",
    "skew_cornish_fisher": "nominal + mean shift + std dev (±q + (q² - 1) G1 / 6)",
}


def predictions(tables, quantity, edge, side, quantile, transition, load):
    """What each formula gives from the written groups at the point; a formula without its std dev or sigma is left out."""
    base = f"cell_{edge}" if quantity == "delay" else f"{edge}_transition"
    value = {}
    for kind in ("std_dev", "mean_shift", "skewness"):
        table = tables.get((f"ocv_{kind}_{base}", ""))
        if table is not None:
            value[kind] = table.at(transition, load)
    sigma = tables.get((f"ocv_sigma_{base}", side)) or tables.get((f"ocv_sigma_{base}", ""))
    if sigma is not None:
        value["sigma"] = sigma.at(transition, load)
    nominal_table = tables.get((base, ""))
    if nominal_table is None:
        return {}
    nominal = nominal_table.at(transition, load)
    sign = 1 if side == "late" else -1
    q = quantile
    result = {"nominal": nominal}
    if "std_dev" in value:
        result["nominal_std_dev"] = nominal + sign * q * value["std_dev"]
    if "sigma" in value:
        result["nominal_sigma"] = nominal + sign * q * value["sigma"]
    shifted = nominal + value.get("mean_shift", 0.0)
    if "mean_shift" in value:
        result["shift"] = shifted
        if "std_dev" in value:
            result["shift_std_dev"] = shifted + sign * q * value["std_dev"]
        if "sigma" in value:
            result["shift_sigma"] = shifted + sign * q * value["sigma"]
    # an absent shift or skewness counts as zero here, so that a removed group still leaves a prediction
    if "std_dev" in value and ("mean_shift" in value or "skewness" in value):
        bend = (q * q - 1) * value.get("skewness", 0.0) / 6
        result["skew_symmetric"] = shifted + sign * value["std_dev"] * (q + bend)
        result["skew_cornish_fisher"] = shifted + value["std_dev"] * (sign * q + bend)
    return result


def matching(reported, predicted, tolerance=MATCH_TOLERANCE_NS):
    return [name for name, value in predicted.items() if abs(value - reported) <= tolerance]


# One arc

@dataclass
class ArcRead:
    arc: Arc
    transition: float
    load: float
    levels: dict
    launch: str
    baseline: dict
    rows: list
    formulas: list

    def used(self):
        """(group, sigma_type) -> set of modes in which perturbing the group moved a figure."""
        use = {}
        for row in self.rows:
            key = (row["group"], row["sigma_type"])
            use.setdefault(key, set())
            if row["moved"]:
                use[key].add(row["mode"])
        return use


def default_point(tables):
    """The middle of the LVF slice, which is also a point of the nominal grid."""
    lvf = [table for (name, _), table in tables.items() if name.startswith("ocv_") and table.index_2]
    plain = [table for table in tables.values() if table.index_2]
    if not plain:
        raise StaReadError("no two-dimensional table to take a point from; give --transition and --load")
    source = (lvf or plain)[0]
    axis = {source.axes[1]: source.index_1, source.axes[2]: source.index_2}
    return axis["transition"][len(axis["transition"]) // 2], axis["load"][len(axis["load"]) // 2]


def read_arc(text, arc, folder, point=None, quantile=3.0, modes=MODES):
    text = single_cell(text, arc.cell)
    library = parse_liberty(text)
    tables = tables_of(library, arc)
    transition, load = point or default_point(tables)
    for table in tables.values():
        table.at(transition, load)
    edges = [edge for edge in EDGES if (f"cell_{edge}", "") in tables]
    if not edges:
        raise StaReadError(f"{arc.cell} {arc.name}: no cell_rise or cell_fall table")
    levels = side_levels(library, arc)
    launch = launch_of(library, arc)
    folder = Path(folder)
    (folder / "libraries").mkdir(parents=True, exist_ok=True)
    (folder / "design.v").write_text(netlist(library, arc, levels))
    settings = {"NETLIST": folder / "design.v", "TOP": TOP, "INSTANCE": INSTANCE, "RELATED": arc.related,
                "OUTPUT": arc.output, "LAUNCH": launch, "TRANSITION": repr(transition), "LOAD": repr(load),
                "EDGES": " ".join(edges), "QUANTILE": repr(quantile)}

    def time(variant, variant_text):
        path = folder / "libraries" / f"{variant}.lib"
        path.write_text(variant_text)
        readings = {}
        for mode in modes:
            output = run_sta(dict(settings, LIBERTY=path, MODE=mode), folder / "logs" / f"{variant}.{mode}.log")
            reading = parse_report(output, arc.related, arc.output, edges)
            if reading.mode != mode or abs(reading.quantile - quantile) > 1e-12:
                raise StaReadError(f"{variant}: OpenSTA ran mode {reading.mode} quantile {reading.quantile}, "
                                   f"not {mode} {quantile}")
            readings[mode] = reading
        return readings

    baseline = time("written", text)
    formulas = []
    for mode, reading in baseline.items():
        for (side, edge), path in reading.paths.items():
            for quantity, reported in (("delay", path.delay), ("slew", path.slew)):
                predicted = predictions(tables, quantity, edge, side, quantile, transition, load)
                formulas.append({"cell": arc.cell, "arc": arc.name, "mode": mode, "side": side, "edge": edge,
                                 "quantity": quantity, "reported_ns": reported,
                                 "matches": " ".join(matching(reported, predicted)),
                                 **{f"{name}_ns": predicted.get(name, "") for name in FORMULAS}})
    rows = []
    for key in table_groups(timing_of(library, arc)):
        hows = ("scale", "remove") if key[0].startswith("ocv_") else ("scale",)
        for how in hows:
            variant_text = perturb(text, arc, key, how)
            variant = f"{key[0]}{'_' + key[1] if key[1] else ''}.{how}"
            variant_tables = tables_of(parse_liberty(variant_text), arc)
            for mode, reading in time(variant, variant_text).items():
                names = moved(baseline[mode], reading)
                row = {"cell": arc.cell, "arc": arc.name, "group": key[0], "sigma_type": key[1], "mode": mode,
                       "perturbation": "x2" if how == "scale" else "removed", "moved": bool(names),
                       "moved_figures": "; ".join(names)}
                for side in SIDES:
                    for edge in edges:
                        path = reading.paths[(side, edge)]
                        row[f"{side}_{edge}_delay_ns"] = path.delay
                        row[f"{side}_{edge}_slew_ns"] = path.slew
                        for quantity in ("delay", "slew"):
                            predicted = predictions(variant_tables, quantity, edge, side, quantile, transition, load)
                            row[f"{side}_{edge}_{quantity}_matches"] = " ".join(
                                matching(getattr(path, quantity), predicted))
                rows.append(row)
    result = ArcRead(arc, transition, load, levels, launch, baseline, rows, formulas)
    _check_nominal_is_seen(result, edges)
    return result


def _check_nominal_is_seen(result, edges):
    """Doubling cell_rise must double the scalar delay; otherwise the design does not time the written table."""
    for edge in edges:
        rows = [row for row in result.rows if row["group"] == f"cell_{edge}" and row["mode"] == "scalar"]
        base = result.baseline.get("scalar")
        if not rows or base is None:
            continue
        for side in SIDES:
            expected = SCALE * base.paths[(side, edge)].delay
            if abs(rows[0][f"{side}_{edge}_delay_ns"] - expected) > MATCH_TOLERANCE_NS:
                raise StaReadError(f"{result.arc.cell} {result.arc.name}: doubling cell_{edge} gave a {side} delay of "
                                   f"{rows[0][f'{side}_{edge}_delay_ns']} ns, not {expected} ns")


def unused_groups(reads):
    """Written groups that OpenSTA used in no mode, by cell and arc."""
    unused = set()
    for read in reads:
        for (group, sigma_type), modes in read.used().items():
            if not modes:
                unused.add(WrittenGroup(read.arc.cell, read.arc.name, group, sigma_type))
    return unused


def pending_problems(unused, pending):
    """Each group used in no mode must stand in signoff/pending as scope:json:<group>, and only those."""
    wanted = {f"scope:json:{g.group}" for g in unused}
    listed = {key for key in pending if key.startswith("scope:json:")}
    problems = [f"{key} is used by OpenSTA in no mode and not in signoff/pending" for key in sorted(wanted - listed)]
    problems += [f"{key} stands in signoff/pending but OpenSTA uses that group" for key in sorted(listed - wanted)]
    return problems


def pending_keys(path):
    if not Path(path).exists():
        raise StaReadError(f"{path} is missing")
    return {line.split()[0] for line in Path(path).read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")}


# Outputs

def write_csv(path, rows, fields=None):
    if not rows and not fields:
        raise StaReadError(f"nothing to write to {path}")
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields or list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def _quantity_edge(group):
    match = re.search(r"(?:cell_(rise|fall)|(rise|fall)_transition)$", group)
    if not match:
        return None, None
    return ("delay", match.group(1)) if match.group(1) else ("slew", match.group(2))


def _ps(value):
    return f"{value * 1e3:.3f}"


def report(reads, unused, command, version, quantile, folder):
    lines = [
        "# OpenSTA read of the written Liberty groups",
        "",
        f"Made by `{command}` with OpenSTA {version}, quantile {quantile:g}. The tables behind it are in `{folder}`.",
        "",
        "Each arc was timed alone: one instance of the cell, the related pin driven from a port with a clock "
        "(or an input delay), the output on a port with a load, at one point of the LVF slice. "
        "Every mode ran in its own `sta` process. Each table group was then doubled, and each LVF group removed, "
        "in a copy of the library, and the arc was timed again. A group counts as used in a mode when either "
        "change moved a delay, slew or arrival moment that OpenSTA reports for the output "
        f"(by more than {MOVE_TOLERANCE_NS * 1e6:g} fs).",
        "",
    ]
    for read in reads:
        arc = read.arc
        side = ", ".join(f"{pin} = {level}" for pin, level in sorted(read.levels.items())) or "none"
        lines += [f"## {arc.cell} {arc.related} to {arc.output} ({arc.timing_type})", "",
                  f"Point: input transition {read.transition:g} ns, load {read.load:g} pF. "
                  f"Side pins held: {side}. Related pin launched by "
                  f"{'a clock' if read.launch == 'clock' else 'an input delay'}.",
                  "", "| group | sigma type | " + " | ".join(read.baseline) + " |",
                  "|---|---|" + "---|" * len(read.baseline)]
        for (group, sigma_type), modes in read.used().items():
            marks = " | ".join("yes" if mode in modes else "no" for mode in read.baseline)
            lines.append(f"| {group} | {sigma_type} | {marks} |")
        lines += ["", "Delays and output slews that OpenSTA reported with the library as written, in ps, "
                  "and the formulas (legend below) that give them within 1 fs:", "",
                  "| mode | quantity | side | edge | reported | formulas that give it |", "|---|---|---|---|---|---|"]
        for row in sorted(read.formulas, key=lambda r: (MODES.index(r["mode"]), r["quantity"])):
            lines.append(f"| {row['mode']} | {row['quantity']} | {row['side']} | {row['edge']} "
                         f"| {_ps(row['reported_ns'])} | {row['matches'] or 'none'} |")
        lines += ["", "| mode | formulas that give every delay and slew above that has LVF groups |", "|---|---|"]
        for mode in read.baseline:
            common = None
            for row in read.formulas:
                if row["mode"] == mode and any(row[f"{name}_ns"] != "" for name in FORMULAS if name != "nominal"):
                    names = set(row["matches"].split())
                    common = names if common is None else common & names
            lines.append(f"| {mode} | {' '.join(name for name in FORMULAS if name in (common or ())) or 'none'} |")
        removed = [row for row in read.rows if row["perturbation"] == "removed" and row["moved"]]
        if removed:
            lines += ["", "Removing one group moved these results. The formulas are those that give the group's own "
                      "delay or slew from the remaining groups:", "",
                      "| removed group | sigma type | mode | late | early |", "|---|---|---|---|---|"]
            for row in removed:
                quantity, edge = _quantity_edge(row["group"])
                if quantity is None or f"late_{edge}_{quantity}_matches" not in row:
                    continue
                late = row[f"late_{edge}_{quantity}_matches"] or "none"
                early = row[f"early_{edge}_{quantity}_matches"] or "none"
                lines.append(f"| {row['group']} | {row['sigma_type']} | {row['mode']} | {late} | {early} |")
        warnings = sorted({warning for reading in read.baseline.values() for warning in reading.warnings})
        lines += ["", f"OpenSTA warnings on the library as written: {'; '.join(warnings) or 'none'}.", ""]
    lines += ["## Formulas", "", "q is the quantile, the sign is + for late and - for early.", "",
              "| name | formula |", "|---|---|"]
    lines += [f"| {name} | {text} |" for name, text in FORMULAS.items()]
    lines += ["", "## Groups used in no mode", ""]
    if unused:
        lines += ["| cell | arc | group | sigma type |", "|---|---|---|---|"]
        lines += [f"| {g.cell} | {g.arc} | {g.group} | {g.sigma_type} |" for g in sorted(unused)]
    else:
        lines.append("Every written group moved a result in at least one mode.")
    lines += ["", "Constraint arcs were not timed. Only the one point above was timed for each arc.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jetskew.staread")
    parser.add_argument("--lib", required=True, type=Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cells", nargs="+", default=None)
    parser.add_argument("--transition", type=float, default=None, help="ns; with --load, instead of the slice middle")
    parser.add_argument("--load", type=float, default=None, help="pF")
    parser.add_argument("--quantile", type=float, default=3.0)
    parser.add_argument("--out", type=Path, default=None, help="default build/sta_read/<corner>")
    parser.add_argument("--report", type=Path, default=None, help="default reports/<corner>/sta_read.md")
    arguments = parser.parse_args(argv)
    if (arguments.transition is None) != (arguments.load is None):
        parser.error("--transition and --load go together")
    command = "python3 -m jetskew.staread " + " ".join(sys.argv[1:] if argv is None else argv)
    folder = arguments.out or ROOT / "build" / "sta_read" / arguments.corner
    destination = arguments.report or ROOT / "reports" / arguments.corner / "sta_read.md"
    point = None if arguments.transition is None else (arguments.transition, arguments.load)
    try:
        version = sta_version()
        text = arguments.lib.read_text()
        reads = []
        for arc in arcs(parse_liberty(text), arguments.cells):
            print(f"{arc.cell} {arc.name}")
            read = read_arc(text, arc, folder / arc.cell / arc.name, point, arguments.quantile)
            write_csv(folder / f"{arc.cell}.{arc.name}.use.csv", read.rows)
            write_csv(folder / f"{arc.cell}.{arc.name}.formulas.csv", read.formulas)
            reads.append(read)
        unused = unused_groups(reads)
        write_csv(folder / "unused.csv", [g._asdict() for g in sorted(unused)], list(WrittenGroup._fields))
        destination.parent.mkdir(parents=True, exist_ok=True)
        destination.write_text(report(reads, unused, command, version, arguments.quantile, _shown(folder)))
        problems = pending_problems(unused, pending_keys(ROOT / "signoff" / "pending"))
    except (StaReadError, OSError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"FAIL {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"wrote {_shown(destination)}; {len(unused)} written groups used in no mode")
    return 0


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


if __name__ == "__main__":
    sys.exit(main())

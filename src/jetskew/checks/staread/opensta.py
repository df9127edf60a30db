"""One sta run of tcl/sta_read.tcl or tcl/sta_check.tcl and the scrape of its report."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ...config import ROOT
from .design import INSTANCE
from .library import NUMBER, ParseError, StaReadError

SCRIPT = ROOT / "tcl" / "sta_read.tcl"
CHECK_SCRIPT = ROOT / "tcl" / "sta_check.tcl"
TIMEOUT_S = 120
MODES = ("scalar", "normal", "skew_normal")
SIDES = ("late", "early")
EDGES = ("rise", "fall")
CLOCK = "launch"
# Printed with 9 digits in ns. A group that OpenSTA does not read leaves the output identical,
# so anything above the last digits counts as a move.
MOVE_TOLERANCE_NS = 2e-9
# Lines of one check report must add up within single precision at the few ns that the check design spans.
SUM_TOLERANCE_NS = 1e-6
CHECK_PATHS = {"setup": "max", "hold": "min"}

PATH_LINE = re.compile(rf"^\s*((?:{NUMBER}\s+)+)([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$")
ARRIVAL_TIME_LINE = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
ARRIVAL_LINE = re.compile(r"^(?:\((\S+) ([\^v])\) )?r (\S+):(\S+) f (\S+):(\S+)$")
ARRIVAL_VALUE = re.compile(rf"^({NUMBER})(?:\[({NUMBER}(?:,{NUMBER})*)\])?$")
LIBRARY_LINE = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+library (setup|hold) time\s*$")
TIME_LINE = re.compile(rf"^\s*({NUMBER})\s+data (required|arrival) time\s*$")
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$")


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


@dataclass
class CheckFigures:
    time: float
    required: float
    arrival: float
    slack: float
    clock_slew: float
    data_slew: float


@dataclass
class CheckReading:
    mode: str
    quantile: float
    paths: dict
    required: dict
    warnings: list

    def figures(self):
        flat = {}
        for (check, edge), path in self.paths.items():
            for name in ("time", "required", "arrival", "slack"):
                flat[f"{check} {edge} {name}"] = getattr(path, name)
        for key, values in self.required.items():
            for n, value in enumerate(values):
                flat[f"required moments {key} {n}"] = value
        return flat


def moved(base, other, tolerance=MOVE_TOLERANCE_NS):
    """Names of the figures that differ between two readings."""
    first, second = base.figures(), other.figures()
    if first.keys() != second.keys():
        return sorted(first.keys() ^ second.keys())
    return [name for name in first if abs(first[name] - second[name]) > tolerance]


# Running

def sta_version():
    try:
        result = subprocess.run(["sta", "-version"], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise StaReadError("sta is not on PATH") from error
    if result.returncode != 0 or not result.stdout.strip():
        raise StaReadError(f"sta -version failed: {result.stderr.strip()}")
    return result.stdout.strip()


def run_sta(settings, log, script=SCRIPT, timeout=TIMEOUT_S):
    """The run's standard output followed by its standard error, so that warnings on either are seen."""
    env = dict(os.environ, **{f"STA_READ_{key}": str(value) for key, value in settings.items()})
    command = ["sta", "-no_init", "-no_splash", "-exit", str(script)]
    try:
        result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise StaReadError("sta is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise StaReadError(f"sta ran past {timeout} s on {script.name}; no log was written to {log}") from error
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    variables = " ".join(f"STA_READ_{key}='{value}'" for key, value in settings.items())
    log.write_text(f"# {variables} {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise StaReadError(f"sta exited with {result.returncode}, see {log}: {result.stderr.strip()[-300:]}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if errors:
        raise StaReadError(f"sta reported errors, see {log}: {errors[0]}")
    return result.stdout + result.stderr


# Report scrape

def _sections(text):
    """The mode line and the lines under each sta_read marker; a missing mode or end raises ParseError."""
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
    return header, sections


def _warnings(text):
    return [line.strip() for line in text.splitlines() if line.lstrip().startswith("Warning")]


def parse_report(text, related, output, edges=EDGES):
    """Figures of one sta_read.tcl run; anything missing or unreadable raises ParseError."""
    header, sections = _sections(text)
    paths = {}
    for side in SIDES:
        for edge in edges:
            lines = sections.get(("path", side, edge))
            if lines is None:
                raise ParseError(f"no {side} {edge} path section")
            paths[(side, edge)] = _path_figures(lines, related, output, side, edge)
    if ("arrival",) not in sections:
        raise ParseError("no arrival section")
    arrivals = _moments(sections[("arrival",)], edges, SIDES, "arrival")
    return Reading(header[0], header[1], paths, arrivals, _warnings(text))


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


def _moments(lines, edges, sides, what):
    """Moments by clock edge, side and edge from report_arrival or report_required lines."""
    moments = {}
    for line in lines:
        if not line.strip():
            continue
        match = ARRIVAL_LINE.match(line.strip())
        if not match:
            raise ParseError(f"cannot read {what} line {line!r}")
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
                raise ParseError(f"cannot read {what} value {raw!r}")
            extra = [float(v) for v in value.group(2).split(",")] if value.group(2) else []
            moments[f"{clock_edge} clock {side} {edge}"] = [float(value.group(1))] + extra
    for edge in edges:
        for side in sides:
            if not any(key.endswith(f"{side} {edge}") for key in moments):
                raise ParseError(f"no {side} {edge} {what} in report_{what}")
    return moments


def parse_check_report(text, related, pin, check, edges=EDGES):
    """Figures of one sta_check.tcl run; anything missing or unreadable raises ParseError."""
    header, sections = _sections(text)
    paths = {}
    for edge in edges:
        lines = sections.get(("check", check, edge))
        if lines is None:
            raise ParseError(f"no {check} {edge} check section")
        paths[(check, edge)] = _check_figures(lines, related, pin, check, edge)
    if ("required",) not in sections:
        raise ParseError("no required section")
    side = {"max": "late", "min": "early"}[CHECK_PATHS[check]]
    required = _moments(sections[("required",)], edges, [side], "required")
    return CheckReading(header[0], header[1], paths, required, _warnings(text))


def _check_figures(lines, related, pin, check, edge):
    where = f"{check} {edge} check"
    types = [line.split(":", 1)[1].strip() for line in lines if line.startswith("Path Type:")]
    if types != [CHECK_PATHS[check]]:
        raise ParseError(f"{where}: path type {types}")
    starts = [line for line in lines if line.startswith("Startpoint:")]
    if len(starts) != 1 or not starts[0].startswith(f"Startpoint: {pin} ("):
        raise ParseError(f"{where}: the path does not start at port {pin}: {starts}")
    symbol = "^" if edge == "rise" else "v"
    data = clock = library = slack = None
    times = {"required": [], "arrival": []}
    for line in lines:
        match = PATH_LINE.match(line)
        if match:
            values = [float(v) for v in match.group(1).split()]
            if match.group(3) == f"{INSTANCE}/{pin}":
                if match.group(2) != symbol or len(values) != 3 or data is not None:
                    raise ParseError(f"{where}: unexpected data pin line {line!r}")
                data = values
            elif match.group(3) == f"{INSTANCE}/{related}":
                # the study times rising checks only, so the clock pin must rise
                if match.group(2) != "^" or len(values) != 3 or clock is not None:
                    raise ParseError(f"{where}: unexpected clock pin line {line!r}")
                clock = values
            continue
        match = LIBRARY_LINE.match(line)
        if match:
            if match.group(3) != check or library is not None:
                raise ParseError(f"{where}: unexpected library line {line!r}")
            library = (float(match.group(1)), float(match.group(2)))
            continue
        match = TIME_LINE.match(line)
        if match:
            times[match.group(2)].append(float(match.group(1)))
            continue
        match = SLACK_LINE.match(line)
        if match:
            if slack is not None:
                raise ParseError(f"{where}: two slack lines")
            slack = float(match.group(1))
            continue
        if any(word in line for word in ("library", "data required", "data arrival", "slack", f"{INSTANCE}/")):
            raise ParseError(f"{where}: cannot read {line!r}")
    if data is None or clock is None or library is None or slack is None:
        raise ParseError(f"{where}: data pin, clock pin, library or slack line missing")
    if len(times["required"]) != 2 or len(times["arrival"]) != 2:
        raise ParseError(f"{where}: {len(times['required'])} required and {len(times['arrival'])} arrival lines")
    required, arrival = times["required"][0], times["arrival"][0]
    slack_expected = required - arrival if check == "setup" else arrival - required
    sums = {"required lines": times["required"][1] - required, "arrival lines": times["arrival"][1] + arrival,
            "arrival and data pin": data[2] - arrival, "clock and library line": clock[2] + library[0] - required,
            "required and library line": library[1] - required, "slack": slack - slack_expected}
    wrong = [name for name, difference in sums.items() if abs(difference) > SUM_TOLERANCE_NS]
    if wrong:
        raise ParseError(f"{where}: the report does not add up: {', '.join(wrong)}")
    # OpenSTA prints the setup time negated, as it comes off the clock edge
    time = -library[0] if check == "setup" else library[0]
    return CheckFigures(time, required, arrival, slack, clock[0], data[0])

"""Hand-built nominal decks, one slice point per cell, against the committed nominal data."""

import csv
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from handdecks import run_hand_deck
from jetskew.kit import load_kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^(hb_\w+)\s*=\s*({NUMBER})\s+targ=\s*{NUMBER}\s+trig=\s*{NUMBER}$")
ERROR_LINE = re.compile(r"^Error: measure\s+(hb_\w+)\s+(\S.*\S)$")
FAILED_LINE = re.compile(r"^meas tran (hb_\w+)\s.*\sfailed!$")
# ngspice's words when the trigger was found and the target never crossed
TARGET_MISSING = "trig(TARG) : out of interval"

# agreement with our value: 1 % or 1 ps, whichever is larger (values in ns)
RELATIVE = 0.01
ABSOLUTE = 0.001
# a swapped edge or a wrong side state must move the delay by more than this
APART = 0.05
# the clock's measured 20-80 slew against the grid transition
STIMULUS = 0.001


@dataclass
class Case:
    cell: str
    label: str
    related: str
    output: str
    timing_type: str
    arcs: dict
    swapped: str
    wrong: str

    @property
    def deck(self):
        return CASES / f"handbuilt_{self.cell}.sp"


# arcs: measure prefix in the deck -> arc in our data; swapped and wrong: "differs" or "never"
HANDBUILT = [
    Case("sky130_fd_sc_hd__dfrtp_1", "g63", "CLK", "Q", "rising_edge", {"": "clk_q"}, "never", "never"),
    Case("sky130_fd_sc_hd__sdfxtp_1", "g33", "CLK", "Q", "rising_edge",
         {"sce0_": "clk_q_sce0", "sce1_": "clk_q_sce1"}, "never", "never"),
    Case("sky130_fd_sc_hd__edfxtp_1", "g36", "CLK", "Q", "rising_edge", {"": "clk_q"}, "never", "never"),
    Case("sky130_fd_sc_hd__dlxtp_1", "g63", "GATE", "Q", "rising_edge", {"": "gate_q"}, "never", "differs"),
    Case("sky130_fd_sc_hd__dlclkp_2", "g63", "CLK", "GCLK", "combinational", {"": "clk_gclk"}, "differs", "never"),
]


class ParseError(Exception):
    pass


@pytest.fixture(scope="module")
def grids():
    cells = [case.cell for case in HANDBUILT]
    facts = load_kit(ROOT / "build", cells)["cells"]
    return {cell: facts[cell]["grids"] for cell in cells}


def read_nominal(cell):
    path = ROOT / "data" / "tt" / "nominal" / f"{cell}.csv"
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["measure", "value", "deck", "deck_hash"]:
            pytest.fail(f"{path.name}: unexpected columns {reader.fieldnames}")
        for row in reader:
            if row["measure"] in values:
                pytest.fail(f"{path.name}: {row['measure']} appears twice")
            values[row["measure"]] = float(row["value"])
    return values


def expected_measures(case):
    names = {"hb_clock_slew"}
    for prefix in case.arcs:
        for kind in ("delay", "slew", "swapped", "wrong"):
            names |= {f"hb_{prefix}{kind}_{edge}" for edge in ("rise", "fall")}
    return names


def parse_output(output, expected):
    """Values in ns and failure reasons of the hand-built measures; anything else about them is an error.

    ngspice writes a failure's error line to stderr and its echo to stdout, so their order is not kept.
    """
    values, failures, echoed = {}, {}, set()
    for line in output.splitlines():
        stripped = line.strip()
        if "hb_" not in stripped:
            if re.search(r"\berror\b", stripped, re.I):
                raise ParseError(f"ngspice error: {stripped!r}")
            continue
        value, error, failed = VALUE_LINE.match(stripped), ERROR_LINE.match(stripped), FAILED_LINE.match(stripped)
        if value:
            name = value.group(1)
            if name in values or name in failures:
                raise ParseError(f"{name} reported twice")
            values[name] = float(value.group(2)) * 1e9
        elif error:
            name = error.group(1)
            if name in values or name in failures:
                raise ParseError(f"{name} reported twice")
            failures[name] = error.group(2)
        elif failed:
            if failed.group(1) in echoed:
                raise ParseError(f"{failed.group(1)} echoed as failed twice")
            echoed.add(failed.group(1))
        else:
            raise ParseError(f"garbled measure line: {line!r}")
    if echoed != set(failures):
        raise ParseError(f"failed measures without both their lines: {sorted(echoed ^ set(failures))}")
    unknown = (set(values) | set(failures)) - expected
    if unknown:
        raise ParseError(f"unexpected measures: {sorted(unknown)}")
    return values, failures


def loads_in(text):
    loads = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "cC":
            assert len(words) == 4 and words[3].endswith("p"), f"unexpected capacitor line: {line!r}"
            loads.append(float(words[3][:-1]))
    return loads


def check_agrees(problems, name, hand, ours):
    if abs(hand - ours) > max(RELATIVE * abs(ours), ABSOLUTE):
        problems.append(f"{name}: hand {hand:.6g} ns, ours {ours:.6g} ns, apart {hand - ours:+.4g} ns")


def check_side(problems, name, expectation, values, failures, ours):
    if expectation == "never":
        if name in values:
            problems.append(f"{name}: expected no output edge, measured {values[name]:.6g} ns")
        elif failures[name] != TARGET_MISSING:
            problems.append(f"{name}: expected the target to be missing, ngspice says {failures[name]!r}")
    elif name not in values:
        problems.append(f"{name}: expected a value, ngspice says {failures[name]!r}")
    elif abs(values[name] - ours) <= APART * abs(ours):
        problems.append(f"{name}: {values[name]:.6g} ns is within {APART:.0%} of ours, {ours:.6g} ns")


@pytest.mark.parametrize("case", HANDBUILT, ids=lambda case: case.cell.removeprefix("sky130_fd_sc_hd__"))
def test_handbuilt_deck_agrees_with_nominal(case, grids, tmp_path):
    ours = read_nominal(case.cell)

    # the point on the shipped grid
    grid = grids[case.cell][f"{case.related}->{case.output}:{case.timing_type}:cell_rise"]
    transition = grid["index_1"][int(case.label[1])]
    load = grid["index_2"][int(case.label[2])]

    text, output = run_hand_deck(case.deck, tmp_path, timeout=600)
    expected = expected_measures(case)
    try:
        values, failures = parse_output(output, expected)
    except ParseError as error:
        pytest.fail(f"{case.deck.name}: {error}")
    missing = sorted(name for name in expected if name not in values and name not in failures)
    assert not missing, f"{case.deck.name}: no output for {missing}"

    # stimulus and load
    loads = loads_in(text)
    assert loads and all(abs(value - load) <= 1e-6 * load for value in loads), f"loads {loads} pF, grid {load} pF"
    assert "hb_clock_slew" in values, f"clock slew: {failures['hb_clock_slew']}"
    assert abs(values["hb_clock_slew"] - transition) <= STIMULUS * transition, \
        f"clock slew {values['hb_clock_slew']:.6g} ns, grid {transition} ns"

    problems = []
    for prefix, arc in case.arcs.items():
        for edge in ("rise", "fall"):
            our_delay = ours.get(f"{arc}_delay_{edge}_{case.label}")
            our_slew = ours.get(f"{arc}_slew_{edge}_{case.label}")
            if our_delay is None or our_slew is None:
                problems.append(f"{arc} {edge} {case.label}: not in our data")
                continue

            # right edges
            for quantity, our_value in (("delay", our_delay), ("slew", our_slew)):
                name = f"hb_{prefix}{quantity}_{edge}"
                if name not in values:
                    problems.append(f"{name}: {failures[name]}")
                else:
                    check_agrees(problems, name, values[name], our_value)

            # swapped edge and wrong side state
            check_side(problems, f"hb_{prefix}swapped_{edge}", case.swapped, values, failures, our_delay)
            check_side(problems, f"hb_{prefix}wrong_{edge}", case.wrong, values, failures, our_delay)
    assert not problems, f"{case.deck.name}:\n" + "\n".join(problems)

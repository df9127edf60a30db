"""Hand-built pin charge decks against the committed pin capacitances and the Liberty written from them."""

import csv
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from handdecks import run_hand_deck
from jetskew import config
from jetskew.decks.testbench import cell_testbench
from jetskew.kit import load_kit
from jetskew.runs import dataset
from jetskew.stats import tables
from jetskew.views import liberty, write

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CELLS = {
    "sky130_fd_sc_hd__dfxtp_4": ("CLK", "D"),
    "sky130_fd_sc_hd__dlclkp_2": ("CLK", "GATE"),
}
EDGES = ("rise", "fall")
VDD = 1.8
# middle transition of the grid, ns
TRANSITION = 0.122474
# charge windows of the hand-built decks, ns
WINDOWS = {"rise": (0.5, 4.5), "fall": (4.5, 9.0)}

# hand value against ours
RELATIVE = 0.02
# written Liberty against ours, pF: capacitances are written to 6 decimals
LIBERTY = 1e-6
# measured 20-80 slew of the hand-built ramp against the grid transition
STIMULUS = 0.001
# reported window edges against WINDOWS, ns
WINDOW_EDGE = 1e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CHARGE_LINE = re.compile(rf"^(hand_charge_\w+)\s*=\s*({NUMBER})\s+from=\s*({NUMBER})\s+to=\s*({NUMBER})$")
SLEW_LINE = re.compile(rf"^(hand_slew_\w+)\s*=\s*({NUMBER})\s+targ=\s*({NUMBER})\s+trig=\s*({NUMBER})$")


class ParseError(Exception):
    pass


def cell_id(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def read_charges(cell):
    """Our pin capacitances in pF, by measure name."""
    path = ROOT / "data" / "tt" / "nominal" / f"{cell}.csv"
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing")
    charges = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if not row["measure"].startswith("charge_"):
                continue
            if row["measure"] in charges:
                pytest.fail(f"{path.name}: {row['measure']} appears twice")
            if row["deck"] != f"{cell}.capacitance":
                pytest.fail(f"{path.name}: {row['measure']} comes from deck {row['deck']}")
            charges[row["measure"]] = float(row["value"])
    wanted = {f"charge_{pin.lower()}_{edge}" for pin in CELLS[cell] for edge in EDGES}
    if set(charges) != wanted:
        pytest.fail(f"{path.name}: charges {sorted(charges)}, expected {sorted(wanted)}")
    return charges


def expected_measures(cell):
    return {f"hand_{quantity}_{pin.lower()}_{edge}"
            for quantity in ("slew", "charge") for pin in CELLS[cell] for edge in EDGES}


def parse_output(output, expected):
    """Each expected measure once, as (value, first time, second time) in seconds; anything else fails.

    A charge reports its window as from and to, a slew its crossings as targ and trig.
    """
    values = {}
    for line in output.splitlines():
        stripped = line.strip()
        if "hand_" not in stripped:
            if re.search(r"\berror\b", stripped, re.I):
                raise ParseError(f"ngspice error: {stripped!r}")
            continue
        charge, slew = CHARGE_LINE.match(stripped), SLEW_LINE.match(stripped)
        if charge:
            name, value, first, second = charge.group(1), charge.group(2), charge.group(3), charge.group(4)
        elif slew:
            name, value, first, second = slew.group(1), slew.group(2), slew.group(4), slew.group(3)
        else:
            raise ParseError(f"garbled or failed measure: {line!r}")
        if name in values:
            raise ParseError(f"{name} reported twice")
        values[name] = (float(value), float(first), float(second))
    unknown = set(values) - expected
    if unknown:
        raise ParseError(f"unexpected measures: {sorted(unknown)}")
    missing = expected - set(values)
    if missing:
        raise ParseError(f"no output for {sorted(missing)}")
    return values


@pytest.mark.parametrize("cell", CELLS, ids=cell_id)
def test_hand_charge_agrees_with_nominal(cell, tmp_path):
    ours = read_charges(cell)
    deck = CASES / f"capacitance_{cell}.sp"
    _, output = run_hand_deck(deck, tmp_path, timeout=300)
    try:
        values = parse_output(output, expected_measures(cell))
    except ParseError as error:
        pytest.fail(f"{deck.name}: {error}")

    problems = []
    for pin in CELLS[cell]:
        for edge in EDGES:
            name = f"{pin.lower()}_{edge}"
            slew, trig, targ = values[f"hand_slew_{name}"]
            charge, start, stop = values[f"hand_charge_{name}"]
            window = WINDOWS[edge]

            # stimulus and window
            if abs(slew * 1e9 - TRANSITION) > STIMULUS * TRANSITION:
                problems.append(f"{name}: ramp slew {slew * 1e9:.6g} ns, grid {TRANSITION} ns")
            if abs(start * 1e9 - window[0]) > WINDOW_EDGE or abs(stop * 1e9 - window[1]) > WINDOW_EDGE:
                problems.append(f"{name}: charge over {start * 1e9:.6g} to {stop * 1e9:.6g} ns, expected {window} ns")
            if not window[0] < trig * 1e9 < targ * 1e9 < window[1]:
                problems.append(f"{name}: ramp at {trig * 1e9:.6g} to {targ * 1e9:.6g} ns lies outside its window")

            # sign and size
            if (charge > 0) != (edge == "rise"):
                problems.append(f"{name}: charge {charge:.6g} C has the wrong sign for a {edge}")
            hand = abs(charge) / VDD * 1e12
            our = ours[f"charge_{name}"]
            if abs(hand - our) > RELATIVE * our:
                problems.append(f"{name}: hand {hand:.6g} pF, ours {our:.6g} pF, apart {(hand - our) / our:+.2%}")
    assert not problems, f"{deck.name}:\n" + "\n".join(problems)


@pytest.fixture(scope="module")
def kit():
    return load_kit(config.BUILD, list(CELLS), corner="tt")


def write_library(cell, kit, folder):
    """The cell's library written from the committed nominal and reference tables, as the views write it."""
    bench = cell_testbench(cell, kit)
    samples = config.load_config("samples.toml")
    nominal = dataset.read_frame(dataset.data_path("tt", "nominal", cell))
    reference = dataset.read_frame(dataset.data_path("tt", "reference", cell))
    nominal, reference, _ = tables.compose_slowest(nominal, reference, bench.arc, bench.arcs)
    moment_list = tables.moment_tables(bench, samples, nominal, reference)
    text, _ = write.cell_liberty(bench, "tt", samples, nominal, reference, moment_list)
    path = Path(folder) / f"{cell}.lib"
    path.write_text(text)
    return path


@pytest.mark.parametrize("cell", CELLS, ids=cell_id)
def test_written_liberty_carries_nominal(cell, kit, tmp_path):
    ours = read_charges(cell)
    path = write_library(cell, kit, tmp_path)
    groups = [g for g in parse_liberty(path.read_text()).get_groups("cell") if str(g.args[0]).strip('"') == cell]
    assert len(groups) == 1, f"{path.name}: {len(groups)} cell groups named {cell}"
    pins = {str(p.args[0]).strip('"'): p for p in groups[0].get_groups("pin")}

    problems = []
    for pin in CELLS[cell]:
        if pin not in pins:
            problems.append(f"{pin}: no pin group")
            continue
        for edge in EDGES:
            written = pins[pin].get(f"{edge}_capacitance")
            our = ours[f"charge_{pin.lower()}_{edge}"]
            if written is None:
                problems.append(f"{pin}: no {edge}_capacitance")
            elif abs(float(written) - our) > LIBERTY:
                problems.append(f"{pin}: {edge}_capacitance {float(written):.6f} pF, ours {our:.9g} pF")
        larger = max(ours[f"charge_{pin.lower()}_{edge}"] for edge in EDGES)
        written = pins[pin].get("capacitance")
        if written is None or abs(float(written) - larger) > LIBERTY:
            problems.append(f"{pin}: capacitance {written}, the larger edge is {larger:.9g} pF")
    assert not problems, f"{path.name}:\n" + "\n".join(problems)


@pytest.mark.parametrize("rise, fall", [(0.002, 0.003), (0.003, 0.002), (0.002, 0.002)])
def test_pin_capacitance_is_the_larger_edge(rise, fall):
    group = liberty.pin_group("D", {"direction": "input"}, {"output": "Q"}, {}, None, {"index_1": [0.01, 1.5]}, [],
                              {"D": (rise, fall)})
    written = {a.name: float(a.value) for a in group.attributes if a.name.endswith("capacitance")}
    assert written == {"capacitance": max(rise, fall), "rise_capacitance": rise, "fall_capacitance": fall}

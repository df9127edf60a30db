"""dlclkp_2 GATE hold after a one-cycle enable or disable, from a hand-built deck, against the written library.

The deck runs three earlier clock cycles with GATE at the other level and moves GATE to its old level
0.3 ns after the third rise, on the GATE pin's own ramp, before the edge under test. It bisects the hold
by itself in its control block, so nothing of templates/ or src/jetskew/decks reaches it.
"""

import re
from string import Template

import pytest

from handdecks import run_hand_deck
from jetskew.checks.between_points import bound_ps
from jetskew.config import ROOT
from jetskew.checks.staread.library import attribute, cell_groups, name_of, timing_groups, timing_type_of
from jetskew.views.liberty import numbers_of, read_library

CELL = "sky130_fd_sc_hd__dlclkp_2"
DECK = ROOT / "tests" / "cases" / "gate_history_hold.sp"
LIBRARY = ROOT / "lib" / "tt" / f"{CELL}.lib"
VDD = 1.8
RAMP_SCALE = 1 / 0.6
PHASE = 2e-9
FIRST_RISE = 0.5e-9
MOVE = 0.3e-9
EARLIER_CYCLES = 3
# the bisection starts this far either side of the library's value
BRACKET = 32e-12
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def library_hold(edge, clock, gate, path=LIBRARY):
    """The written hold_rising table of GATE at a grid point, ns."""
    cell = cell_groups(read_library(path))[CELL]
    timing = [t for pin, t in timing_groups(cell) if name_of(pin) == "GATE" and attribute(t, "related_pin") == "CLK"
              and timing_type_of(t) == "hold_rising"]
    assert len(timing) == 1, f"{len(timing)} hold_rising groups on GATE"
    table = timing[0].get_groups(f"{edge}_constraint")[0]
    rows, columns = numbers_of(table, "index_1")[0], numbers_of(table, "index_2")[0]
    return numbers_of(table, "values")[rows.index(clock)][columns.index(gate)]


def render(edge, clock, gate, centre):
    """The deck's fields: the clock's cycles, GATE's levels and move, and a bracket about centre (s)."""
    clock_ramp, gate_ramp = clock * 1e-9 * RAMP_SCALE, gate * 1e-9 * RAMP_SCALE
    period = 2 * (clock_ramp + PHASE)
    points = [(0.0, 0.0)]
    for number in range(EARLIER_CYCLES + 1):
        start = FIRST_RISE + number * period
        points += [(start, 0.0), (start + clock_ramp, VDD), (start + clock_ramp + PHASE, VDD),
                   (start + 2 * clock_ramp + PHASE, 0.0)]
    checked = FIRST_RISE + EARLIER_CYCLES * period
    rise_middle = checked + clock_ramp / 2
    fall_middle = checked + clock_ramp + PHASE + clock_ramp / 2
    move = FIRST_RISE + (EARLIER_CYCLES - 1) * period + clock_ramp / 2 + MOVE
    old = 0 if edge == "rise" else 1
    fields = dict(edge=edge, clock_ns=f"{clock:g}", gate_ns=f"{gate:g}",
                  history="disable" if edge == "rise" else "enable",
                  clock=" ".join(f"{t:.9g} {v:g}" for t, v in points),
                  early=f"{(1 - old) * VDD:g}", old=f"{old * VDD:g}", new=f"{(1 - old) * VDD:g}",
                  move=f"{move:.9g}", moved=f"{move + gate_ramp:.9g}", ramp=f"{gate_ramp:.9g}",
                  rise_middle=f"{rise_middle:.9g}", fall_middle=f"{fall_middle:.9g}",
                  rise_from=f"{checked:.9g}", fall_from=f"{fall_middle - clock_ramp / 2:.9g}",
                  stop=f"{fall_middle + clock_ramp / 2 + 1e-9:.9g}",
                  lo=f"{centre - BRACKET:.9g}", hi=f"{centre + BRACKET:.9g}", pulse=str(old))
    return Template(DECK.read_text()).substitute(fields)


def one_cycle_hold(edge, clock, gate, centre, folder):
    """The hand-built deck's hold, ns, bisected to 0.25 ps in a bracket about centre (ns)."""
    deck = folder / "gate_history_hold.sp"
    deck.write_text(render(edge, clock, gate, centre * 1e-9))
    _, output = run_hand_deck(deck, folder, timeout=600)
    failed = re.findall(r"^hold failed: (.*)$", output, re.M)
    assert not failed, f"the hand-built search failed: {failed[0]}"
    found = re.findall(rf"^hold = ({NUMBER})$", output, re.M)
    assert len(found) == 1, f"no hold value in the output, log in {folder}"
    return float(found[0]) * 1e9


# the points of the fault: hold fall after a one-cycle enable, hold rise after a one-cycle disable
POINTS = [("fall", 0.5, 0.01), ("fall", 1.5, 0.01), ("fall", 0.5, 0.5), ("fall", 1.5, 0.5),
          ("rise", 0.5, 0.01), ("rise", 1.5, 0.01)]


@pytest.mark.parametrize("edge, clock, gate", POINTS)
def test_gate_hold_after_a_one_cycle_history(tmp_path, edge, clock, gate):
    written = library_hold(edge, clock, gate)
    direct = one_cycle_hold(edge, clock, gate, written, tmp_path)
    error = (written - direct) * 1e3
    assert abs(error) <= bound_ps(direct), (
        f"GATE hold {edge} at CLK {clock} ns, GATE {gate} ns: library {written * 1e3:.2f} ps, "
        f"one-cycle {'enable' if edge == 'fall' else 'disable'} {direct * 1e3:.2f} ps, error {error:+.2f} ps, "
        f"bound {bound_ps(direct):.2f} ps")


@pytest.mark.parametrize("centre, says", [(-0.2, "fails at the high end"), (0.2, "passes at the low end")])
def test_the_deck_gives_no_value_when_its_bracket_misses(tmp_path, centre, says):
    with pytest.raises(AssertionError, match=says):
        one_cycle_hold("fall", 0.5, 0.01, centre, tmp_path)


def test_a_library_without_the_gate_hold_fails(tmp_path):
    text = LIBRARY.read_text()
    assert text.count('timing_type : "hold_rising";') == 1
    copy = tmp_path / LIBRARY.name
    copy.write_text(text.replace('timing_type : "hold_rising";', 'timing_type : "setup_rising";'))
    with pytest.raises(AssertionError, match="0 hold_rising groups on GATE"):
        library_hold("fall", 0.5, 0.01, copy)

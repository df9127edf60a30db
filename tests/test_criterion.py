import pytest

from jetskew.decks.constraint import GATE_HIGH, RAIL_SHARE, ConstraintBench, constraint_points
from jetskew.decks.netlist import Deck
from jetskew.runs import runner, sets

MIDDLE = 1e-9
START = 0.9e-9
STOP = 3e-9
REFERENCE_RISE = 300e-12
REFERENCE_FALL = 200e-12
LIMIT_RISE = MIDDLE + 1.1 * REFERENCE_RISE


@pytest.fixture(scope="module")
def benches():
    keys = ["sky130_fd_sc_hd__dfxtp_4/D", "sky130_fd_sc_hd__dlclkp_2/GATE"]
    kit, _ = sets.setup(sorted({k.split("/")[0] for k in keys}), "tt")
    return {key.split("__")[1]: ConstraintBench(key, kit) for key in keys}


def case(bench, check, edge):
    point = [p for p in constraint_points(bench.grid, []) if p.label == "g11"][0]
    return [c for c in bench.cases([point]) if (c.check, c.edge) == (check, edge)][0]


def figure(bench, chosen, output_pwl, tmp_path):
    """The criterion's figure for a synthetic output waveform, with the window and reference delays set by hand."""
    node = bench.output.lower()
    lines = [f'set js_middle = "{MIDDLE}"', f'set js_start = "{START}"', f'set js_stop = "{STOP}"',
             f'set js_ref_rise = "{REFERENCE_RISE}"', f'set js_ref_fall = "{REFERENCE_FALL}"', "set js_ready = 1",
             *bench.figure_lines(chosen), "let js_figure = $js_fig", "print js_figure"]
    text = (f"* synthetic output\nvout {node} 0 pwl({' '.join(f'{v:.9g}' for v in output_pwl)})\n"
            f"rout {node} 0 1meg\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    result = runner.run_deck(Deck("criterion", bench.cell, text, ["js_figure"]), cache=tmp_path)
    assert not result["failures"], result["failures"]
    return result["values"]["js_figure"]


def rising(crossing, top=1.8, ramp=20e-12):
    """A ramp from 0 to top whose 0.9 V crossing is at the given time."""
    begin = crossing - ramp * 0.9 / top
    return [0, 0, begin, 0, begin + ramp, top, 10e-9, top]


@pytest.mark.parametrize("shift, passes", [(-1e-12, True), (1e-12, False)])
def test_moving_output_pushout_either_side_of_ten_percent(benches, tmp_path, shift, passes):
    bench = benches["dfxtp_4/D"]
    value = figure(bench, case(bench, "setup", "rise"), rising(LIMIT_RISE + shift), tmp_path)
    assert (value <= 0) == passes
    assert value == pytest.approx(shift, abs=0.05e-12)


@pytest.mark.parametrize("top, passes", [(1.8 * (1 - RAIL_SHARE) + 0.01, True), (1.8 * (1 - RAIL_SHARE) - 0.01, False)])
def test_moving_output_must_reach_its_new_level(benches, tmp_path, top, passes):
    bench = benches["dfxtp_4/D"]
    value = figure(bench, case(bench, "setup", "rise"), rising(MIDDLE + 200e-12, top=top), tmp_path)
    assert (value <= 0) == passes


def test_moving_output_that_never_crosses_is_clipped_to_the_window(benches, tmp_path):
    bench = benches["dfxtp_4/D"]
    chosen = case(bench, "setup", "rise")
    value = figure(bench, chosen, [0, 0, 10e-9, 0], tmp_path)
    assert value == pytest.approx(bench.tail(chosen.point) - 1.1 * REFERENCE_RISE, rel=1e-6)


@pytest.mark.parametrize("peak, passes", [(0.18 - 0.002, True), (0.18 + 0.002, False)])
def test_staying_low_output_within_ten_percent_of_vpwr(benches, tmp_path, peak, passes):
    bench = benches["dfxtp_4/D"]
    glitch = [0, 0, 1.2e-9, 0, 1.3e-9, peak, 1.4e-9, 0, 10e-9, 0]
    value = figure(bench, case(bench, "hold", "rise"), glitch, tmp_path)
    assert (value <= 0) == passes
    assert value == pytest.approx(peak - 0.18, abs=1e-4)


@pytest.mark.parametrize("dip, passes", [(1.62 + 0.002, True), (1.62 - 0.002, False)])
def test_staying_high_output_within_ten_percent_of_vpwr(benches, tmp_path, dip, passes):
    bench = benches["dfxtp_4/D"]
    glitch = [0, 1.8, 1.2e-9, 1.8, 1.3e-9, dip, 1.4e-9, 1.8, 10e-9, 1.8]
    assert (figure(bench, case(bench, "hold", "fall"), glitch, tmp_path) <= 0) == passes


def pulse(rise_at, fall_at, top=1.8, ramp=20e-12):
    """A GCLK pulse whose 0.9 V crossings are at the given times."""
    half = ramp / 2
    return [0, 0, rise_at - half, 0, rise_at + half, top, fall_at - half, top, fall_at + half, 0, 10e-9, 0]


@pytest.mark.parametrize("rise_shift, fall_shift, passes", [
    (-1e-12, -1e-12, True), (1e-12, -1e-12, False), (-1e-12, 1e-12, False)])
def test_clock_gate_pulse_both_edges_within_ten_percent(benches, tmp_path, rise_shift, fall_shift, passes):
    bench = benches["dlclkp_2/GATE"]
    chosen = case(bench, "setup", "rise")
    related, _ = bench.ramps(chosen.point)
    fall_middle = MIDDLE + related + GATE_HIGH
    wave = pulse(LIMIT_RISE + rise_shift, fall_middle + 1.1 * REFERENCE_FALL + fall_shift)
    value = figure(bench, chosen, wave, tmp_path)
    assert (value <= 0) == passes
    assert value == pytest.approx(max(rise_shift, fall_shift), abs=0.05e-12)


@pytest.mark.parametrize("peak, passes", [(0.18 - 0.002, True), (0.18 + 0.002, False)])
def test_clock_gate_blocked_pulse_stays_below_ten_percent(benches, tmp_path, peak, passes):
    bench = benches["dlclkp_2/GATE"]
    runt = [0, 0, 1.1e-9, 0, 1.2e-9, peak, 1.3e-9, 0, 10e-9, 0]
    assert (figure(bench, case(bench, "setup", "fall"), runt, tmp_path) <= 0) == passes


def test_outcomes_follow_the_acted_value(benches):
    flop, gate = benches["dfxtp_4/D"], benches["dlclkp_2/GATE"]
    assert [flop.moves(case(flop, c, e)) for c in ("setup", "hold") for e in ("rise", "fall")] == [True, True, False, False]
    # GATE high acted on passes the pulse: setup on a rising GATE, hold on a falling one
    assert [gate.moves(case(gate, c, e)) for c in ("setup", "hold") for e in ("rise", "fall")] == [True, False, False, True]

import shutil
from string import Template

import pytest

from jetskew.config import ROOT
from jetskew.decks.constraint import GATE_HIGH, RAIL_SHARE, SETTLE, STEP, ConstraintBench, constraint_points
from jetskew.runs import sets
from synthetic import run_control

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

MIDDLE = 1e-9
REFERENCE_RISE = 300e-12
REFERENCE_FALL = 200e-12
LIMIT_RISE = MIDDLE + 1.1 * REFERENCE_RISE
PRINTED = ("figure", "switched", "reference", "reference_fall")


@pytest.fixture(scope="module")
def benches():
    keys = ["sky130_fd_sc_hd__dfxtp_4/D", "sky130_fd_sc_hd__dlclkp_2/GATE"]
    kit, _ = sets.setup(sorted({k.split("/")[0] for k in keys}), "tt")
    return {key.split("__")[1]: ConstraintBench(key, kit) for key in keys}


def case(bench, check, edge):
    point = [p for p in constraint_points(bench.grid, []) if p.label == "g11"][0]
    return [c for c in bench.cases([point]) if (c.check, c.edge) == (check, edge)][0]


def tail(bench, chosen):
    """Simulated time after the middle of the capturing edge, as templates/constraint_case.sp sets it."""
    related, _ = bench.ramps(chosen.point)
    return related / 2 + SETTLE + (related + GATE_HIGH if bench.gate else 0)


def criterion_lines(bench):
    text = (ROOT / "templates" / "criterion.sp").read_text()
    return Template(text).substitute(output=bench.output.lower(), pin=bench.pin.lower(),
                                     related=bench.related.lower())


def run_criterion(bench, chosen, output_pwl, tmp_path, stage=1):
    """The criterion's const vectors after one transient on a synthetic output waveform, with the capturing
    edge at MIDDLE and the reference delays set by hand (stage 0 takes them from this transient)."""
    node = bench.output.lower()
    vdd = bench.vdd
    related, _ = bench.ramps(chosen.point)
    before, after = bench.output_level(chosen)
    moves = int(bench.moves(chosen))
    window = tail(bench, chosen)
    thresholds = {edge: vdd * bench.thresholds[f"output_threshold_pct_{edge}"] for edge in ("rise", "fall")}

    # The case sits at index 1 behind a decoy of opposite levels, so that a column read at the wrong
    # index shows; ngspice also refuses to index a column of one.
    columns = {"moves": [1 - moves, moves], "before": [1 - before, before], "after": [1 - after, after],
               "related": [2 * related, related]}
    lines = ["setplot const", f"let vdd = {vdd:g}", f"let rail = {RAIL_SHARE:.9g}", f"let pushout = {bench.pushout}",
             f"let threshold_rise = {thresholds['rise']:.9g}", f"let threshold_fall = {thresholds['fall']:.9g}",
             f"let threshold = {thresholds['rise' if after == 1 else 'fall']:.9g}",
             f"set gate = {int(bench.gate)}", f"let gate_high = {GATE_HIGH:.9g}",
             *(f"compose {name} values {' '.join(f'{v:.9g}' for v in values)}" for name, values in columns.items()),
             "let k = 1", f"let stage = {stage}", f"let edge = {MIDDLE:.9g}", f"let tail = {window:.9g}",
             f"let reference = {REFERENCE_RISE:.9g}", f"let reference_fall = {REFERENCE_FALL:.9g}",
             "let switched = 0", "let fig = 0", "let t = 0",
             f'set start = "{MIDDLE - related / 2:.9g}"', f'set stop = "{MIDDLE + window:.9g}"',
             f"set direction = {'rise' if after == 1 else 'fall'}", f"set farthest = {'max' if after == 1 else 'min'}",
             f"set peak = {'max' if before == 0 else 'min'}",
             f"tran {STEP:.9g} $stop", criterion_lines(bench),
             # the search reads the figure after the transient's plot is gone
             "destroy all", "setplot const",
             "let js_figure = fig", "let js_switched = switched", "let js_reference = reference",
             "let js_reference_fall = reference_fall", *(f"print js_{name}" for name in PRINTED)]
    text = (f"* synthetic output\nvout {node} 0 pwl({' '.join(f'{v:.9g}' for v in output_pwl)})\n"
            f"rout {node} 0 1meg\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    values, failures, _ = run_control(text, tmp_path, [f"js_{name}" for name in PRINTED])
    assert not failures, failures
    return {name: values[f"js_{name}"] for name in PRINTED}


def figure(bench, chosen, output_pwl, tmp_path):
    return run_criterion(bench, chosen, output_pwl, tmp_path)["figure"]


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
    assert value == pytest.approx(tail(bench, chosen) - 1.1 * REFERENCE_RISE, rel=1e-6)


def test_moving_output_that_switched_before_the_window_is_clipped(benches, tmp_path):
    # high all through the window, so it reaches its level but has no crossing to time
    bench = benches["dfxtp_4/D"]
    chosen = case(bench, "setup", "rise")
    value = figure(bench, chosen, rising(0.2e-9), tmp_path)
    assert value == pytest.approx(tail(bench, chosen) - 1.1 * REFERENCE_RISE, rel=1e-6)


def test_moving_falling_output_is_timed_on_its_fall(benches, tmp_path):
    bench = benches["dfxtp_4/D"]
    chosen = case(bench, "setup", "fall")
    falling = [0, 1.8, LIMIT_RISE - 1e-12 - 10e-12, 1.8, LIMIT_RISE - 1e-12 + 10e-12, 0, 10e-9, 0]
    assert figure(bench, chosen, falling, tmp_path) == pytest.approx(-1e-12, abs=0.05e-12)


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
    value = figure(bench, case(bench, "hold", "fall"), glitch, tmp_path)
    assert (value <= 0) == passes
    assert value == pytest.approx(1.62 - dip, abs=1e-4)


def test_staying_output_is_judged_only_inside_the_window(benches, tmp_path):
    # a glitch well after the window's end is not the capturing edge's doing
    bench = benches["dfxtp_4/D"]
    chosen = case(bench, "hold", "rise")
    late = MIDDLE + tail(bench, chosen) + 0.5e-9
    glitch = [0, 0, late, 0, late + 0.1e-9, 1.8, late + 0.2e-9, 0, 10e-9, 0]
    assert figure(bench, chosen, glitch, tmp_path) == pytest.approx(-0.18, abs=1e-4)


def pulse(rise_at, fall_at, top=1.8, ramp=20e-12):
    """A GCLK pulse whose 0.9 V crossings are at the given times."""
    half = ramp / 2
    return [0, 0, rise_at - half, 0, rise_at + half, top, fall_at - half, top, fall_at + half, 0, 10e-9, 0]


def gate_fall_middle(bench, chosen):
    related, _ = bench.ramps(chosen.point)
    return MIDDLE + related + GATE_HIGH


@pytest.mark.parametrize("rise_shift, fall_shift, passes", [
    (-1e-12, -1e-12, True), (1e-12, -1e-12, False), (-1e-12, 1e-12, False)])
def test_clock_gate_pulse_both_edges_within_ten_percent(benches, tmp_path, rise_shift, fall_shift, passes):
    bench = benches["dlclkp_2/GATE"]
    chosen = case(bench, "setup", "rise")
    wave = pulse(LIMIT_RISE + rise_shift, gate_fall_middle(bench, chosen) + 1.1 * REFERENCE_FALL + fall_shift)
    value = figure(bench, chosen, wave, tmp_path)
    assert (value <= 0) == passes
    assert value == pytest.approx(max(rise_shift, fall_shift), abs=0.05e-12)


def test_clock_gate_pulse_must_end_low(benches, tmp_path):
    bench = benches["dlclkp_2/GATE"]
    chosen = case(bench, "setup", "rise")
    stuck = pulse(LIMIT_RISE - 1e-12, 8e-9)
    value = figure(bench, chosen, stuck, tmp_path)
    assert value == pytest.approx(tail(bench, chosen) - 1.1 * REFERENCE_RISE, rel=1e-6)


@pytest.mark.parametrize("peak, passes", [(0.18 - 0.002, True), (0.18 + 0.002, False)])
def test_clock_gate_blocked_pulse_stays_below_ten_percent(benches, tmp_path, peak, passes):
    bench = benches["dlclkp_2/GATE"]
    runt = [0, 0, 1.1e-9, 0, 1.2e-9, peak, 1.3e-9, 0, 10e-9, 0]
    assert (figure(bench, case(bench, "setup", "fall"), runt, tmp_path) <= 0) == passes


def test_reference_transient_takes_the_delay_and_reports_the_switch(benches, tmp_path):
    bench = benches["dfxtp_4/D"]
    result = run_criterion(bench, case(bench, "setup", "rise"), rising(MIDDLE + 250e-12), tmp_path, stage=0)
    assert result["switched"] == 1
    assert result["reference"] == pytest.approx(250e-12, abs=0.05e-12)
    assert result["figure"] == pytest.approx(-0.1 * 250e-12, abs=0.05e-12)


def test_reference_transient_without_a_switch(benches, tmp_path):
    bench = benches["dfxtp_4/D"]
    assert run_criterion(bench, case(bench, "setup", "rise"), [0, 0, 10e-9, 0], tmp_path, stage=0)["switched"] == 0


@pytest.mark.xfail(strict=True, reason="templates/criterion.sp sets switched from the reach alone: an output "
                   "already at its new level when the window opens has no crossing to time, yet counts as switched "
                   "and takes the clipped window as its reference delay, so the search goes on and later fails "
                   "with 'no sign change' instead of 'does not switch'")
def test_reference_transient_with_the_output_switched_before_the_window(benches, tmp_path):
    bench = benches["dfxtp_4/D"]
    assert run_criterion(bench, case(bench, "setup", "rise"), rising(0.2e-9), tmp_path, stage=0)["switched"] == 0


def test_clock_gate_reference_transient_takes_both_delays(benches, tmp_path):
    bench = benches["dlclkp_2/GATE"]
    chosen = case(bench, "setup", "rise")
    wave = pulse(MIDDLE + 250e-12, gate_fall_middle(bench, chosen) + 180e-12)
    result = run_criterion(bench, chosen, wave, tmp_path, stage=0)
    assert result["switched"] == 1
    assert result["reference"] == pytest.approx(250e-12, abs=0.05e-12)
    assert result["reference_fall"] == pytest.approx(180e-12, abs=0.05e-12)


def test_outcomes_follow_the_acted_value(benches):
    flop, gate = benches["dfxtp_4/D"], benches["dlclkp_2/GATE"]
    assert [flop.moves(case(flop, c, e)) for c in ("setup", "hold") for e in ("rise", "fall")] == [True, True, False, False]
    # GATE high acted on passes the pulse: setup on a rising GATE, hold on a falling one
    assert [gate.moves(case(gate, c, e)) for c in ("setup", "hold") for e in ("rise", "fall")] == [True, False, False, True]

"""The clock gate's GATE histories in its constraint decks: the stimulus each transient applies, and the
history that each table takes."""

import subprocess

import numpy as np
import pytest

from jetskew.decks import constraint
from jetskew.decks.netlist import resolve
from jetskew.runs import sets
from test_constraint_deck import composed, listed_cases
from test_setuphold import synthetic_nominal

KEY = "sky130_fd_sc_hd__dlclkp_2/GATE"
VDD = 1.8


@pytest.fixture(scope="module")
def setting():
    kit, samples = sets.setup([KEY.split("/")[0]], "tt")
    return constraint.ConstraintBench(KEY, kit), samples, kit


def test_every_polarity_of_a_clock_gate_comes_in_both_histories(setting):
    bench = setting[0]
    assert [(p.name, p.history) for p in bench.polarities] == [("held", "held"), ("moved", "moved")]
    split = constraint.ConstraintBench.history_variants(constraint.Polarity("d0", {"D": 0}))
    assert [(p.name, p.side, p.history) for p in split] == [("d0_held", {"D": 0}, "held"), ("d0_moved", {"D": 0}, "moved")]


@pytest.mark.parametrize("larger", ["held", "moved"])
def test_the_table_takes_the_larger_history_and_its_decks_search_it(setting, larger):
    bench, samples, _ = setting
    values = {"held": 0.080, "moved": 0.060}
    if larger == "moved":
        values = {"held": 0.060, "moved": 0.080}
    nominal = synthetic_nominal(bench, lambda case: values[case.polarity.name])
    chosen = constraint.chosen_nominal(bench, nominal)
    assert set(chosen["polarity"]) == {larger}
    assert np.allclose(chosen["value"], 0.080)

    # GATE's level through the earlier clock rise: the old level when held, the other one when moved
    deck = constraint.reference_deck(bench, samples, nominal, 1)
    columns = composed(deck.text)
    names = listed_cases(deck.text)
    assert len(names) == 4 * len(constraint.points(bench, samples))
    for index, name in enumerate(names):
        old, new = float(columns["old"][index]), float(columns["new"][index])
        assert float(columns["preset"][index]) == (old if larger == "held" else new), name


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in the given sense, by linear interpolation."""
    above = wave >= level
    steps = np.flatnonzero(above[1:] != above[:-1])
    steps = [s for s in steps if above[s + 1] == rising]
    return np.array([time[s] + (level - wave[s]) * (time[s + 1] - time[s]) / (wave[s + 1] - wave[s]) for s in steps])


def test_each_transient_runs_one_earlier_clock_cycle_with_gate_in_its_history(setting, tmp_path):
    bench, samples, kit = setting
    point = [p for p in constraint.points(bench, samples) if p.label == "g21"][0]
    cases = [constraint.Case("hold", "fall", polarity, point) for polarity in bench.polarities]
    deck = bench.deck("history.probe", cases, kit["nominal_section"], 1, "GATE history probe")
    transient = "    tran $&step $stop\n"
    assert deck.text.count(transient) == 1
    text = deck.text.replace("set num_threads=1\n", "set num_threads=1\nset appendwrite\n", 1)
    text = text.replace(transient, transient + "    wrdata waves.txt v(clk) v(gate)\n")
    (tmp_path / "deck.sp").write_text(resolve(text))
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert process.returncode == 0, process.stderr[-2000:]
    assert "hold_fall_g21_held = " in process.stdout and "hold_fall_g21_moved = " in process.stdout

    rows = np.loadtxt(tmp_path / "waves.txt")
    starts = np.flatnonzero(np.diff(rows[:, 0]) < 0) + 1
    related, _ = bench.ramps(point)
    transition = point.related * 1e-9
    seen = set()
    for piece in np.split(rows, starts):
        time, clock, gate = piece[:, 0], piece[:, 1], piece[:, 3]
        rises = crossings(time, clock, VDD / 2, True)
        falls = crossings(time, clock, VDD / 2, False)
        earlier = constraint.PRESET_RISE + related / 2
        assert rises[0] == pytest.approx(earlier, abs=2e-12)
        slew = crossings(time, clock, 0.8 * VDD, True)[0] - crossings(time, clock, 0.2 * VDD, True)[0]
        assert slew == pytest.approx(transition, rel=0.01)
        assert falls[0] - rises[0] == pytest.approx(related + constraint.HISTORY_PHASE, abs=2e-12)
        assert rises[1] - falls[0] >= related + constraint.HISTORY_PHASE - 2e-12

        # GATE through the earlier rise, then at its old level (high, for a falling GATE) from 0.3 ns after it
        history = "held" if gate[0] > VDD / 2 else "moved"
        seen.add(history)
        level_at = lambda t: np.interp(t, time, gate)
        assert level_at(rises[0]) == pytest.approx(VDD if history == "held" else 0, abs=1e-3)
        moved = earlier + constraint.HISTORY_MOVE + constraint.FAST_RAMP
        assert level_at(moved + 1e-12) == pytest.approx(VDD, abs=1e-3)
        if history == "moved":
            assert level_at(moved - constraint.FAST_RAMP - 1e-12) == pytest.approx(0, abs=1e-3)
    assert seen == {"held", "moved"}

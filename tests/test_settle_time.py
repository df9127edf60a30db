"""The settle time of the setup and hold decks: a hold searched with the deck's settle time agrees with one
searched 2 ns after the side pins and the constrained pin's old level move.

sdfxtp_1 D, hold rise, at CLK 0.01 ns and D 0.01 ns, is the point where the old level settles last
(signoff/pending, scope:settle). Each figure is the largest over the pin's polarities and stored values, as
the written table takes it.
"""

import pytest

from jetskew.checks.between_points import bound_ps
from jetskew.decks import constraint
from jetskew.runs import runner, sets

KEY = "sky130_fd_sc_hd__sdfxtp_1/D"
SETTLED = 2e-9


@pytest.fixture(scope="module")
def setting():
    kit, _ = sets.setup([KEY.split("/")[0]], "tt")
    return constraint.ConstraintBench(KEY, kit), kit


def corner_hold(bench, kit, side_setup, monkeypatch, cache):
    """The hold rise (ns) at the fastest corner of the grid with the given settle time (s), the largest polarity."""
    rows, columns = bench.grid["index_1"], bench.grid["index_2"]
    assert (rows[0], columns[0]) == (0.01, 0.01)
    point = constraint.ConstraintPoint("g00", rows[0], columns[0])
    cases = [constraint.Case("hold", "rise", polarity, point) for polarity in bench.polarities]
    monkeypatch.setattr(constraint, "SIDE_SETUP", side_setup)
    deck = bench.deck(f"settle.{side_setup * 1e9:g}ns", cases, kit["nominal_section"], 1,
                      f"D hold rise at g00, {side_setup * 1e9:g} ns to settle")
    assert f"let settled = {constraint.SIDE_MOVE + constraint.FAST_RAMP + side_setup:.9g}" in deck.text
    result = runner.run_deck(deck, cache=cache)
    assert not result["failures"], result["failures"]
    values = [result["values"][name] for name in deck.measures if not name.endswith(constraint.TRANSIENTS)]
    assert len(values) == len(bench.polarities)
    return max(values) * 1e9


@pytest.mark.xfail(strict=True, reason="listed miss: signoff/pending scope:settle:sky130_fd_sc_hd__sdfxtp_1/D")
def test_the_hold_at_the_fastest_corner_does_not_move_when_the_old_level_settles_longer(setting, monkeypatch,
                                                                                        tmp_path):
    bench, kit = setting
    deck_time = constraint.SIDE_SETUP
    deck_value = corner_hold(bench, kit, deck_time, monkeypatch, tmp_path)
    settled_value = corner_hold(bench, kit, SETTLED, monkeypatch, tmp_path)
    error_ps = (deck_value - settled_value) * 1e3
    assert abs(error_ps) <= bound_ps(settled_value), (
        f"hold rise {deck_value * 1e3:.2f} ps with {deck_time * 1e9:g} ns to settle against "
        f"{settled_value * 1e3:.2f} ps with {SETTLED * 1e9:g} ns: {error_ps:+.2f} ps, bound "
        f"{bound_ps(settled_value):.2f} ps")

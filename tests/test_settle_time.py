"""The settle time of the setup and hold decks: a hold searched with the deck's settle time agrees with one
searched 2 ns after the side pins and the constrained pin's old level move.

sdfxtp_1 D, hold rise, at CLK 0.01 ns and D 0.01 ns, is the point where the old level settles last
(doc/design_review.rst, W3). Each figure is the largest over the pin's polarities and stored
values, as the written table takes it.
"""

import pytest

from jetskew.checks.between_points import bound_ps
from jetskew.decks import constraint
from jetskew.runs import dataset, runner, sets

KEY = "sky130_fd_sc_hd__sdfxtp_1/D"
SETTLED = 2e-9


@pytest.fixture(scope="module")
def setting():
    kit, _ = sets.setup([KEY.split("/")[0]], "tt")
    return kit, constraint.ConstraintBench(KEY, kit)


def corner_hold(kit, side_setup, cache):
    """The hold rise (ns) at the fastest corner of the grid with the given settle time (s), the largest polarity."""
    bench = constraint.ConstraintBench(KEY, kit, side_setup=side_setup)
    rows, columns = bench.grid["index_1"], bench.grid["index_2"]
    assert (rows[0], columns[0]) == (0.01, 0.01)
    point = constraint.ConstraintPoint("g00", rows[0], columns[0])
    cases = [constraint.Case("hold", "rise", polarity, point) for polarity in bench.polarities]
    deck = bench.deck(f"settle.{side_setup * 1e9:g}ns", cases, kit["nominal_section"], 1,
                      f"D hold rise at g00, {side_setup * 1e9:g} ns to settle")
    assert f"let settled = {constraint.SIDE_MOVE + constraint.FAST_RAMP + side_setup:.9g}" in deck.text
    result = runner.run_deck(deck, cache=cache)
    assert not result["failures"], result["failures"]
    values = [result["values"][name] for name in deck.measures if not name.endswith(constraint.TRANSIENTS)]
    assert len(values) == len(bench.polarities)
    return max(values) * 1e9


@pytest.fixture(scope="module")
def holds(setting, tmp_path_factory):
    kit, _ = setting
    cache = tmp_path_factory.mktemp("cache")
    return corner_hold(kit, constraint.SIDE_SETUP, cache), corner_hold(kit, SETTLED, cache)


def test_the_committed_table_is_the_hold_of_the_deck_settle_time(setting, holds):
    """A deck of its own gives the committed nominal value of the table's polarity, so the table was searched
    with the settle time of the decks."""
    _, bench = setting
    nominal = dataset.read_frame(dataset.pin_data_path("tt", "nominal", KEY))
    chosen = constraint.chosen_nominal(bench, nominal).set_index("measure")
    assert chosen.loc["d_hold_rise_g00", "value"] == pytest.approx(holds[0], abs=1e-9)


def test_the_hold_at_the_fastest_corner_does_not_move_when_the_old_level_settles_longer(holds):
    deck_value, settled_value = holds
    error_ps = (deck_value - settled_value) * 1e3
    assert abs(error_ps) <= bound_ps(settled_value), (
        f"hold rise {deck_value * 1e3:.2f} ps with {constraint.SIDE_SETUP * 1e9:g} ns to settle against "
        f"{settled_value * 1e3:.2f} ps with {SETTLED * 1e9:g} ns: {error_ps:+.2f} ps, bound "
        f"{bound_ps(settled_value):.2f} ps")

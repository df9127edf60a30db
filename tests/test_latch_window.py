"""The latch's data edge sits far enough ahead of GATE that an earlier edge does not move GATE to Q."""

from dataclasses import replace

import pytest

from jetskew.config import load_config
from jetskew.decks.points import grid_points
from jetskew.decks.testbench import Testbench as CellTestbench, cell_testbench
from jetskew.runs import runner, sets

CELL = "sky130_fd_sc_hd__dlxtp_1"
LABELS = ("g00", "g03")
EARLIER_NS = 2.0
# what an earlier data edge may change, in ns
LIMIT = 1e-4


class EarlierData(CellTestbench):
    """D moves 2 ns further ahead of the second and third GATE rises; the low phase grows to make room."""

    def window(self, point):
        window = super().window(point)
        return replace(window, period=window.period + EARLIER_NS, stop=window.stop + 2 * EARLIER_NS)


@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    kit, samples = sets.setup([CELL], "tt")
    cells = load_config("cells.toml")
    points = [p for p in grid_points(cell_testbench(CELL, kit).grid) if p.label in LABELS]
    section = kit["nominal_section"]
    cache = tmp_path_factory.mktemp("latch_cache")
    results = {}
    for name, bench in (("shipped", CellTestbench(CELL, kit, cells)), ("earlier", EarlierData(CELL, kit, cells))):
        deck = bench.deck(f"{CELL}.latch_window.{name}", points, section, 1, f"latch data lead, {name}")
        result = runner.run_deck(deck, cache=cache)
        assert result["failures"] == {}, result["failures"]
        results[name] = result["values"]
    return results


def test_earlier_data_edge_is_really_earlier():
    kit, _ = sets.setup([CELL], "tt")
    cells = load_config("cells.toml")
    point = grid_points(cell_testbench(CELL, kit).grid)[0]
    shipped = CellTestbench(CELL, kit, cells).window(point)
    earlier = EarlierData(CELL, kit, cells).window(point)
    assert earlier.second - earlier.data_edge == pytest.approx(shipped.second - shipped.data_edge + EARLIER_NS)
    assert earlier.third - (earlier.data_edge + earlier.period) == pytest.approx(
        shipped.third - (shipped.data_edge + shipped.period) + EARLIER_NS)


@pytest.mark.parametrize("label", LABELS)
@pytest.mark.parametrize("edge", ("rise", "fall"))
def test_gate_to_q_does_not_move(delays, label, edge):
    name = f"js_gate_q_delay_{edge}_{label}"
    shipped, earlier = delays["shipped"][name], delays["earlier"][name]
    assert abs(earlier - shipped) * 1e9 < LIMIT, f"{name}: {shipped * 1e12:.3f} ps, {earlier * 1e12:.3f} ps with D earlier"

import pytest

from jetskew.runs import bench, dataset, runner
from jetskew.decks.netlist import parameters_of

CELL = "sky130_fd_sc_hd__dfxtp_4"
KEY = "sky130_fd_sc_hd__dfxtp_4/D"


class Pool:
    workers = 2
    batch = 8


def canned(decks, transients):
    """One result per deck: every search takes transients(deck, measure) transients, one core-second per search."""
    results = []
    for deck in decks:
        values = {m: float(transients(deck, m)) if m.endswith(dataset.TRANSIENTS) else 1e-10 for m in deck.measures}
        searches = sum(1 for m in deck.measures if m.endswith(dataset.TRANSIENTS))
        readback = {f"{d.instance}.{p}": 0.0 for d in deck.devices for p in parameters_of(d)}
        results.append({"name": deck.name, "hash": "x", "seed": deck.seed, "values": values, "failures": {},
                        "readback": readback, "core_seconds": float(max(searches, 1))})
    return results


@pytest.fixture
def no_ngspice(monkeypatch):
    monkeypatch.setattr(runner, "ngspice_version", lambda: "ngspice-45")


def test_search_cost_by_hand(monkeypatch, capsys, no_ngspice):
    # seed 1 takes 8 transients per search, seed 2 takes 8 except two searches of 20
    def transients(deck, measure):
        slow = ("js_d_setup_rise_g11_transients", "js_d_setup_fall_g11_transients")
        return 20 if deck.seed == 2 and measure in slow else 8

    monkeypatch.setattr(bench, "fresh_results", lambda decks, pool: canned(decks, transients))
    assert bench.search_cost([CELL], "tt", Pool(), 2, [KEY]) == 0
    row = [line for line in capsys.readouterr().out.splitlines() if line.startswith(f"| {KEY}")][0]
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    # 80 searches per sample, mean (158 * 8 + 2 * 20) / 160 = 8.15, 99th percentile at rank 0.99 * 159 = 157.41
    # of the sorted counts, 8 + 0.41 * 12 = 12.92; 80 core-seconds per sample, 200 samples = 4.4 core-hours
    assert cells[1:] == ["80", "8.15", "12.92", "20", "80.0", "4.4"]


def test_deck_layouts_builds_and_compares_its_decks(monkeypatch, capsys, no_ngspice):
    monkeypatch.setattr(bench, "fresh_results", lambda decks, pool: canned(decks, lambda deck, m: 0))
    assert bench.deck_layouts(CELL, "tt", Pool(), 1) == 0
    assert "largest difference between the two: 0.0000 ps" in capsys.readouterr().out


def test_a_failed_bench_deck_fails(monkeypatch, no_ngspice):
    monkeypatch.setattr(runner, "forget", lambda decks: None)

    class Failing(Pool):
        def run(self, decks, progress=True):
            return [{"name": deck.name, "failures": {"ngspice": "exit 1"}} for deck in decks]

    with pytest.raises(RuntimeError, match="bench decks failed"):
        bench.fresh_results(bench_decks(), Failing())


def bench_decks():
    from jetskew.decks import testbench
    from jetskew.runs.sets import setup

    kit, samples = setup([CELL], "tt")
    return testbench.sample_decks(testbench.cell_testbench(CELL, kit), samples, "reference", [1])

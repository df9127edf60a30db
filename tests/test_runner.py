import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jetskew.decks import netlist
from jetskew.runs import runner
from jetskew.decks.netlist import Deck, Device

CASES = Path(__file__).parent / "cases"
MEASURES = ["js_clk_q_delay_fall_g00", "js_clk_q_delay_rise_g00"]
DEVICES = [Device("x0", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15),
           Device("x1", "sky130_fd_pr__special_nfet_01v8", 0.36, 0.15)]


def test_failed_measure_is_recorded_without_value():
    values, failures, readback = runner.parse_output((CASES / "measure_failed_ngspice_output.txt").read_text(), MEASURES, DEVICES)
    assert values == {"js_clk_q_delay_fall_g00": 3.323049e-10}
    assert "js_clk_q_delay_rise_g00" not in values
    assert "out of interval" in failures["js_clk_q_delay_rise_g00"]
    assert readback == {"x0.delvto": -4.01828e-02, "x1.vth0": -0.294733, "x1.toxe": 4.15553e-09, "x1.voff": -0.21276}


def test_garbled_line_fails_parse():
    with pytest.raises(runner.ParseError):
        runner.parse_output((CASES / "garbled_ngspice_output.txt").read_text(), MEASURES)


def test_missing_readback_is_a_failure():
    output = "js_clk_q_delay_fall_g00 = 1e-10\njs_clk_q_delay_rise_g00 = 1e-10\n"
    _, failures, _ = runner.parse_output(output, MEASURES, DEVICES)
    assert set(failures) == {"readback:x0.delvto", "readback:x1.vth0", "readback:x1.toxe", "readback:x1.voff"}


def test_unexpected_and_repeated_measures_fail():
    with pytest.raises(runner.ParseError):
        runner.parse_output("js_other = 1e-10\n", MEASURES)
    with pytest.raises(runner.ParseError):
        runner.parse_output("js_clk_q_delay_fall_g00 = 1e-10\njs_clk_q_delay_fall_g00 = 2e-10\n", MEASURES)


def test_cache_key_follows_included_files(tmp_path):
    inner = tmp_path / "inner.spice"
    outer = tmp_path / "outer.spice"
    inner.write_text("* models\n")
    outer.write_text(f".include {inner.name}\n")
    deck = f"* title\n.include \"{outer}\"\n.end\n"
    first = runner.cache_key(deck)
    runner.forget_files()
    inner.write_text("* models, changed\n")
    assert runner.cache_key(deck) != first
    runner.forget_files()


def test_cache_key_does_not_depend_on_checkout_folder(tmp_path, monkeypatch):
    # one checkout folder sorts before the kit folder and one after it; the key must not follow
    kit_root = tmp_path / "pdk"
    (kit_root / "models").mkdir(parents=True)
    (kit_root / "models" / "device.spice").write_text("* device models\n")
    deck = ".include \"$PDK_ROOT/models/device.spice\"\n.include \"$ROOT/build/cell.spice\"\n.end\n"
    keys = []
    for folder in ("0checkout", "zcheckout"):
        root = tmp_path / folder
        (root / "build").mkdir(parents=True)
        (root / "build" / "cell.spice").write_text("* cell netlist\n")
        monkeypatch.setattr(netlist, "ROOT", root)
        monkeypatch.setattr(netlist, "pdk_root", lambda: kit_root)
        keys.append(runner.cache_key(deck))
    runner.forget_files()
    assert keys[0] == keys[1]


def test_missing_include_fails(tmp_path):
    with pytest.raises(runner.RunError):
        runner.cache_key(f".include \"{tmp_path / 'absent.spice'}\"\n")


def test_interrupted_write_leaves_no_entry(tmp_path, monkeypatch):
    deck = Deck("broken", "cell", f"* title\n.end\n", ["js_a"])

    def interrupted(*args, **kwargs):
        raise KeyboardInterrupt

    monkeypatch.setattr(runner.json, "dumps", interrupted)
    monkeypatch.setattr(runner.subprocess, "run",
                        lambda *a, **k: type("P", (), {"stdout": "js_a = 1e-10\n", "stderr": "", "returncode": 0})())
    with pytest.raises(KeyboardInterrupt):
        runner.run_deck(deck, cache=tmp_path)
    assert list(tmp_path.glob("*.json")) == []


def test_failed_run_is_not_cached(tmp_path, monkeypatch):
    deck = Deck("failing", "cell", "* title\n.end\n", ["js_a"])
    monkeypatch.setattr(runner.subprocess, "run",
                        lambda *a, **k: type("P", (), {"stdout": "Error: measure js_a failed\n", "stderr": "",
                                                       "returncode": 0})())
    result = runner.run_deck(deck, cache=tmp_path)
    assert result["values"] == {}
    assert "js_a" in result["failures"]
    assert list(tmp_path.glob("*.json")) == []


def test_threads_of_one_process_keep_their_own_decks(tmp_path, monkeypatch):
    runner.ngspice_version()
    both_written = threading.Barrier(2, timeout=10)

    def ngspice(command, **kwargs):
        both_written.wait()
        value = "1e-10" if "* first" in Path(command[-1]).read_text() else "2e-10"
        return type("P", (), {"stdout": f"js_a = {value}\n", "stderr": "", "returncode": 0})()

    monkeypatch.setattr(runner.subprocess, "run", ngspice)
    monkeypatch.setattr(runner, "cache_folder", lambda: tmp_path)
    deck_list = [Deck("first", "cell", "* first\n.end\n", ["js_a"]), Deck("second", "cell", "* second\n.end\n", ["js_a"])]
    with ThreadPoolExecutor(max_workers=2) as executor:
        results = runner.run_decks(deck_list, executor, progress=False)
    assert [r["values"]["js_a"] for r in results] == [1e-10, 2e-10]


@pytest.mark.parametrize("stdout, reason", [("Error: measure js_a failed\n", "js_a"), ("js_a = garbled\n", "parse")])
def test_failed_deck_and_log_are_kept(tmp_path, monkeypatch, stdout, reason):
    monkeypatch.setattr(runner, "BUILD", tmp_path / "build")
    monkeypatch.setattr(runner.subprocess, "run",
                        lambda *a, **k: type("P", (), {"stdout": stdout, "stderr": "", "returncode": 0})())
    failing = Deck("cell.reference.7", "cell", "* failing sample\n.end\n", ["js_a"])
    result = runner.run_deck(failing, cache=tmp_path / "cache")
    assert reason in result["failures"]
    kept = tmp_path / "build" / "runs" / "failed" / "cell.reference.7"
    assert (kept / "deck.sp").read_text() == "* failing sample\n.end\n"
    assert (kept / "deck.log").read_text() == stdout

    # the next deck of the worker overwrites its folder, not the kept copy
    monkeypatch.setattr(runner.subprocess, "run",
                        lambda *a, **k: type("P", (), {"stdout": "js_a = 1e-10\n", "stderr": "", "returncode": 0})())
    passing = Deck("cell.reference.8", "cell", "* passing sample\n.end\n", ["js_a"])
    assert runner.run_deck(passing, cache=tmp_path / "cache")["failures"] == {}
    assert (kept / "deck.sp").read_text() == "* failing sample\n.end\n"
    assert sorted(p.name for p in kept.parent.iterdir()) == ["cell.reference.7"]


def test_only_decks_without_a_matching_committed_row_run_again():
    import pandas as pd

    decks = [Deck(f"cell.reference.{seed}", "cell", f"* seed {seed}\n.end\n", ["js_a"], seed=seed) for seed in (1, 2, 3)]
    assert runner.still_to_run(decks, None, "seed", lambda deck: deck.seed) == decks
    committed = pd.DataFrame({"seed": [1, 2], "deck_hash": [runner.cache_key(decks[0].text), "another deck"]})
    left = runner.still_to_run(decks, committed, "seed", lambda deck: deck.seed)
    assert [deck.seed for deck in left] == [2, 3]
    by_name = committed.assign(deck=[decks[0].name, decks[1].name])
    assert runner.still_to_run(decks, by_name, "deck", lambda deck: deck.name) == decks[1:]

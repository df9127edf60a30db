import pandas as pd
import pytest

from jetskew import cli, fitcheck
from jetskew.tables import MomentTable

CELL = "sky130_fd_sc_hd__dfxtp_4"


def table(excluded):
    return MomentTable("clk_q", "delay", "rise", ["g00"], [0.01], [0.0005], pd.DataFrame(), excluded)


def off_grid(passed):
    return pd.DataFrame([{"point": "u0", "quantity": "delay", "edge": "rise", "error_ps": 3.0, "error_pct": 1.0,
                          "bound_ps": 2.0, "pass": passed}])


REFERENCE = pd.DataFrame({"seed": [1, 2], "failures": ["", ""]})
# a fit with every arc passing
FIT = fitcheck.CellFit(None, None, None, pd.DataFrame({"arc": ["clk_q"]}), None, {})


@pytest.fixture
def pending(monkeypatch):
    keys = set()
    monkeypatch.setattr(cli, "pending_keys", lambda: keys)
    return keys


def test_left_out_table_must_stand_in_pending(pending):
    moment_list = [table({"g00": "LVF std_dev between points +2.10 ps"})]
    problems = cli.check_gates(CELL, off_grid(True), moment_list, REFERENCE, FIT)
    assert len(problems) == 1 and f"scope:lvf:{CELL}/clk_q_delay_rise" in problems[0]
    pending.add(f"scope:lvf:{CELL}/clk_q_delay_rise")
    assert cli.check_gates(CELL, off_grid(True), moment_list, REFERENCE, FIT) == []


def test_nominal_miss_fails_even_when_listed(pending):
    pending.add(f"scope:lvf:{CELL}/clk_q_delay_rise")
    problems = cli.check_gates(CELL, off_grid(False), [table({})], REFERENCE, FIT)
    assert len(problems) == 1 and "off-grid" in problems[0]


def test_failed_sample_must_stand_in_pending(pending):
    reference = pd.DataFrame({"seed": [1, 2], "failures": ["", "js_clk_q_delay_rise_g00: out of interval"]})
    problems = cli.check_gates(CELL, off_grid(True), [table({})], reference, FIT)
    assert len(problems) == 1 and "seed 2" in problems[0]
    pending.add(f"scope:runs:{CELL}/reference")
    assert cli.check_gates(CELL, off_grid(True), [table({})], reference, FIT) == []


def test_missing_pending_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(cli.decks, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        cli.pending_keys()


def test_merge_fails_when_a_cell_library_is_missing(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    (tmp_path / "lib" / "tt" / "cells").mkdir(parents=True)
    (tmp_path / "lib" / "tt" / "cells" / f"{CELL}.lib").write_text('library ("x") {\n    cell ("c") {\n    }\n}\n')
    arguments = cli.argparse.Namespace(corner="tt", cells=[CELL, "sky130_fd_sc_hd__dlxtp_1"])
    assert cli.command_merge(arguments) == 1
    assert "sky130_fd_sc_hd__dlxtp_1" in capsys.readouterr().out
    assert not (tmp_path / "lib" / "tt" / "merged").exists()


def test_fit_miss_must_stand_in_pending(pending):
    missing = fitcheck.CellFit(None, None, None, pd.DataFrame({"arc": ["clk_q"]}), None,
                               {("clk_q", "delay", "rise"): "paired std_dev at g53: +1.100 ps, bound 1.000 ps"})
    problems = cli.check_gates(CELL, off_grid(True), [table({})], REFERENCE, missing)
    assert len(problems) == 1 and f"scope:fit:{CELL}/clk_q_delay_rise" in problems[0]
    pending.add(f"scope:fit:{CELL}/clk_q_delay_rise")
    assert cli.check_gates(CELL, off_grid(True), [table({})], REFERENCE, missing) == []

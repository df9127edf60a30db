import pandas as pd
import pytest

from jetskew.checks import fit as fitcheck
from jetskew.checks.pending import cell_problems, pending_keys
from jetskew.stats.tables import MomentTable
from jetskew.views import write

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
def pending():
    return set()


def check(off_grid_rows, moment_list, reference, cell_fit, pending):
    return cell_problems(CELL, off_grid_rows, moment_list, reference, cell_fit, [], pending)


def test_left_out_table_must_stand_in_pending(pending):
    moment_list = [table({"g00": "LVF std_dev between points +2.10 ps"})]
    problems = check(off_grid(True), moment_list, REFERENCE, FIT, pending)
    assert len(problems) == 1 and f"scope:lvf:{CELL}/clk_q_delay_rise" in problems[0]
    pending.add(f"scope:lvf:{CELL}/clk_q_delay_rise")
    assert check(off_grid(True), moment_list, REFERENCE, FIT, pending) == []


def test_nominal_miss_fails_even_when_listed(pending):
    pending.add(f"scope:lvf:{CELL}/clk_q_delay_rise")
    problems = check(off_grid(False), [table({})], REFERENCE, FIT, pending)
    assert len(problems) == 1 and "off-grid" in problems[0]


def test_failed_sample_must_stand_in_pending(pending):
    reference = pd.DataFrame({"seed": [1, 2], "failures": ["", "js_clk_q_delay_rise_g00: out of interval"]})
    problems = check(off_grid(True), [table({})], reference, FIT, pending)
    assert len(problems) == 1 and "seed 2" in problems[0]
    pending.add(f"scope:runs:{CELL}/reference")
    assert check(off_grid(True), [table({})], reference, FIT, pending) == []


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pending_keys(tmp_path / "signoff" / "pending")


def test_merge_fails_when_a_cell_library_is_missing(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(write, "BUILD", tmp_path)
    (tmp_path / "lib" / "tt" / "cells").mkdir(parents=True)
    (tmp_path / "lib" / "tt" / "cells" / f"{CELL}.lib").write_text('library ("x") {\n    cell ("c") {\n    }\n}\n')
    assert write.merge([CELL, "sky130_fd_sc_hd__dlxtp_1"], "tt") == 1
    assert "sky130_fd_sc_hd__dlxtp_1" in capsys.readouterr().out
    assert not (tmp_path / "lib" / "tt" / "merged").exists()


def test_fit_miss_must_stand_in_pending(pending):
    missing = fitcheck.CellFit(None, None, None, pd.DataFrame({"arc": ["clk_q"]}), None,
                               {("clk_q", "delay", "rise"): "paired std_dev at g53: +1.100 ps, bound 1.000 ps"})
    problems = check(off_grid(True), [table({})], REFERENCE, missing, pending)
    assert len(problems) == 1 and f"scope:fit:{CELL}/clk_q_delay_rise" in problems[0]
    pending.add(f"scope:fit:{CELL}/clk_q_delay_rise")
    assert check(off_grid(True), [table({})], REFERENCE, missing, pending) == []

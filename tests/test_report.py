import json

import pandas as pd
import pytest

from jetskew.views.reports import figures_table

CELL = "sky130_fd_sc_hd__dfxtp_4"


def write_build(folder, first, second):
    moments = folder / "moments" / "tt"
    moments.mkdir(parents=True)
    pd.DataFrame([{"point": "u0", "quantity": "delay", "edge": "rise", "error_ps": first, "error_pct": first / 10,
                   "bound_ps": 2.0},
                  {"point": "u1", "quantity": "slew", "edge": "fall", "error_ps": second, "error_pct": second / 10,
                   "bound_ps": 2.0}]).to_csv(moments / f"{CELL}.off_grid.csv", index=False)
    pd.DataFrame([{"point": "u0", "quantity": "delay", "edge": "rise", "figure": "std_dev", "error_ps": first,
                   "bound_ps": 2.0, "gated": True, "pass": abs(first) <= 2.0},
                  {"point": "u1", "quantity": "slew", "edge": "fall", "figure": "late_sigma", "error_ps": second,
                   "bound_ps": 2.0, "gated": True, "pass": abs(second) <= 2.0},
                  {"point": "u1", "quantity": "slew", "edge": "fall", "figure": "skewness", "error_ps": None,
                   "bound_ps": None, "gated": False, "pass": None}]).to_csv(moments / f"{CELL}.lvf_off_grid.csv",
                                                                             index=False)
    pd.DataFrame([{"arc": "clk_q", "quantity": "delay", "edge": "rise", "transition": 0.01, "load": 0.0005}]) \
        .to_csv(moments / f"{CELL}.csv", index=False)
    report = folder / "report.json"
    report.write_text(json.dumps({"name": "jetskew", "verdict": "PASS",
                                  "checks": {"reference": {"items": [{"text": "2.5 % (at most 10)"}]}}}))
    return report


@pytest.mark.parametrize("first, second, worst", [(0.5, -2.1, "u1"), (-2.1, 0.5, "u0")])
def test_worst_row_is_taken_in_either_order(tmp_path, first, second, worst):
    report = write_build(tmp_path, first, second)
    frames = {CELL: pd.DataFrame({"seed": [1, 2], "failures": ["", "js_x: out of interval"]})}
    row = figures_table([CELL], "tt", tmp_path, frames, report).splitlines()[2]
    assert row.count(f"at {worst}") == 2
    assert "| 2 | 1 |" in row
    assert ("slew fall" if worst == "u1" else "delay rise") in row.split("|")[-2]


def test_missing_signoff_report_fails(tmp_path):
    write_build(tmp_path, 0.5, 0.4)
    frames = {CELL: pd.DataFrame({"seed": [1], "failures": [""]})}
    with pytest.raises(FileNotFoundError):
        figures_table([CELL], "tt", tmp_path, frames, tmp_path / "absent.json")

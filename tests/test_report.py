import json
import re

import numpy as np
import pandas as pd
import pytest

from jetskew import config
from jetskew.kit import load_kit
from jetskew.stats import tables
from jetskew.views import write
from jetskew.views.reports import LVF_FIGURES, constraint_detail, constraint_report, figures_table, worst_lvf

CELL = "sky130_fd_sc_hd__dfxtp_4"
# a row of a check, edge and point, or of an unseen point, as only the detail prints them
POINT_ROW = re.compile(r"^\| ((setup|hold) \| (rise|fall) \| [gau]\d+|u\d+ \| (setup|hold)) \|")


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
                                  "checks": {"reference": {"items": [{"text": "2.5 % (at most 10)"}]},
                                             "goals": {"items": [{"name": "kit_median_error_tt_constraints_pct",
                                                                  "status": "pass", "text": "15.3 (at most 20)"}]}}}))
    return report


@pytest.mark.parametrize("first, second, worst", [(0.5, -2.1, "u1"), (-2.1, 0.5, "u0")])
def test_worst_row_is_taken_in_either_order(tmp_path, first, second, worst):
    report = write_build(tmp_path, first, second)
    frames = {CELL: pd.DataFrame({"seed": [1, 2], "failures": ["", "js_x: out of interval"]})}
    row = figures_table([CELL], "tt", tmp_path, frames, report).splitlines()[2]
    assert row.count(f"at {worst}") == 2
    assert "| 2 | 1 |" in row
    assert ("slew fall" if worst == "u1" else "delay rise") in row.split("|")[-2]


def test_the_constraint_goal_is_printed_and_a_report_without_it_fails(tmp_path):
    report = write_build(tmp_path, 0.5, 0.4)
    frames = {CELL: pd.DataFrame({"seed": [1], "failures": [""]})}
    assert "a goal of the same run: 15.3 (at most 20) (pass)." in figures_table([CELL], "tt", tmp_path, frames, report)
    content = json.loads(report.read_text())
    content["checks"]["goals"]["items"] = []
    report.write_text(json.dumps(content))
    with pytest.raises(KeyError, match="kit_median_error_tt_constraints_pct"):
        figures_table([CELL], "tt", tmp_path, frames, report)


def test_missing_signoff_report_fails(tmp_path):
    write_build(tmp_path, 0.5, 0.4)
    frames = {CELL: pd.DataFrame({"seed": [1], "failures": [""]})}
    with pytest.raises(FileNotFoundError):
        figures_table([CELL], "tt", tmp_path, frames, tmp_path / "absent.json")


# Setup and hold reports

@pytest.fixture(scope="module")
def pins():
    kit = load_kit(config.BUILD, [CELL], corner="tt")
    pins = write.read_inputs([CELL], "tt", kit)[CELL].pins
    write.cell_constraints(pins, config.load_config("samples.toml"))
    return pins


def test_committed_report_is_short_and_the_detail_long(pins):
    report = constraint_report(CELL, "tt", pins)
    detail = constraint_detail(CELL, "tt", pins)
    sections = [f"# {CELL} at tt: setup and hold", "| D | 200 samples, 0 failed |", "least passing multiple",
                f"`build/reports/tt/{CELL}.constraints.md`", "## D, related CLK", "Nominal: 160 searches",
                "Polarities: qold", "hold (hold_rising), D fall:", "Reference: 200 samples",
                "| check | edge | polarity taken | output holds |",
                *(f"{title}:" for _, title in LVF_FIGURES), "Search cost: 16000 searches"]
    for section in sections:
        assert section in report, section
    assert "| setup | rise | qold 20 | what the old level stores |" in report
    assert len(report.splitlines()) < len(detail.splitlines())
    assert not [line for line in report.splitlines() if POINT_ROW.match(line)]
    assert len([line for line in detail.splitlines() if POINT_ROW.match(line)]) == 80 + 64 + 64
    assert "Both polarities at every point" in detail and "Both polarities at every point" not in report
    assert detail.splitlines()[0].startswith(f"Detail of `reports/tt/{CELL}.constraints.md`")
    assert constraint_report(CELL, "tt", pins) == report


def errors_frame(first, second):
    """Two gated rows of setup rise, a skewness row and a larger miss of hold fall."""
    rows = [("u0", "setup", "rise", "std_dev", first[0], first[1], True),
            ("u1", "setup", "rise", "late_sigma", second[0], second[1], True),
            ("u1", "setup", "rise", "skewness", np.nan, np.nan, False),
            ("u2", "hold", "fall", "mean_shift", 2.4, 2.0, True)]
    frame = pd.DataFrame(rows, columns=["point", "quantity", "edge", "figure", "error_ps", "bound_ps", "gated"])
    frame["pass"] = frame["error_ps"].abs() <= frame["bound_ps"]
    return frame


@pytest.mark.parametrize("order", [0, 1])
def test_worst_lvf_figure_is_the_largest_share_of_its_bound(order):
    # the larger error has the smaller share of its bound
    rows = [(3.0, 4.0), (-1.8, 2.0)]
    if order:
        rows.reverse()
    errors = errors_frame(*rows)
    worst = worst_lvf(errors, "setup", "rise")
    assert (worst["error_ps"], worst["bound_ps"]) == (-1.8, 2.0)
    assert worst["point"] == ("u1" if order == 0 else "u0")
    assert worst_lvf(errors)["figure"] == "mean_shift"
    assert worst_lvf(errors, "hold", "rise") is None


def test_a_pin_without_reference_renders(pins):
    pin = dict(pins[0], reference=None, lvf_errors=None)
    pin["arcs"] = tables.constraint_arcs(pin["bench"], pin["nominal"])
    report = constraint_report(CELL, "tt", [pin])
    detail = constraint_detail(CELL, "tt", [pin])
    assert "| D | nominal only, no reference set yet | | | |" in report
    for text in (report, detail):
        assert "No reference set yet" in text
        assert "setup (setup_rising), D rise:" in text
        assert "Search cost" not in text and "Std dev (ps)" not in text
    assert "Both polarities at every point" in detail


def test_failed_samples_show_as_a_count_and_leave_the_table_out(pins):
    pin = dict(pins[0], reference=pins[0]["reference"].copy())
    pin["reference"].loc[[3, 7], "d_hold_fall_g11"] = np.nan
    pin["reference"].loc[[3, 7], "failures"] = "search js_d_hold_fall_g11 failed"
    write.cell_constraints([pin], config.load_config("samples.toml"))
    report = constraint_report(CELL, "tt", [pin])
    assert "| D | 200 samples, 2 failed | setup rise, setup fall, hold rise | hold fall |" in report
    assert "| not checked | | | | | left out, samples failed at 1 point |" in report
    assert report.count("| 0.5 | 0.5 |") == len(LVF_FIGURES)
    assert report.count(" | 2 failed |") == len(LVF_FIGURES)


def write_fit_build(folder, std_devs, choice=True, share=0.42):
    """One cell's fit tables: two paired std dev rows with the given errors, one draws row, one choice row."""
    fit_folder = folder / "fit" / "tt"
    fit_folder.mkdir(parents=True)
    key = {"arc": "clk_q", "quantity": "delay", "edge": "rise"}
    paired = [{**key, "point": point, "figure": figure, "error": error, "bound": 1.0 if figure != "skewness" else 0.4,
               "pass": True} for point, error in std_devs for figure in ("mean_shift", "std_dev", "skewness")]
    pd.DataFrame(paired).to_csv(fit_folder / "cell.paired.csv", index=False)
    pd.DataFrame([{**key, "point": "g33", "figure": "std_dev", "error": 0.05, "bound": 0.25, "pass": True}]).to_csv(
        fit_folder / "cell.draws.csv", index=False)
    rows = [{**key, "anchor": "linear", "surface": "spline", "axes": "linear", "share": share, "noise_ps": 0.1,
             "noise_limit_ps": 1 / 3}] if choice else []
    pd.DataFrame(rows, columns=[*key, "anchor", "surface", "axes", "share", "noise_ps", "noise_limit_ps"]).to_csv(
        fit_folder / "cell.choice.csv", index=False)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_figures_take_the_largest_paired_error_in_either_order(tmp_path, order):
    from jetskew.views.reports import fit_figures_table

    write_fit_build(tmp_path, [("g30", 0.2), ("u3", -0.6)][::order])
    row = fit_figures_table(["cell"], "tt", tmp_path).splitlines()[-1]
    assert "| linear, spline, linear | 0.42 | -0.60 at u3 | -0.60 at u3 | -0.600 at u3 | 0.20 | pass |" in row


def test_fit_figures_without_the_choice_row_fail(tmp_path):
    from jetskew.views.reports import fit_figures_table

    write_fit_build(tmp_path, [("g30", 0.2)], choice=False)
    with pytest.raises(KeyError, match="0 choice rows for clk_q delay rise"):
        fit_figures_table(["cell"], "tt", tmp_path)


@pytest.mark.parametrize("share, result", [(1.0, "pass"), (1.001, "miss")])
def test_fit_figures_miss_just_past_the_cross_validation_limit(tmp_path, share, result):
    from jetskew.views.reports import fit_figures_table

    write_fit_build(tmp_path, [("g30", 0.2)], share=share)
    assert fit_figures_table(["cell"], "tt", tmp_path).splitlines()[-1].endswith(f"| {result} |")

import csv
import os
from pathlib import Path

import pytest
from liberty.parser import parse_liberty as parse_with_liberty_parser

from jetskew.checks.pending import pending_keys
from jetskew.checks.staread import design, library, opensta, report, study
from jetskew.checks.staread.formulas import FORMULAS, MATCH_TOLERANCE_NS, predictions
from jetskew.checks.staread.library import Arc, ParseError, StaReadError
from jetskew.checks.staread.opensta import EDGES, MODES, MOVE_TOLERANCE_NS, SUM_TOLERANCE_NS, CheckFigures, CheckReading
from jetskew.checks.staread.run import main
from jetskew.checks.staread.study import ArcRead, WrittenGroup
from jetskew.checks.staread.tables import default_check_point, tables_of, zero_tables

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "sta_read_dfxtp_4_constraints.lib"
SETUP_OUTPUT = CASES / "sta_read_check_setup_normal_output.txt"
HOLD_OUTPUT = CASES / "sta_read_check_hold_skew_normal_output.txt"
CELL = "sky130_fd_sc_hd__dfxtp_4"
SETUP = Arc(CELL, "CLK", "D", "setup_rising", "", 0)
HOLD = Arc(CELL, "CLK", "D", "hold_rising", "", 0)
NLDM = {("rise_constraint", ""), ("fall_constraint", "")}
LVF = {(f"ocv_sigma_{edge}_constraint", side) for edge in EDGES for side in ("early", "late")} | {
    (f"ocv_{kind}_{edge}_constraint", "") for edge in EDGES for kind in ("std_dev", "mean_shift", "skewness")}
# off the grid on both axes, and apart, so that a swap of the axes shows
RELATED = 0.2
CONSTRAINED = 0.8


def tree():
    return library.single_cell(library.read(LIBRARY.read_text()), CELL)


def check_text(check="setup", variables=("related_pin_transition", "constrained_pin_transition"), timing="",
               index_1="0.01, 0.1, 1.0", index_2="0.02, 0.2, 2.0",
               values='"0.10, 0.13, 0.29", "0.17, 0.23, 0.41", "0.50, 0.61, 0.97"'):
    return f"""library (checks) {{
      time_unit : "1ns";
      capacitive_load_unit (1, pf);
      lu_table_template (grid) {{ variable_1 : {variables[0]}; variable_2 : {variables[1]};
        index_1 ("1, 2, 3"); index_2 ("1, 2, 3"); }}
      cell (flop) {{
        ff (IQ, IQ_N) {{ clocked_on : "CLK"; next_state : "D"; }}
        pin (CLK) {{ direction : input; clock : true; }}
        pin (D) {{ direction : input;
          timing () {{ related_pin : "CLK"; timing_type : {check}_rising; {timing}
            rise_constraint (grid) {{ index_1 ("{index_1}"); index_2 ("{index_2}"); values ({values}); }} }} }}
        pin (Q) {{ direction : output; function : "IQ";
          timing () {{ related_pin : "CLK"; timing_type : rising_edge; }} }}
      }}
    }}"""


FLOP_SETUP = Arc("flop", "CLK", "D", "setup_rising", "", 0)


# Arcs and copies

def test_checks_are_arcs_of_their_own():
    found = library.arcs(library.read(LIBRARY.read_text()))
    assert found == [SETUP, HOLD, Arc(CELL, "CLK", "Q", "rising_edge", "", 0)]
    assert [arc.name for arc in found] == ["clk_d_setup", "clk_d_hold", "clk_q"]
    assert [arc.check for arc in found] == ["setup", "hold", None]
    for arc in (SETUP, HOLD):
        timing = library.timing_of(tree(), arc)
        assert library.attribute(timing, "timing_type") == arc.timing_type
        assert set(library.table_groups(timing)) == NLDM | LVF


def test_timing_type_that_is_not_timed_fails_when_it_holds_tables():
    with pytest.raises(StaReadError):
        library.arcs(library.read(check_text(check="recovery")))
    untimed = 'timing () { related_pin : "CLK"; timing_type : non_seq_setup_rising; }\n timing () {'
    text = check_text().replace("timing () {", untimed, 1)
    assert [arc.name for arc in library.arcs(library.read(text))] == ["clk_d_setup", "clk_q"]


def test_sigma_only_copy_keeps_the_constraint_sigma():
    reduced = library.sigma_only(tree(), CELL)
    for arc in (SETUP, HOLD):
        assert set(library.table_groups(library.timing_of(reduced, arc))) == NLDM | {
            key for key in LVF if key[0].startswith("ocv_sigma_")}


def test_opensta_spelling_renames_the_checks_lvf_only():
    original = tree()
    before = library.write(original)
    respelt = library.opensta_spelling(original, SETUP)
    assert {name for name, _ in library.table_groups(library.timing_of(respelt, SETUP))} == {
        "rise_constraint", "fall_constraint"} | {name.replace("_constraint", "_constraiint") for name, _ in LVF}
    assert set(library.table_groups(library.timing_of(respelt, HOLD))) == NLDM | LVF
    assert library.write(original) == before
    with pytest.raises(StaReadError):
        library.opensta_spelling(original, Arc(CELL, "CLK", "Q", "rising_edge", "", 0))


def test_perturbed_check_copy_changes_one_group_only():
    original = tree()
    tables = tables_of(original, HOLD)
    key = ("ocv_sigma_rise_constraint", "early")
    scaled = tables_of(library.read(library.write(library.perturb(original, HOLD, key, "scale"))), HOLD)
    assert (scaled[key].values == 2 * tables[key].values).all()
    assert all((scaled[other].values == tables[other].values).all() for other in tables if other != key)
    assert tables_of(library.read(library.write(library.perturb(original, SETUP, key, "scale"))), HOLD)[key] \
        .values.tolist() == tables[key].values.tolist()


# Design

def test_check_design_keeps_a_clock_gate_enable_pin_free():
    text = check_text().replace("pin (D) { direction : input;", "pin (D) { direction : input; "
                                "clock_gate_enable_pin : true;")
    gate = library.read(text)
    assert design.side_levels(gate, FLOP_SETUP) == {}
    delay = library.arcs(gate)[1]
    assert design.side_levels(gate, delay) == {"D": 1}
    netlist = design.netlist(gate, FLOP_SETUP, {})
    assert "input D;" in netlist and "output" not in netlist and ".Q(" not in netlist


def test_check_design_meets_its_when_and_fails_on_an_output():
    text = check_text(timing='when : "!SCE";').replace("pin (Q)", "pin (SCE) { direction : input; }\n pin (Q)")
    flop = library.read(text)
    arc = library.arcs(flop)[0]
    assert arc == FLOP_SETUP._replace(when="!SCE")
    assert design.side_levels(flop, arc) == {"SCE": 0}
    assert ".SCE(1'b0)" in design.netlist(flop, arc, {"SCE": 0})
    with pytest.raises(StaReadError):
        design.side_levels(flop, arc._replace(when="!SCE & SCE"))
    with pytest.raises(StaReadError):
        design.netlist(flop, arc._replace(output="Q"), {})


# Tables and formulas

def bilinear(point, index_1, index_2, values):
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= point[0])
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= point[1])
    u = (point[0] - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (point[1] - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + (1 - u) * v * values[i][j + 1]
            + u * (1 - v) * values[i + 1][j] + u * v * values[i + 1][j + 1])


def test_constraint_table_axes_are_taken_from_the_template():
    values = [[0.10, 0.13, 0.29], [0.17, 0.23, 0.41], [0.50, 0.61, 0.97]]
    expected = bilinear((0.325, 0.65), [0.01, 0.1, 1.0], [0.02, 0.2, 2.0], values)
    plain = tables_of(library.read(check_text()), FLOP_SETUP)[("rise_constraint", "")]
    swapped = tables_of(library.read(check_text(
        variables=("constrained_pin_transition", "related_pin_transition"), index_1="0.02, 0.2, 2.0",
        index_2="0.01, 0.1, 1.0", values='"0.10, 0.17, 0.50", "0.13, 0.23, 0.61", "0.29, 0.41, 0.97"')), FLOP_SETUP)
    assert plain.at(0.325, 0.65) == pytest.approx(expected, abs=1e-12)
    assert swapped[("rise_constraint", "")].at(0.325, 0.65) == pytest.approx(expected, abs=1e-12)
    # halfway along the first related and the last constrained interval, whichever axis comes first
    assert default_check_point({("rise_constraint", ""): plain}) == pytest.approx((0.055, 1.1), abs=1e-15)
    assert default_check_point(swapped) == pytest.approx((0.055, 1.1), abs=1e-15)


def test_table_at_zero_cannot_be_decided(tmp_path):
    for sign in (1, -1):
        inside = f'"{sign * 0.9 * MOVE_TOLERANCE_NS:.4g}, 0.1, 0.2", "0.3, 0.4, 0.5", "0.6, 0.7, 0.8"'
        past = f'"{sign * 1.1 * MOVE_TOLERANCE_NS:.4g}, 0.1, 0.2", "0.3, 0.4, 0.5", "0.6, 0.7, 0.8"'
        near = tables_of(library.read(check_text(values=inside)), FLOP_SETUP)
        assert zero_tables(near, (0.01, 0.02), MOVE_TOLERANCE_NS) == [("rise_constraint", "")]
        assert zero_tables(near, (0.0101, 0.02), MOVE_TOLERANCE_NS) == []
        assert zero_tables(tables_of(library.read(check_text(values=past)), FLOP_SETUP), (0.01, 0.02),
                           MOVE_TOLERANCE_NS) == []
    # refused before any sta run
    zero = library.read(check_text(values='"0.10, 0.13, 0.29", "0.17, 0.0, 0.41", "0.50, 0.61, 0.97"'))
    with pytest.raises(StaReadError):
        study.read_arc(zero, FLOP_SETUP, tmp_path, (0.1, 0.2))
    assert not (tmp_path / "libraries").exists()


@pytest.mark.parametrize("variables", [("input_net_transition", "total_output_net_capacitance"),
                                       ("related_pin_transition", "total_output_net_capacitance")])
def test_constraint_table_on_a_delay_axis_fails(variables):
    with pytest.raises(StaReadError):
        tables_of(library.read(check_text(variables=variables)), FLOP_SETUP)


def test_constraint_predictions_take_the_plus_sign_and_the_sigma_of_the_check():
    for arc, side, other in ((SETUP, "late", "early"), (HOLD, "early", "late")):
        tables = tables_of(tree(), arc)
        at = {key: table.at(RELATED, CONSTRAINED) for key, table in tables.items()}
        nominal = at[("fall_constraint", "")]
        std_dev = at[("ocv_std_dev_fall_constraint", "")]
        sigma, wrong = at[("ocv_sigma_fall_constraint", side)], at[("ocv_sigma_fall_constraint", other)]
        assert abs(sigma - wrong) > 1e-3 / 3
        predicted = predictions(tables, "constraint", "fall", side, 3.0, RELATED, CONSTRAINED)
        assert predicted["nominal_std_dev"] == pytest.approx(nominal + 3 * std_dev, abs=1e-12)
        assert predicted["nominal_sigma"] == pytest.approx(nominal + 3 * sigma, abs=1e-12)
        assert predicted["skew_symmetric"] == predicted["skew_cornish_fisher"]


# Report parsing

def test_setup_report_is_read():
    reading = opensta.parse_check_report(SETUP_OUTPUT.read_text(), "CLK", "D", "setup")
    assert (reading.mode, reading.quantile) == ("normal", 3.0)
    rise, fall = reading.paths[("setup", "rise")], reading.paths[("setup", "fall")]
    assert (rise.time, rise.required, rise.arrival, rise.slack) == (0.0418, 1.958200097, 0.0, 1.958200097)
    assert fall.time == 0.090700001
    assert (rise.clock_slew, rise.data_slew) == (0.5, 0.010000001)
    assert reading.required == {"rise clock late rise": [1.958200097, 0.0], "rise clock early rise": [-0.0187, 0.0],
                                "rise clock late fall": [1.909300089, 0.0], "rise clock early fall": [-0.0352, 0.0]}
    assert reading.warnings == []


def test_hold_report_with_moments_is_read():
    reading = opensta.parse_check_report(HOLD_OUTPUT.read_text(), "CLK", "D", "hold")
    rise = reading.paths[("hold", "rise")]
    assert (rise.time, rise.required, rise.slack) == (0.024028361, 0.024028361, -0.024028361)
    assert reading.required["rise clock early rise"] == [-0.0187, -0.003137, 0.013001, 0.395875007]
    assert reading.required["rise clock early fall"] == [-0.0352, 0.00344, 0.014283, 0.433275998]


def broken(text, old, new, count=1):
    assert old in text
    return text.replace(old, new, count)


SETUP_TEXT = SETUP_OUTPUT.read_text()
BROKEN = {
    "truncated": (CASES / "sta_read_check_truncated_output.txt").read_text(),
    "no end": broken(SETUP_TEXT, "sta_read end\n", ""),
    "no required section": SETUP_TEXT.split("sta_read required\n")[0] + "sta_read end\n",
    "required garbled": broken(SETUP_TEXT, "-0.018700000[0.000000000]", "-0.018700000[0.0000x]"),
    "required without setup": broken(SETUP_TEXT, ":1.958200097[0.000000000]", ":---"),
    "no paths": SETUP_TEXT.split("sta_read check setup fall\n")[0] + "sta_read check setup fall\nNo paths found.\n\n"
    + "sta_read required\n" + SETUP_TEXT.split("sta_read required\n")[1],
    "section twice": broken(SETUP_TEXT, "sta_read required\n", "sta_read check setup rise\nsta_read required\n"),
    "hold path": broken(SETUP_TEXT, "Path Type: max", "Path Type: min"),
    "garbled setup line": broken(SETUP_TEXT, "-0.041800000    1.958200097   library setup time",
                                 "-0.0418OO000    1.958200097   library setup time"),
    "hold line": broken(SETUP_TEXT, "library setup time", "library hold time"),
    "data pin falls": broken(SETUP_TEXT, "^ timed/D", "v timed/D"),
    "clock pin falls": broken(SETUP_TEXT, "^ timed/CLK", "v timed/CLK"),
    "other start": broken(SETUP_TEXT, "Startpoint: D (", "Startpoint: SCD ("),
    "two slacks": broken(SETUP_TEXT, "1.958200097   slack (MET)\n",
                         "1.958200097   slack (MET)\n                1.958200097   slack (MET)\n"),
    "no mode": broken(SETUP_TEXT, "sta_read mode normal quantile 3.0\n", ""),
}


@pytest.mark.parametrize("case", list(BROKEN))
def test_broken_check_report_fails(case):
    with pytest.raises(ParseError):
        opensta.parse_check_report(BROKEN[case], "CLK", "D", "setup")


def test_report_of_another_pin_or_check_fails():
    with pytest.raises(ParseError):
        opensta.parse_check_report(SETUP_TEXT, "CLK", "SCD", "setup")
    with pytest.raises(ParseError):
        opensta.parse_check_report(SETUP_TEXT, "CLK", "D", "hold")


def test_report_lines_must_add_up():
    # the slack of the rise check, shifted just inside and just past the bound, both ways
    line = "1.958200097   slack (MET)"
    for sign in (1, -1):
        inside = f"{1.958200097 + sign * 0.9 * SUM_TOLERANCE_NS:.9f}   slack (MET)"
        past = f"{1.958200097 + sign * 1.1 * SUM_TOLERANCE_NS:.9f}   slack (MET)"
        opensta.parse_check_report(broken(SETUP_TEXT, line, inside), "CLK", "D", "setup")
        with pytest.raises(ParseError):
            opensta.parse_check_report(broken(SETUP_TEXT, line, past), "CLK", "D", "setup")


# Limits on check readings

def check_reading(time, moments=(1.95, 0.0), check="setup", clock_slew=RELATED, data_slew=CONSTRAINED):
    paths = {(check, edge): CheckFigures(time, 2 - time, 0.0, 2 - time, clock_slew, data_slew) for edge in EDGES}
    return CheckReading("normal", 3.0, paths, {"rise clock late rise": list(moments)}, [])


def test_check_moves_just_past_the_limit_in_both_orders():
    base = 0.0418
    inside, past = MOVE_TOLERANCE_NS * 0.9, MOVE_TOLERANCE_NS * 1.1
    for sign in (1, -1):
        assert opensta.moved(check_reading(base), check_reading(base + sign * inside)) == []
        assert opensta.moved(check_reading(base + sign * inside), check_reading(base)) == []
        assert "setup rise time" in opensta.moved(check_reading(base), check_reading(base + sign * past))
        assert "setup rise time" in opensta.moved(check_reading(base + sign * past), check_reading(base))
    assert opensta.moved(check_reading(base, (1.95, 0.01)), check_reading(base, (1.95, 0.02))) \
        == ["required moments rise clock late rise 1"]
    assert opensta.moved(check_reading(base, (1.95, 0.02)), check_reading(base, (1.95, 0.01))) \
        == ["required moments rise clock late rise 1"]


def test_design_must_time_the_point():
    inside, past = MATCH_TOLERANCE_NS * 0.9, MATCH_TOLERANCE_NS * 1.1
    point = (RELATED, CONSTRAINED)
    for sign in (1, -1):
        study.check_point_is_seen(check_reading(0.04, clock_slew=RELATED + sign * inside), point)
        study.check_point_is_seen(check_reading(0.04, data_slew=CONSTRAINED + sign * inside), point)
        with pytest.raises(StaReadError):
            study.check_point_is_seen(check_reading(0.04, clock_slew=RELATED + sign * past), point)
        with pytest.raises(StaReadError):
            study.check_point_is_seen(check_reading(0.04, data_slew=CONSTRAINED + sign * past), point)
    # the related and constrained transitions swapped
    with pytest.raises(StaReadError):
        study.check_point_is_seen(check_reading(0.04, clock_slew=CONSTRAINED, data_slew=RELATED), point)


def use_row(group, mode, moved, sigma_type="", how="x2", copy="written", **figures):
    return {"copy": copy, "group": group, "sigma_type": sigma_type, "mode": mode, "perturbation": how,
            "moved": moved, **figures}


def arc_read(arc, rows, baselines=None, warnings=None, vanished=None):
    return ArcRead(arc, (RELATED, CONSTRAINED), {}, "clock", baselines or {}, rows, [], warnings or {}, {},
                   vanished or {})


def test_doubled_constraint_must_double_the_scalar_check():
    inside, past = MATCH_TOLERANCE_NS * 0.9, MATCH_TOLERANCE_NS * 1.1
    for arc, time in ((SETUP, 0.0418), (HOLD, -0.0187)):
        side = "late" if arc.check == "setup" else "early"

        def doubled(rise):
            rows = [use_row(f"{edge}_constraint", "scalar", True, **{f"{side}_{edge}_constraint_ns":
                                                                    rise if edge == "rise" else 2 * time})
                    for edge in EDGES]
            base = check_reading(time, check=arc.check)
            return arc_read(arc, rows, {"written": {"scalar": base}})

        for sign in (1, -1):
            study.check_nominal_is_seen(doubled(2 * time + sign * inside), EDGES)
            with pytest.raises(StaReadError):
                study.check_nominal_is_seen(doubled(2 * time + sign * past), EDGES)
        with pytest.raises(StaReadError):
            study.check_nominal_is_seen(doubled(-2 * time), EDGES)


def test_controls_must_time_alike_in_scalar_mode():
    inside, past = MOVE_TOLERANCE_NS * 0.9, MOVE_TOLERANCE_NS * 1.1
    for sign in (1, -1):
        fine = {"written": {"scalar": check_reading(0.04)},
                "written_opensta": {"scalar": check_reading(0.04 + sign * inside)}}
        study.check_copies_agree(arc_read(SETUP, [], fine))
        off = {"written": {"scalar": check_reading(0.04)},
               "written_opensta": {"scalar": check_reading(0.04 + sign * past)}}
        with pytest.raises(StaReadError):
            study.check_copies_agree(arc_read(SETUP, [], off))


def test_removed_constraint_group_is_listed_on_its_own_side():
    row = use_row("ocv_std_dev_rise_constraint", "normal", True, how="removed", late_rise_constraint_matches="nominal")
    lines = report.removed_table(arc_read(SETUP, [row, use_row("ocv_std_dev_fall_constraint", "normal", False,
                                                                how="removed")]))
    assert lines[-1] == "| as written | ocv_std_dev_rise_constraint |  | normal | nominal |  |"
    assert len(lines) == 6 and "own setup time" in lines[1]
    row = use_row("ocv_std_dev_fall_constraint", "skew_normal", True, how="removed", early_fall_constraint_matches="")
    assert report.removed_table(arc_read(HOLD, [row]))[-1] \
        == "| as written | ocv_std_dev_fall_constraint |  | skew_normal |  | none |"


# Warnings

def test_a_group_that_opensta_warns_about_is_unused():
    rows = [use_row("rise_constraint", mode, True) for mode in MODES]
    rows += [use_row("fall_constraint", mode, True) for mode in MODES]
    rows += [use_row("ocv_std_dev_rise_constraint", mode, mode == "normal") for mode in MODES]
    rows += [use_row("ocv_std_dev_fall_constraint", mode, mode == "normal") for mode in MODES]
    rows += [use_row("ocv_sigma_rise_constraint", mode, False, "early") for mode in MODES]
    warnings = {"written": ["Warning: /x/written.timed.lib line 300, group ocv_std_dev_rise_constraint ignored.",
                            "Warning: /x/written.timed.lib line 310, group ocv_std_dev_fall_constraiint ignored.",
                            "Warning: /x/written.timed.lib line 320, group ocv_sigma_rise_constraint_x ignored."]}
    vanished = {("fall_constraint", ""): ["Warning: /x/written.timed.lib line 12, table is not monotonic."]}
    read = arc_read(HOLD, rows, warnings=warnings, vanished=vanished)
    assert set(read.warned()) == {("ocv_std_dev_rise_constraint", ""), ("fall_constraint", "")}
    assert study.unused_groups([read]) == {WrittenGroup(CELL, "clk_d_hold", group, sigma_type) for group, sigma_type in
                                           (("ocv_std_dev_rise_constraint", ""), ("fall_constraint", ""),
                                            ("ocv_sigma_rise_constraint", "early"))}
    text = report.report([read], study.unused_groups([read]), "command", "3.1.0", 3.0, "folder")
    assert ("| sky130_fd_sc_hd__dfxtp_4 | ocv_std_dev_rise_constraint |  | clk_d_hold | OpenSTA warns: Warning: "
            "/x/written.timed.lib line 300, group ocv_std_dev_rise_constraint ignored. |") in text
    assert ("| sky130_fd_sc_hd__dfxtp_4 | fall_constraint |  | clk_d_hold | OpenSTA warns: Warning: "
            "/x/written.timed.lib line 12, table is not monotonic. |") in text
    assert "| sky130_fd_sc_hd__dfxtp_4 | ocv_sigma_rise_constraint | early | clk_d_hold | moved nothing |" in text
    assert "| 2 of 5 groups used, readings as in copy by mode, 3 OpenSTA warnings |" in text


def test_warnings_that_go_away_with_a_removed_group():
    def warned(*lines):
        return CheckReading("normal", 3.0, {}, {}, list(lines))

    assert study.normalized("Warning: /a/b/written.x.remove.lib line 300, no sigma.") \
        == "Warning: <library> line <n>, no sigma."
    baseline = {"normal": warned("Warning: /a/written.timed.lib line 30, no sigma.", "Warning: other.")}
    after = {"normal": warned("Warning: /a/written.x.remove.lib line 20, no sigma.")}
    assert study._vanished(baseline, after) == {"Warning: other."}
    assert study._vanished(baseline, {"normal": warned()}) == set(baseline["normal"].warnings)
    assert study._vanished(baseline, baseline) == set()


# Runs that break

def fake_sta(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "sta"
    script.write_text(f'#!/bin/sh\nif [ "$1" = -version ]; then echo 3.1.0; exit 0; fi\n{body}\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("body, reason", [
    (f"sed -e 's/-0.041800000 /-0.0418OO000 /' {SETUP_OUTPUT}", "cannot read '  "),
    ('echo "sta_read mode scalar quantile 3.0"; echo "sta_read end"', "no setup rise check section"),
    ('echo "Error: 164 written.timed.lib line 1, syntax error"', "sta reported errors"),
    ("kill -SEGV $$", "sta exited with -11"),
], ids=["garbled", "no sections", "error line", "crash"])
def test_study_fails_on_a_broken_sta(tmp_path, monkeypatch, capsys, body, reason):
    fake_sta(tmp_path, monkeypatch, body)
    out = tmp_path / "out"
    status = main(["--lib", str(LIBRARY), "--corner", "tt", "--out", str(out), "--report", str(out / "sta_read.md"),
                   "--pending", str(CASES / "sta_read_pending_constraints")])
    assert status == 1
    assert reason in capsys.readouterr().err
    assert not (out / "sta_read.md").exists()


def test_sta_past_its_time_fails(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, "exec sleep 5")
    with pytest.raises(StaReadError):
        opensta.run_sta({"MODE": "normal"}, tmp_path / "slow.log", opensta.CHECK_SCRIPT, timeout=0.5)


def test_check_run_on_a_missing_library_fails(tmp_path):
    settings = {"LIBERTY": tmp_path / "absent.lib", "NETLIST": tmp_path / "absent.v", "TOP": "sta_read",
                "INSTANCE": "timed", "RELATED": "CLK", "PIN": "D", "RELATED_TRANSITION": RELATED,
                "PIN_TRANSITION": CONSTRAINED, "EDGES": "rise fall", "CHECK": "setup", "PATH_DELAY": "max",
                "QUANTILE": 3.0, "MODE": "normal"}
    with pytest.raises(StaReadError):
        opensta.run_sta(settings, tmp_path / "absent.log", opensta.CHECK_SCRIPT)


# End to end

def read_csv(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


@pytest.fixture(scope="module")
def checks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta_check")
    status = main(["--lib", str(LIBRARY), "--corner", "tt", "--check-point", str(RELATED), str(CONSTRAINED),
                   "--out", str(folder), "--report", str(folder / "sta_read.md"),
                   "--pending", str(CASES / "sta_read_pending_constraints")])
    figures = {}
    for arc in ("clk_d_setup", "clk_d_hold"):
        for row in read_csv(folder / f"{CELL}.{arc}.formulas.csv"):
            figures[(arc, row["copy"], row["mode"], row["edge"])] = {
                name: float(row[f"{name}_ns"]) for name in ("reported", "required", "slack")}
    return status, folder, figures


def hand(timing_type, name, sigma_type=None):
    """Bilinear value at the test point from the values that liberty-parser reads, related pin on index_1."""
    cell = [c for c in parse_with_liberty_parser(LIBRARY.read_text()).get_groups("cell") if c.args[0] == CELL][0]
    pin = [p for p in cell.get_groups("pin") if p.args[0] == "D"][0]
    timing = [t for t in pin.get_groups("timing") if t.get("timing_type") == timing_type][0]
    group = [g for g in timing.get_groups(name) if sigma_type is None or g.get("sigma_type") == sigma_type][0]
    index_1, index_2 = list(group.get_array("index_1")[0]), list(group.get_array("index_2")[0])
    assert index_1[0] < RELATED < index_1[-1] and index_2[0] < CONSTRAINED < index_2[-1]
    assert RELATED not in index_1 and CONSTRAINED not in index_2
    return bilinear((RELATED, CONSTRAINED), index_1, index_2, group.get_array("values"))


def test_end_to_end_checks_against_hand_values(checks):
    status, folder, figures = checks
    assert status == 0
    for edge in EDGES:
        setup, hold = hand("setup_rising", f"{edge}_constraint"), hand("hold_rising", f"{edge}_constraint")
        for copy in study.COPIES:
            for mode in MODES:
                found = figures[("clk_d_setup", copy, mode, edge)]
                assert found["reported"] == pytest.approx(setup, abs=1e-6)
                assert found["required"] == pytest.approx(2 - setup, abs=1e-6)
                assert found["slack"] == pytest.approx(2 - setup, abs=1e-6)
                found = figures[("clk_d_hold", copy, mode, edge)]
                assert found["reported"] == pytest.approx(hold, abs=1e-6)
                assert found["required"] == pytest.approx(hold, abs=1e-6)
                assert found["slack"] == pytest.approx(-hold, abs=1e-6)
    # a swap of the axes is far outside 1 fs
    swapped = bilinear((CONSTRAINED, RELATED), [0.01, 0.5, 1.5], [0.01, 0.5, 1.5],
                       [[0.0612, 0.1347, 0.2981], [0.0418, 0.1125, 0.2703], [0.0233, 0.0871, 0.2396]])
    assert abs(swapped - hand("setup_rising", "rise_constraint")) > 1e-3
    assert "python3 -m jetskew.checks.staread --lib" in (folder / "sta_read.md").read_text()


def test_end_to_end_controls_read_the_lvf_of_their_spelling(checks):
    _, _, figures = checks
    for timing_type, arc, side in (("setup_rising", "clk_d_setup", "late"), ("hold_rising", "clk_d_hold", "early")):
        for edge in EDGES:
            nominal = hand(timing_type, f"{edge}_constraint")
            std_dev = hand(timing_type, f"ocv_std_dev_{edge}_constraint")
            shift = hand(timing_type, f"ocv_mean_shift_{edge}_constraint")
            skewness = hand(timing_type, f"ocv_skewness_{edge}_constraint")
            sigma = hand(timing_type, f"ocv_sigma_{edge}_constraint", side)
            assert figures[(arc, "written_opensta", "scalar", edge)]["reported"] == pytest.approx(nominal, abs=1e-6)
            assert figures[(arc, "written_opensta", "normal", edge)]["reported"] \
                == pytest.approx(nominal + 3 * std_dev, abs=1e-6)
            assert figures[(arc, "written_opensta", "skew_normal", edge)]["reported"] \
                == pytest.approx(nominal + shift + std_dev * (3 + 8 * skewness / 6), abs=1e-6)
            assert figures[(arc, "sigma_only_opensta", "normal", edge)]["reported"] \
                == pytest.approx(nominal + 3 * sigma, abs=1e-6)
            assert figures[(arc, "sigma_only_opensta", "skew_normal", edge)]["reported"] \
                == pytest.approx(nominal, abs=1e-6)


def test_end_to_end_constraint_lvf_is_unused(checks):
    _, folder, _ = checks
    for arc in ("clk_d_setup", "clk_d_hold"):
        uses = read_csv(folder / f"{CELL}.{arc}.use.csv")
        moved = {(row["group"], row["sigma_type"]) for row in uses if row["moved"] == "True"}
        assert moved == NLDM
        nominal = {(row["copy"], row["mode"]) for row in uses if row["moved"] == "True"}
        assert nominal == {("written", mode) for mode in MODES}
        assert {(row["group"], row["sigma_type"]) for row in uses} == NLDM | LVF
    unused = {(row["arc"], row["group"], row["sigma_type"]) for row in read_csv(folder / "unused.csv")}
    assert unused == {(arc, group, sigma_type) for arc in ("clk_d_setup", "clk_d_hold") for group, sigma_type in LVF}
    for arc in ("clk_d_setup", "clk_d_hold"):
        assert "| ocv_sigma_rise_constraint | late | no | no | no | no | no | no |" \
            in (folder / f"{CELL}.{arc}.md").read_text()
    text = (folder / "sta_read.md").read_text()
    assert ("| sky130_fd_sc_hd__dfxtp_4 | ocv_std_dev_rise_constraint |  | clk_d_hold, clk_d_setup | moved nothing, "
            "read when renamed to `ocv_std_dev_rise_constraiint` (as written normal and skew_normal) |") in text
    # a setup check reads the late sigma and a hold check the early one
    assert ("| sky130_fd_sc_hd__dfxtp_4 | ocv_sigma_fall_constraint | early | clk_d_hold | moved nothing, read when "
            "renamed to `ocv_sigma_fall_constraiint` (sigma-only normal) |") in text
    assert "| sky130_fd_sc_hd__dfxtp_4 | ocv_sigma_fall_constraint | early | clk_d_setup | moved nothing |" in text
    groups = {WrittenGroup(CELL, *row) for row in unused}
    missing = study.pending_problems(groups, pending_keys(CASES / "sta_read_pending_without_json"))
    assert len(missing) == 8 and all("not in signoff/pending" in problem for problem in missing)


def test_end_to_end_report_opens_with_the_copy_by_mode_table(checks):
    _, folder, _ = checks
    lines = (folder / "sta_read.md").read_text().splitlines()
    table = lines.index("| arcs | copy | scalar | normal | skew_normal |")
    unused = lines.index("## Groups used in no copy and no mode")
    first_arc = min(n for n, line in enumerate(lines) if line.startswith(f"| {CELL} | clk_"))
    assert table < unused < first_arc
    assert not any(line.startswith("|") for line in lines[:table])
    skewed = " or ".join(FORMULAS[name] for name in ("skew_symmetric", "skew_cornish_fisher"))
    assert lines[table + 2:table + 8] == [
        f"| 1 delay arc with LVF groups | as written | nominal | {FORMULAS['nominal_std_dev']} "
        f"| {FORMULAS['skew_symmetric']} |",
        f"| 1 delay arc with LVF groups | sigma-only | nominal | {FORMULAS['nominal_sigma']} | nominal |",
        "| 2 checks with LVF groups | as written | nominal | nominal | nominal |",
        "| 2 checks with LVF groups | sigma-only | nominal | nominal | nominal |",
        f"| 2 checks with LVF groups | as written, OpenSTA's spelling | nominal | {FORMULAS['nominal_std_dev']} "
        f"| {skewed} |",
        f"| 2 checks with LVF groups | sigma-only, OpenSTA's spelling | nominal | {FORMULAS['nominal_sigma']} "
        "| nominal |"]
    assert lines[unused + 6].startswith(f"| {CELL} | ocv_mean_shift_fall_constraint |  | clk_d_hold, clk_d_setup |")
    assert lines[first_arc] == (f"| {CELL} | clk_d_setup | setup_rising | CLK {RELATED:g} ns, D {CONSTRAINED:g} ns "
                                "| none | 2 of 12 groups used, readings as in copy by mode, no warning |")
    for arc in ("clk_d_setup", "clk_d_hold", "clk_q"):
        section = (folder / f"{CELL}.{arc}.md").read_text()
        assert section.startswith(f"# {CELL} ")
        assert "| copy | OpenSTA warnings in its runs |" in section
    assert "in brackets after the required time" in (folder / f"{CELL}.clk_d_hold.md").read_text()

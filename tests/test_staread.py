import csv
from pathlib import Path

import pytest
from liberty.parser import parse_liberty as parse_with_liberty_parser

from jetskew.checks.pending import pending_keys
from jetskew.checks.staread import library, opensta, report, study
from jetskew.checks.staread.formulas import FORMULAS, MATCH_TOLERANCE_NS, matching
from jetskew.checks.staread.library import Arc, StaReadError
from jetskew.checks.staread.opensta import EDGES, MODES, MOVE_TOLERANCE_NS, SIDES, PathFigures, Reading
from jetskew.checks.staread.run import main
from jetskew.checks.staread.study import ArcRead, WrittenGroup
from jetskew.checks.staread.tables import tables_of

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "sta_read_dfxtp_4_tt.lib"
BUFFER = CASES / "sta_read_buffer_sigma.lib"
CELL = "sky130_fd_sc_hd__dfxtp_4"
ARC = Arc(CELL, "CLK", "Q", "rising_edge", "", 0)
SIGMA_GROUPS = {(f"ocv_sigma_{base}", side) for base in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                for side in ("early", "late")}
# off both grids, so that every table is interpolated
TRANSITION = 0.2
LOAD = 0.03


# Report parsing

def test_skew_normal_report_is_read():
    reading = opensta.parse_report((CASES / "sta_read_skew_normal_output.txt").read_text(), "CLK", "Q")
    assert (reading.mode, reading.quantile) == ("skew_normal", 3.0)
    late_rise = reading.paths[("late", "rise")]
    assert (late_rise.arrival, late_rise.delay, late_rise.slew) == (0.416977584, 0.416977584, 0.064726189)
    assert reading.paths[("early", "fall")].delay == 0.368826330
    assert reading.arrivals["rise clock late rise"] == [0.381801993, 0.001108, 0.01004, 0.294889003]
    assert reading.arrivals["rise clock early fall"] == [0.398537010, 0.000313, 0.008978, 0.258103997]
    assert reading.warnings == []


def test_warnings_are_collected():
    text = (CASES / "sta_read_skew_normal_output.txt").read_text()
    warning = "Warning 354: sta_read.tcl line 1, cell 'nosuch' not found."
    head, tail = text.split("sta_read path late rise\n")
    assert opensta.parse_report(f"{head}{warning}\nsta_read path late rise\n{tail}", "CLK", "Q").warnings == [warning]


@pytest.mark.parametrize("case", ["sta_read_missing_arrival_output.txt", "sta_read_garbled_output.txt"])
def test_broken_report_fails(case):
    with pytest.raises(library.ParseError):
        opensta.parse_report((CASES / case).read_text(), "CLK", "Q")


def test_report_without_paths_or_end_fails():
    text = (CASES / "sta_read_skew_normal_output.txt").read_text()
    head, tail = text.split("sta_read path early fall\n")
    with pytest.raises(library.ParseError):
        opensta.parse_report(head + "sta_read path early fall\nNo paths found.\n\nsta_read arrival\n"
                             + tail.split("sta_read arrival\n")[1], "CLK", "Q")
    with pytest.raises(library.ParseError):
        opensta.parse_report(text.replace("sta_read end\n", ""), "CLK", "Q")
    with pytest.raises(library.ParseError):
        opensta.parse_report(text, "D", "Q")


# Perturbation logic

def reading(delay, moments=(0.38, 0.001, 0.01, 0.3)):
    paths = {(side, edge): PathFigures(delay, delay, 0.06) for side in SIDES for edge in EDGES}
    return Reading("skew_normal", 3.0, paths, {"rise clock late rise": list(moments)}, [])


def test_unequal_figures_move_in_both_orders():
    low, high = reading(0.381802), reading(0.381902)
    assert "late rise delay" in opensta.moved(low, high)
    assert "late rise delay" in opensta.moved(high, low)
    assert opensta.moved(low, reading(0.381802)) == []
    assert opensta.moved(reading(0.4, (0.4, 0.001, 0.01, 0.3)), reading(0.4, (0.4, 0.001, 0.01, 0.6))) \
        == ["moments rise clock late rise 3"]
    assert opensta.moved(reading(0.4, (0.4, 0.01)), reading(0.4, (0.4, 0.01, 0.0, 0.0)))


def use_row(copy, group, sigma_type, mode, how, moved):
    return {"copy": copy, "group": group, "sigma_type": sigma_type, "mode": mode, "perturbation": how, "moved": moved}


def arc_read(rows, baselines=None, formulas=()):
    return ArcRead(ARC, (TRANSITION, LOAD), {}, "clock", baselines or {}, rows, list(formulas), {}, {})


def test_group_is_used_when_any_perturbation_moves_it():
    rows = [use_row("written", "ocv_std_dev_cell_rise", "", mode, how, mode == "normal" and how == "removed")
            for mode in MODES for how in ("x2", "removed")]
    rows += [use_row("written", "ocv_sigma_cell_rise", "late", mode, "x2", False) for mode in MODES]
    read = arc_read(rows)
    assert read.used() == {("ocv_std_dev_cell_rise", ""): {("written", "normal")},
                           ("ocv_sigma_cell_rise", "late"): set()}
    assert study.unused_groups([read]) == {WrittenGroup(CELL, "clk_q", "ocv_sigma_cell_rise", "late")}


def test_group_used_only_in_the_sigma_only_copy_is_used():
    rows = [use_row(copy, "ocv_sigma_cell_rise", side, mode, "x2", copy == "sigma_only" and mode == "normal")
            for copy in study.COPIES for side in ("early", "late") for mode in MODES]
    rows += [use_row(copy, "ocv_sigma_cell_fall", "early", mode, "x2", False)
             for copy in study.COPIES for mode in MODES]
    read = arc_read(rows)
    assert read.used()[("ocv_sigma_cell_rise", "early")] == {("sigma_only", "normal")}
    assert study.unused_groups([read]) == {WrittenGroup(CELL, "clk_q", "ocv_sigma_cell_fall", "early")}
    # the other arc's use does not excuse this arc's group
    other = arc_read([use_row("sigma_only", "ocv_sigma_cell_fall", "early", "normal", "x2", True)])
    other.arc = ARC._replace(cell="sky130_fd_sc_hd__dfrtp_1")
    assert study.unused_groups([read, other]) == study.unused_groups([other, read]) == study.unused_groups([read])


def test_formula_of_a_use_must_hold_as_timed_and_doubled():
    def formula(side, matches):
        return {"copy": "sigma_only", "mode": "normal", "side": side, "edge": "rise", "quantity": "delay",
                "matches": matches}
    doubled = dict(use_row("sigma_only", "ocv_sigma_cell_rise", "late", "normal", "x2", True),
                   late_rise_delay_matches="nominal_sigma skew_symmetric", early_rise_delay_matches="nominal")
    read = arc_read([doubled], formulas=[formula("late", "nominal_sigma nominal_std_dev"), formula("early", "nominal")])
    assert read.explained(("ocv_sigma_cell_rise", "late"), "sigma_only", "normal") == ["nominal_sigma"]
    assert read.explained(("ocv_sigma_cell_rise", "late"), "written", "normal") == []
    assert read.explained(("ocv_sigma_rise_constraint", "late"), "sigma_only", "normal") == []


def test_perturbed_copies_change_one_group_only():
    tree = library.single_cell(library.read(LIBRARY.read_text()), CELL)
    before = library.write(tree)
    tables = tables_of(tree, ARC)
    key = ("ocv_sigma_cell_rise", "late")
    scaled = tables_of(library.read(library.write(library.perturb(tree, ARC, key, "scale"))), ARC)
    assert (scaled[key].values == 2 * tables[key].values).all()
    assert all((scaled[other].values == tables[other].values).all() for other in tables if other != key)
    removed = tables_of(library.read(library.write(library.perturb(tree, ARC, key, "remove"))), ARC)
    assert set(tables) - set(removed) == {key}
    assert ("ocv_sigma_cell_rise", "early") in removed
    assert library.write(tree) == before
    with pytest.raises(StaReadError):
        library.perturb(tree, ARC, ("ocv_sigma_cell_rise", "middle"), "scale")
    with pytest.raises(StaReadError):
        library.perturb(tree, ARC, key, "halve")


def test_sigma_only_copy_holds_nldm_and_sigma_groups_only():
    tree = library.single_cell(library.read(LIBRARY.read_text()), CELL)
    before = library.write(tree)
    tables = tables_of(tree, ARC)
    reduced = tables_of(library.read(library.write(library.sigma_only(tree, CELL))), ARC)
    nldm = {(name, "") for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    assert set(reduced) == nldm | SIGMA_GROUPS
    assert all((reduced[key].values == tables[key].values).all() for key in reduced)
    assert {name for name, _ in set(tables) - set(reduced)} == {
        f"ocv_{kind}_{base}" for kind in ("std_dev", "mean_shift", "skewness")
        for base in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    assert library.write(tree) == before
    with pytest.raises(StaReadError):
        library.sigma_only(tree, "nosuch")


def test_garbled_or_missing_library_fails():
    with pytest.raises(library.ParseError):
        library.read(LIBRARY.read_text().replace("cell_rise (", "cell_rise :", 1))
    with pytest.raises(library.ParseError):
        library.read("cell (x) { area : 1; }")
    tree = library.read(LIBRARY.read_text())
    with pytest.raises(StaReadError):
        library.single_cell(tree, "sky130_fd_sc_hd__nosuch")
    with pytest.raises(StaReadError):
        library.arcs(tree, ["sky130_fd_sc_hd__nosuch"])


# Checks on one arc

def scalar_read(doubled_rise, sigma_only_delay=0.4):
    base = reading(0.4)
    rows = [dict(use_row("written", f"cell_{edge}", "", "scalar", "x2", True),
                 **{f"{side}_{edge}_delay_ns": doubled_rise if edge == "rise" else 0.8 for side in SIDES})
            for edge in EDGES]
    baselines = {"written": {"scalar": base}, "sigma_only": {"scalar": reading(sigma_only_delay)}}
    return arc_read(rows, baselines)


def test_doubled_nominal_must_double_the_scalar_delay():
    inside, past = MATCH_TOLERANCE_NS * 0.9, MATCH_TOLERANCE_NS * 1.1
    for sign in (1, -1):
        study.check_nominal_is_seen(scalar_read(0.8 + sign * inside), EDGES)
        with pytest.raises(StaReadError):
            study.check_nominal_is_seen(scalar_read(0.8 + sign * past), EDGES)
    without = scalar_read(0.8)
    without.rows = without.rows[1:]
    with pytest.raises(StaReadError):
        study.check_nominal_is_seen(without, EDGES)


def test_copies_must_time_alike_in_scalar_mode():
    inside, past = MOVE_TOLERANCE_NS * 0.9, MOVE_TOLERANCE_NS * 1.1
    for sign in (1, -1):
        study.check_copies_agree(scalar_read(0.8, 0.4 + sign * inside))
        with pytest.raises(StaReadError):
            study.check_copies_agree(scalar_read(0.8, 0.4 + sign * past))


# OpenSTA runs

def test_failed_sta_run_raises(tmp_path):
    settings = {"LIBERTY": tmp_path / "absent.lib", "NETLIST": tmp_path / "absent.v", "TOP": "sta_read",
                "INSTANCE": "timed", "RELATED": "CLK", "OUTPUT": "Q", "LAUNCH": "clock", "TRANSITION": 0.1,
                "LOAD": 0.01, "EDGES": "rise fall", "QUANTILE": 3.0, "MODE": "normal"}
    with pytest.raises(StaReadError):
        opensta.run_sta(settings, tmp_path / "absent.log")
    with pytest.raises(StaReadError):
        opensta.run_sta(dict(settings, MODE="lognormal"), tmp_path / "mode.log")


def test_command_line_fails_on_a_missing_library(tmp_path):
    assert main(["--lib", str(tmp_path / "absent.lib"), "--corner", "tt", "--out", str(tmp_path),
                 "--report", str(tmp_path / "sta_read.md")]) != 0


def test_command_line_fails_on_a_missing_pending_file(tmp_path):
    assert main(["--lib", str(BUFFER), "--corner", "tt", "--out", str(tmp_path), "--report",
                 str(tmp_path / "sta_read.md"), "--pending", str(tmp_path / "pending")]) != 0


def read_csv(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def delays_of(folder, name):
    return {(row["copy"], row["mode"], row["side"], row["edge"]): float(row["reported_ns"])
            for row in read_csv(folder / f"{name}.formulas.csv") if row["quantity"] == "delay"}


@pytest.fixture(scope="module")
def end_to_end(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta_read")
    status = main(["--lib", str(LIBRARY), "--corner", "tt", "--transition", str(TRANSITION), "--load", str(LOAD),
                   "--out", str(folder), "--report", str(folder / "sta_read.md"),
                   "--pending", str(CASES / "sta_read_pending_without_json")])
    uses = read_csv(folder / f"{CELL}.clk_q.use.csv")
    unused = {(row["group"], row["sigma_type"]) for row in read_csv(folder / "unused.csv")}
    return status, folder, delays_of(folder, f"{CELL}.clk_q"), uses, unused


def hand_table(name, sigma_type=None):
    """Bilinear value at the test point, from the four surrounding values that liberty-parser reads."""
    cell = [c for c in parse_with_liberty_parser(LIBRARY.read_text()).get_groups("cell") if c.args[0] == CELL][0]
    timing = [p for p in cell.get_groups("pin") if p.args[0] == "Q"][0].get_groups("timing")[0]
    group = [g for g in timing.get_groups(name) if sigma_type is None or g.get("sigma_type") == sigma_type][0]
    transitions = list(group.get_array("index_1")[0])
    loads = list(group.get_array("index_2")[0])
    values = group.get_array("values")
    i = max(k for k in range(len(transitions) - 1) if transitions[k] <= TRANSITION)
    j = max(k for k in range(len(loads) - 1) if loads[k] <= LOAD)
    assert transitions[i] < TRANSITION < transitions[i + 1] and loads[j] < LOAD < loads[j + 1]
    u = (TRANSITION - transitions[i]) / (transitions[i + 1] - transitions[i])
    v = (LOAD - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + (1 - u) * v * values[i][j + 1]
            + u * (1 - v) * values[i + 1][j] + u * v * values[i + 1][j + 1])


def test_end_to_end_against_hand_values(end_to_end):
    status, folder, delays, _, _ = end_to_end
    assert status == 0
    assert "python3 -m jetskew.checks.staread --lib" in (folder / "sta_read.md").read_text()
    rise, fall = hand_table("cell_rise"), hand_table("cell_fall")
    # a swap of rise and fall, or a factor of 2 on any spread, is far outside 1 fs
    assert abs(rise - fall) > 1e-3
    assert delays[("written", "scalar", "late", "rise")] == pytest.approx(rise, abs=1e-6)
    assert delays[("written", "scalar", "early", "fall")] == pytest.approx(fall, abs=1e-6)
    sd_rise, sd_fall = hand_table("ocv_std_dev_cell_rise"), hand_table("ocv_std_dev_cell_fall")
    assert delays[("written", "normal", "late", "rise")] == pytest.approx(rise + 3 * sd_rise, abs=1e-6)
    assert delays[("written", "normal", "early", "fall")] == pytest.approx(fall - 3 * sd_fall, abs=1e-6)
    # skew_normal: both sides move by the same skewed distance from the mean, early as well as late
    shift, skewness = hand_table("ocv_mean_shift_cell_rise"), hand_table("ocv_skewness_cell_rise")
    distance = sd_rise * (3 + 4 * skewness / 3)
    assert delays[("written", "skew_normal", "late", "rise")] == pytest.approx(rise + shift + distance, abs=1e-6)
    assert delays[("written", "skew_normal", "early", "rise")] == pytest.approx(rise + shift - distance, abs=1e-6)


def test_end_to_end_sigma_only_copy_against_hand_values(end_to_end):
    _, _, delays, _, _ = end_to_end
    rise, fall = hand_table("cell_rise"), hand_table("cell_fall")
    late_rise, early_rise = hand_table("ocv_sigma_cell_rise", "late"), hand_table("ocv_sigma_cell_rise", "early")
    late_fall, early_fall = hand_table("ocv_sigma_cell_fall", "late"), hand_table("ocv_sigma_cell_fall", "early")
    # each side takes its own sigma, so a swap of early and late is seen
    assert abs(late_rise - early_rise) > 1e-3 / 3
    assert delays[("sigma_only", "normal", "late", "rise")] == pytest.approx(rise + 3 * late_rise, abs=1e-6)
    assert delays[("sigma_only", "normal", "early", "rise")] == pytest.approx(rise - 3 * early_rise, abs=1e-6)
    assert delays[("sigma_only", "normal", "late", "fall")] == pytest.approx(fall + 3 * late_fall, abs=1e-6)
    assert delays[("sigma_only", "normal", "early", "fall")] == pytest.approx(fall - 3 * early_fall, abs=1e-6)
    for mode in ("scalar", "skew_normal"):
        assert delays[("sigma_only", mode, "late", "rise")] == pytest.approx(rise, abs=1e-6)
        assert delays[("sigma_only", mode, "early", "fall")] == pytest.approx(fall, abs=1e-6)


def test_end_to_end_unused_groups(end_to_end):
    _, folder, _, uses, unused = end_to_end
    used_in_written = {(row["group"], row["sigma_type"]) for row in uses
                       if row["copy"] == "written" and row["moved"] == "True"}
    assert used_in_written & SIGMA_GROUPS == set()
    used_in_sigma_only = {(row["group"], row["sigma_type"], row["mode"]) for row in uses
                          if row["copy"] == "sigma_only" and row["moved"] == "True"}
    assert used_in_sigma_only == {(group, side, "normal") for group, side in SIGMA_GROUPS}
    assert unused == set()
    assert "| ocv_sigma_cell_rise | late | no | no | no | no | nominal_sigma | no |" \
        in (folder / f"{CELL}.clk_q.md").read_text()
    assert "Every written group moved a result in at least one copy and mode, and OpenSTA warned about none." \
        in (folder / "sta_read.md").read_text()


def test_report_opens_with_its_result(end_to_end):
    _, folder, _, _, _ = end_to_end
    lines = (folder / "sta_read.md").read_text().splitlines()
    assert [line for line in lines if line.startswith("## ")][:3] == [
        "## Copy by mode", "## Groups used in no copy and no mode", "## Arcs"]
    table = next(n for n, line in enumerate(lines) if line.startswith("|"))
    arc = next(n for n, line in enumerate(lines) if line.startswith(f"| {CELL} | clk_q |"))
    assert table < lines.index("## Groups used in no copy and no mode") < arc
    assert lines[table:table + 4] == [
        "| arcs | copy | scalar | normal | skew_normal |", "|---|---|---|---|---|",
        f"| 1 delay arc with LVF groups | as written | nominal | {FORMULAS['nominal_std_dev']} "
        f"| {FORMULAS['skew_symmetric']} |",
        f"| 1 delay arc with LVF groups | sigma-only | nominal | {FORMULAS['nominal_sigma']} | nominal |"]
    assert lines[arc] == (f"| {CELL} | clk_q | rising_edge | {TRANSITION:g} ns, {LOAD:g} pF | none "
                          "| 24 of 24 groups used, readings as in copy by mode, no warning |")
    # the tables of each arc go to its own file
    assert not any(line.startswith("| group | sigma type |") for line in lines)
    section = (folder / f"{CELL}.clk_q.md").read_text()
    assert section.startswith(f"# {CELL} CLK to Q (rising_edge)\n")
    for heading in ("| group | sigma type | as written scalar |", "| copy | mode | quantity | side | edge | reported |",
                    "| copy | OpenSTA warnings in its runs |", "| name | formula |"):
        assert heading in section


def test_committed_report_opens_with_its_result():
    lines = (ROOT / "reports" / "tt" / "sta_read.md").read_text().splitlines()
    assert len(lines) < 150
    assert lines[0] == "# OpenSTA read of the written Liberty groups"
    assert lines[2].startswith("`python3 -m jetskew.checks.staread --lib build/lib/tt/merged/jetskew__tt.lib "
                               "--corner tt` timed ")
    assert [line for line in lines if line.startswith("## ")][:3] == [
        "## Copy by mode", "## Groups used in no copy and no mode", "## Arcs"]
    assert next(line for line in lines if line.startswith("|")) == "| arcs | copy | scalar | normal | skew_normal |"


def formula_row(copy, mode, matches, lvf=True):
    row = {"copy": copy, "mode": mode, "matches": matches, **{f"{name}_ns": "" for name in FORMULAS}}
    row["nominal_ns"] = 0.4
    if lvf:
        row["nominal_std_dev_ns"] = 0.43
    return row


def test_copy_by_mode_keeps_what_the_arcs_share():
    baselines = {copy: {mode: reading(0.4) for mode in MODES} for copy in study.COPIES}
    groups = [use_row("written", "ocv_std_dev_cell_rise", "", "normal", "x2", True)]
    first = arc_read(groups, baselines, [
        formula_row("written", "normal", "nominal_std_dev skew_symmetric"),
        formula_row("written", "normal", "nominal_std_dev"),
        formula_row("written", "skew_normal", "skew_symmetric"),
        # judged on its LVF figures only, as the arc holds LVF groups
        formula_row("sigma_only", "skew_normal", "shift", lvf=False)])
    second = arc_read(groups, baselines, [formula_row("written", "normal", "nominal_std_dev skew_symmetric"),
                                          formula_row("written", "skew_normal", "shift")])
    second.arc = ARC._replace(cell="sky130_fd_sc_hd__dfrtp_1")
    assert report.copy_by_mode([first, second])[2:] == [
        f"| 2 delay arcs with LVF groups | as written | no LVF group | {FORMULAS['nominal_std_dev']} "
        "| differs by arc |",
        "| 2 delay arcs with LVF groups | sigma-only | no LVF group | no LVF group | no LVF group |"]
    lines = report.arc_lines([first, second], set())
    assert lines[2].endswith("| 1 of 1 groups used, readings skew_symmetric in as written skew_normal, no warning |")
    assert lines[3].endswith("| 1 of 1 groups used, readings nominal_std_dev skew_symmetric in as written normal "
                             "and shift in as written skew_normal, no warning |")


def test_report_is_the_same_for_the_same_results():
    rows = [use_row("written", group, "late", mode, "x2", False) for group in ("ocv_sigma_cell_rise",
                                                                             "ocv_sigma_cell_fall") for mode in MODES]
    read = arc_read(rows)
    unused = study.unused_groups([read])
    text = report.report([read], unused, "command", "3.1.0", 3.0, "folder")
    assert text == report.report([read], set(reversed(sorted(unused))), "command", "3.1.0", 3.0, "folder")
    assert text.index("| sky130_fd_sc_hd__dfxtp_4 | ocv_sigma_cell_fall | late | clk_q | moved nothing |") \
        < text.index("| sky130_fd_sc_hd__dfxtp_4 | ocv_sigma_cell_rise | late | clk_q | moved nothing |") \
        < text.index("## Arcs")


def test_buffer_with_sigma_only_and_a_stale_pending_row(tmp_path):
    status = main(["--lib", str(BUFFER), "--corner", "tt", "--out", str(tmp_path), "--report",
                   str(tmp_path / "sta_read.md"), "--pending", str(CASES / "sta_read_pending_with_json")])
    assert status == 1
    delays = delays_of(tmp_path, "buffer.a_y")
    for copy in study.COPIES:
        for edge in EDGES:
            assert delays[(copy, "normal", "late", edge)] == pytest.approx(1.24, abs=1e-6)
            assert delays[(copy, "normal", "early", edge)] == pytest.approx(0.94, abs=1e-6)
            assert delays[(copy, "scalar", "late", edge)] == pytest.approx(1.0, abs=1e-6)
    assert read_csv(tmp_path / "unused.csv") == []
    assert "| ocv_sigma_cell_rise | early | no | nominal_sigma | no | no | nominal_sigma | no |" \
        in (tmp_path / "buffer.a_y.md").read_text()


def test_unused_groups_must_stand_in_pending_and_only_they():
    unused = {WrittenGroup("cell_a", "clk_q", "ocv_sigma_cell_rise", "early"),
              WrittenGroup("cell_b", "clk_q", "ocv_sigma_cell_rise", "late")}
    assert study.pending_problems(unused, {"scope:json:ocv_sigma_cell_rise", "scope:check:fit"}) == []
    missing = study.pending_problems(unused, {"scope:check:fit"})
    assert len(missing) == 1 and "not in signoff/pending" in missing[0]
    stale = study.pending_problems(set(), {"scope:json:ocv_sigma_cell_rise"})
    assert len(stale) == 1 and "uses that group" in stale[0]


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pending_keys(tmp_path / "pending")


def test_move_and_match_limits():
    # just inside and just past each tolerance, both orders
    base = 0.381802
    inside, past = MOVE_TOLERANCE_NS * 0.9, MOVE_TOLERANCE_NS * 1.1
    for sign in (1, -1):
        assert opensta.moved(reading(base), reading(base + sign * inside)) == []
        assert "late rise delay" in opensta.moved(reading(base), reading(base + sign * past))
    inside, past = MATCH_TOLERANCE_NS * 0.9, MATCH_TOLERANCE_NS * 1.1
    predicted = {"below": base - inside, "above": base + inside, "far_below": base - past, "far_above": base + past}
    assert sorted(matching(base, predicted)) == ["above", "below"]

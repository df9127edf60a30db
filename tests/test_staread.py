import csv
from pathlib import Path

import pytest
from liberty.parser import parse_liberty as parse_with_liberty_parser

from jetskew import staread
from jetskew.staread import Arc, ArcRead, PathFigures, Reading

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "sta_read_dfxtp_4_tt.lib"
CELL = "sky130_fd_sc_hd__dfxtp_4"
ARC = Arc(CELL, "CLK", "Q", "rising_edge", "", 0)
# off both grids, so that every table is interpolated
TRANSITION = 0.2
LOAD = 0.03


# Report parsing

def test_skew_normal_report_is_read():
    reading = staread.parse_report((CASES / "sta_read_skew_normal_output.txt").read_text(), "CLK", "Q")
    assert (reading.mode, reading.quantile) == ("skew_normal", 3.0)
    late_rise = reading.paths[("late", "rise")]
    assert (late_rise.arrival, late_rise.delay, late_rise.slew) == (0.416977584, 0.416977584, 0.064726189)
    assert reading.paths[("early", "fall")].delay == 0.368826330
    assert reading.arrivals["rise clock late rise"] == [0.381801993, 0.001108, 0.01004, 0.294889003]
    assert reading.arrivals["rise clock early fall"] == [0.398537010, 0.000313, 0.008978, 0.258103997]
    assert reading.warnings == []


@pytest.mark.parametrize("case", ["sta_read_missing_arrival_output.txt", "sta_read_garbled_output.txt"])
def test_broken_report_fails(case):
    with pytest.raises(staread.ParseError):
        staread.parse_report((CASES / case).read_text(), "CLK", "Q")


def test_report_without_paths_or_end_fails():
    text = (CASES / "sta_read_skew_normal_output.txt").read_text()
    head, tail = text.split("sta_read path early fall\n")
    with pytest.raises(staread.ParseError):
        staread.parse_report(head + "sta_read path early fall\nNo paths found.\n\nsta_read arrival\n"
                             + tail.split("sta_read arrival\n")[1], "CLK", "Q")
    with pytest.raises(staread.ParseError):
        staread.parse_report(text.replace("sta_read end\n", ""), "CLK", "Q")
    with pytest.raises(staread.ParseError):
        staread.parse_report(text, "D", "Q")


# Perturbation logic

def reading(delay, moments=(0.38, 0.001, 0.01, 0.3)):
    paths = {(side, edge): PathFigures(delay, delay, 0.06) for side in staread.SIDES for edge in staread.EDGES}
    return Reading("skew_normal", 3.0, paths, {"rise clock late rise": list(moments)}, [])


def test_unequal_figures_move_in_both_orders():
    low, high = reading(0.381802), reading(0.381902)
    assert "late rise delay" in staread.moved(low, high)
    assert "late rise delay" in staread.moved(high, low)
    assert staread.moved(low, reading(0.381802)) == []
    assert staread.moved(reading(0.4, (0.4, 0.001, 0.01, 0.3)), reading(0.4, (0.4, 0.001, 0.01, 0.6))) \
        == ["moments rise clock late rise 3"]
    assert staread.moved(reading(0.4, (0.4, 0.01)), reading(0.4, (0.4, 0.01, 0.0, 0.0)))


def test_group_is_used_when_any_perturbation_moves_it():
    rows = [{"group": "ocv_std_dev_cell_rise", "sigma_type": "", "mode": mode, "perturbation": how,
             "moved": mode == "normal" and how == "removed"}
            for mode in staread.MODES for how in ("x2", "removed")]
    rows += [{"group": "ocv_sigma_cell_rise", "sigma_type": "late", "mode": mode, "perturbation": "x2", "moved": False}
             for mode in staread.MODES]
    read = ArcRead(ARC, TRANSITION, LOAD, {}, "clock", {}, rows, [])
    assert read.used() == {("ocv_std_dev_cell_rise", ""): {"normal"}, ("ocv_sigma_cell_rise", "late"): set()}
    assert staread.unused_groups([read]) == {staread.WrittenGroup(CELL, "clk_q", "ocv_sigma_cell_rise", "late")}


def test_perturbed_copies_change_one_group_only():
    text = staread.single_cell(LIBRARY.read_text(), CELL)
    tables = staread.tables_of(staread.parse_liberty(text), ARC)
    key = ("ocv_sigma_cell_rise", "late")
    scaled = staread.tables_of(staread.parse_liberty(staread.perturb(text, ARC, key, "scale")), ARC)
    assert scaled[key].values == [[2 * value for value in row] for row in tables[key].values]
    assert all(scaled[other].values == tables[other].values for other in tables if other != key)
    removed = staread.tables_of(staread.parse_liberty(staread.perturb(text, ARC, key, "remove")), ARC)
    assert set(tables) - set(removed) == {key}
    assert ("ocv_sigma_cell_rise", "early") in removed


# Side pins and design

def test_side_levels_keep_the_arc_live():
    assert staread.evaluate("!RESET_B", {"RESET_B": 1}) is False
    assert staread.evaluate("(D&!SCE) | (SCD SCE')", {"D": 0, "SCE": 0, "SCD": 1}) is True
    with pytest.raises(staread.StaReadError):
        staread.evaluate("IQ & D", {"D": 1})
    text = """library (x) {
      cell (flop) {
        ff (IQ, IQ_N) { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; preset : "SET"; }
        pin (CLK) { direction : input; }
        pin (D) { direction : input; }
        pin (RESET_B) { direction : input; }
        pin (SET) { direction : input; }
        pin (EN) { direction : input; clock_gate_enable_pin : true; }
        pin (Q) { direction : output; function : "IQ";
          timing () { related_pin : "CLK"; timing_type : rising_edge; }
          timing () { related_pin : "RESET_B"; timing_type : clear; } }
      }
    }"""
    library = staread.parse_liberty(text)
    clock_arc, clear_arc = staread.arcs(library)
    assert staread.side_levels(library, clock_arc) == {"EN": 1, "RESET_B": 1, "SET": 0}
    assert staread.side_levels(library, clear_arc) == {"EN": 1, "SET": 0}
    design = staread.netlist(library, clock_arc, staread.side_levels(library, clock_arc))
    assert ".RESET_B(1'b1)" in design and ".SET(1'b0)" in design and "input D;" in design
    assert staread.launch_of(library, clock_arc) == "clock" and staread.launch_of(library, clear_arc) == "input"


# OpenSTA runs

def test_failed_sta_run_raises(tmp_path):
    settings = {"LIBERTY": tmp_path / "absent.lib", "NETLIST": tmp_path / "absent.v", "TOP": "sta_read",
                "INSTANCE": "timed", "RELATED": "CLK", "OUTPUT": "Q", "LAUNCH": "clock", "TRANSITION": 0.1,
                "LOAD": 0.01, "EDGES": "rise fall", "QUANTILE": 3.0, "MODE": "normal"}
    with pytest.raises(staread.StaReadError):
        staread.run_sta(settings, tmp_path / "absent.log")
    with pytest.raises(staread.StaReadError):
        staread.run_sta(dict(settings, MODE="lognormal"), tmp_path / "mode.log")


def test_command_line_fails_on_a_missing_library(tmp_path):
    assert staread.main(["--lib", str(tmp_path / "absent.lib"), "--corner", "tt", "--out", str(tmp_path),
                         "--report", str(tmp_path / "sta_read.md")]) != 0


@pytest.fixture(scope="module")
def end_to_end(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta_read")
    status = staread.main(["--lib", str(LIBRARY), "--corner", "tt", "--transition", str(TRANSITION),
                           "--load", str(LOAD), "--out", str(folder), "--report", str(folder / "sta_read.md")])
    with open(folder / f"{CELL}.clk_q.formulas.csv") as handle:
        delays = {(row["mode"], row["side"], row["edge"]): float(row["reported_ns"])
                  for row in csv.DictReader(handle) if row["quantity"] == "delay"}
    with open(folder / "unused.csv") as handle:
        unused = {(row["group"], row["sigma_type"]) for row in csv.DictReader(handle)}
    return status, folder, delays, unused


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
    status, folder, delays, _ = end_to_end
    assert status == 0
    assert "python3 -m jetskew.staread --lib" in (folder / "sta_read.md").read_text()
    rise, fall = hand_table("cell_rise"), hand_table("cell_fall")
    # a swap of rise and fall, or a factor of 2 on any spread, is far outside 1 fs
    assert abs(rise - fall) > 1e-3
    assert delays[("scalar", "late", "rise")] == pytest.approx(rise, abs=1e-6)
    assert delays[("scalar", "early", "fall")] == pytest.approx(fall, abs=1e-6)
    sd_rise, sd_fall = hand_table("ocv_std_dev_cell_rise"), hand_table("ocv_std_dev_cell_fall")
    assert delays[("normal", "late", "rise")] == pytest.approx(rise + 3 * sd_rise, abs=1e-6)
    assert delays[("normal", "early", "fall")] == pytest.approx(fall - 3 * sd_fall, abs=1e-6)
    # skew_normal: both sides move by the same skewed distance from the mean, early as well as late
    shift, skewness = hand_table("ocv_mean_shift_cell_rise"), hand_table("ocv_skewness_cell_rise")
    distance = sd_rise * (3 + 4 * skewness / 3)
    assert delays[("skew_normal", "late", "rise")] == pytest.approx(rise + shift + distance, abs=1e-6)
    assert delays[("skew_normal", "early", "rise")] == pytest.approx(rise + shift - distance, abs=1e-6)


def test_end_to_end_unused_groups(end_to_end):
    _, _, _, unused = end_to_end
    assert unused == {(f"ocv_sigma_{base}", side) for base in ("cell_rise", "cell_fall", "rise_transition",
                                                               "fall_transition") for side in ("early", "late")}


def test_unused_groups_must_stand_in_pending_and_only_they():
    unused = {staread.WrittenGroup("cell_a", "clk_q", "ocv_sigma_cell_rise", "early"),
              staread.WrittenGroup("cell_b", "clk_q", "ocv_sigma_cell_rise", "late")}
    assert staread.pending_problems(unused, {"scope:json:ocv_sigma_cell_rise", "scope:check:fit"}) == []
    missing = staread.pending_problems(unused, {"scope:check:fit"})
    assert len(missing) == 1 and "not in signoff/pending" in missing[0]
    stale = staread.pending_problems(set(), {"scope:json:ocv_sigma_cell_rise"})
    assert len(stale) == 1 and "uses that group" in stale[0]


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(staread.StaReadError):
        staread.pending_keys(tmp_path / "pending")


def test_move_and_match_limits():
    # just inside and just past each tolerance, both orders
    base = 0.381802
    inside, past = staread.MOVE_TOLERANCE_NS * 0.9, staread.MOVE_TOLERANCE_NS * 1.1
    for sign in (1, -1):
        assert staread.moved(reading(base), reading(base + sign * inside)) == []
        assert "late rise delay" in staread.moved(reading(base), reading(base + sign * past))
    inside, past = staread.MATCH_TOLERANCE_NS * 0.9, staread.MATCH_TOLERANCE_NS * 1.1
    predicted = {"below": base - inside, "above": base + inside, "far_below": base - past, "far_above": base + past}
    assert sorted(staread.matching(base, predicted)) == ["above", "below"]

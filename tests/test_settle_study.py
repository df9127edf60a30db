"""The settle time study's judgement: moves in lattice steps, the largest in either sense, and refusals."""

import math

import pandas as pd
import pytest

from jetskew.runs import bench

LATTICE = 0.5
PIN = "sky130_fd_sc_hd__sdfxtp_1/D"
OTHER = "sky130_fd_sc_hd__dfxtp_4/D"


def frame(values, failures=None):
    failures = failures or {}
    return pd.DataFrame({"measure": list(values), "value": list(values.values()),
                         "failures": [failures.get(m, "") for m in values]})


def study(short, long):
    rows = bench.settle_rows(short, long, LATTICE)
    return rows, bench.settle_report("tt", 1e-9, LATTICE, rows, {1e-9: 10.0, 2e-9: 12.0})


def test_a_move_of_one_step_holds_and_the_next_step_misses():
    short = {PIN: {"d_hold_rise_g00_scd0_qold": -0.0770, "d_setup_rise_g00_scd0_qold": 0.1350}}
    rows, (text, held) = study(short, {PIN: {"d_hold_rise_g00_scd0_qold": -0.0775, "d_setup_rise_g00_scd0_qold": 0.1350}})
    assert held and text.splitlines()[2].startswith("PASS")
    assert "by at most 1 lattice step (0.5 ps)" in text and "more than one step:" not in text
    assert [r.steps for r in rows] == [-1, 0]
    rows, (text, held) = study(short, {PIN: {"d_hold_rise_g00_scd0_qold": -0.0780, "d_setup_rise_g00_scd0_qold": 0.1350}})
    assert not held and text.splitlines()[2].startswith("MISS")
    assert "by at most 2 lattice steps (1 ps), against a limit of one step (0.5 ps)" in text
    assert text.rstrip().endswith(f"| {PIN} | d_hold_rise_g00_scd0_qold | -77.00 | -78.00 | -2 |")


def test_the_largest_move_is_found_in_either_sense_and_either_order():
    one = {"d_hold_rise_g00": (-0.0660, -0.0770), "d_hold_fall_g00": (-0.1885, -0.1835)}
    for order in (list(one), list(reversed(one))):
        short = {PIN: {m: one[m][0] for m in order}}
        long = {PIN: {m: one[m][1] for m in order}}
        rows, (text, held) = study(short, long)
        worst = bench.worst_settle(rows)
        assert worst.measure == "d_hold_rise_g00" and worst.steps == -22
        # by hand: -77.0 ps less -66.0 ps is -11.0 ps, 22 steps of 0.5 ps
        assert "moves a nominal setup or hold search by at most 22 lattice steps (11 ps)" in text
        assert "| -11 | d_hold_rise_g00 | -66.00 | -77.00 |" in text
    # a rise by more than a larger fall
    rows, _ = study({PIN: {"a": 0.0, "b": 0.0}}, {PIN: {"a": -0.003, "b": 0.0035}})
    assert bench.worst_settle(rows).measure == "b"
    rows, _ = study({PIN: {"b": 0.0, "a": 0.0}}, {PIN: {"b": 0.0035, "a": -0.003}})
    assert bench.worst_settle(rows).measure == "b"


def test_each_pin_has_its_row_and_the_worst_pin_leads():
    short = {OTHER: {"d_hold_rise_g00": -0.050}, PIN: {"d_hold_rise_g00": -0.066}}
    long = {OTHER: {"d_hold_rise_g00": -0.0505}, PIN: {"d_hold_rise_g00": -0.077}}
    rows, (text, held) = study(short, long)
    assert not held
    assert f"largest move is {PIN} d_hold_rise_g00" in text
    assert f"| {OTHER} | 1 | 1 | 0 | -0.5 |" in text and f"| {PIN} | 1 | 0 | 1 | -11 |" in text


@pytest.mark.parametrize("short, long, reason", [
    ({PIN: {"a": 0.001}}, {PIN: {"b": 0.001}}, "one settle time only"),
    ({PIN: {"a": 0.001}}, {OTHER: {"a": 0.001}}, "at twice it"),
    ({}, {}, "at twice it"),
    ({PIN: {"a": 0.00125}}, {PIN: {"a": 0.001}}, "not on the 0.5 ps lattice"),
])
def test_a_study_that_does_not_pair_up_or_leaves_the_lattice_refuses(short, long, reason):
    with pytest.raises(bench.SettleStudyError, match=reason):
        bench.settle_rows(short, long, LATTICE)


@pytest.mark.parametrize("table, reason", [
    (frame({"a": 0.001}, {"a": "no sign change within 4 ns"}), "1 nominal searches failed"),
    (frame({"a": "0.00x1"}), "is not a number"),
    (frame({"a": math.nan}), "is not finite"),
    (frame({}), "no nominal searches"),
    (pd.concat([frame({"a": 0.001}), frame({"a": 0.0015})]), "a searched twice"),
    (None, "no nominal searches"),
])
def test_a_failed_missing_or_garbled_search_refuses(table, reason):
    with pytest.raises(bench.SettleStudyError, match=reason):
        bench.settle_values(table, PIN)


def test_no_rows_refuses():
    with pytest.raises(bench.SettleStudyError, match="no rows"):
        bench.worst_settle([])


def test_only_a_study_of_every_pin_writes_the_committed_report():
    config = {"pins": {PIN: {}, OTHER: {}}}
    assert bench.settle_target("tt", {OTHER: None, PIN: None}, config) == bench.ROOT / "reports/tt/settle.md"
    assert bench.settle_target("tt", {PIN: None}, config) == bench.BUILD / "tt/settle.md"
    assert bench.settle_target("tt", {OTHER: None}, config) == bench.BUILD / "tt/settle.md"
    for studied in ({}, {PIN: None, "sky130_fd_sc_hd__nokit/D": None}):
        with pytest.raises(bench.SettleStudyError, match="against the constrained pins"):
            bench.settle_target("tt", studied, config)

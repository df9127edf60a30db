import numpy as np
import pandas as pd
import pytest

from jetskew.checks.between_points import bound_ps, interpolate, lvf_row, nominal_row, table_error
from jetskew.decks.points import Point
from jetskew.stats import tables

INDEX_1 = [0.1, 0.5, 1.5]
INDEX_2 = [0.01, 0.05, 0.2]


def plane(x, y):
    return 0.3 + 0.2 * x + 1.5 * y + 0.4 * x * y


VALUES = np.array([[plane(x, y) for y in INDEX_2] for x in INDEX_1])


def test_corners_all_differ():
    assert len(set(VALUES.ravel())) == VALUES.size


@pytest.mark.parametrize("x, y", [(0.3, 0.02), (1.2, 0.03), (0.2, 0.15), (1.1, 0.12), (1.49, 0.199)])
def test_off_grid_in_both_axes_and_last_interval(x, y):
    # a bilinear surface is reproduced exactly by bilinear interpolation
    assert interpolate(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(plane(x, y), rel=1e-12)


def test_hand_value_in_last_interval():
    # u = (1.0 - 0.5) / 1.0 = 0.5, v = (0.125 - 0.05) / 0.15 = 0.5
    corners = [VALUES[1, 1], VALUES[2, 1], VALUES[1, 2], VALUES[2, 2]]
    assert interpolate(INDEX_1, INDEX_2, VALUES, 1.0, 0.125) == pytest.approx(sum(corners) / 4, rel=1e-12)


def test_axes_are_not_swapped():
    swapped = interpolate(INDEX_2, INDEX_1, VALUES.T, 0.03, 1.2)
    assert swapped == pytest.approx(interpolate(INDEX_1, INDEX_2, VALUES, 1.2, 0.03), rel=1e-12)
    # the two axes do not overlap, so a swapped point lies off the table and must not be extrapolated
    with pytest.raises(ValueError, match="out of bounds"):
        interpolate(INDEX_1, INDEX_2, VALUES, 0.03, 1.2)


def test_garbled_tables_fail():
    with pytest.raises(ValueError):
        interpolate(INDEX_1, INDEX_2, VALUES[:2], 0.3, 0.02)
    with pytest.raises(ValueError):
        interpolate([0.1, 0.1, 1.5], INDEX_2, VALUES, 0.3, 0.02)


def test_off_grid_bound_just_past_limits():
    point = Point("u0", 0.3, 0.02)
    # 100 ps direct: 5% is 5 ps, larger than 2 ps
    assert nominal_row(point, "delay", "rise", 0.100, 0.1050)["pass"]
    assert not nominal_row(point, "delay", "rise", 0.100, 0.10501)["pass"]
    assert not nominal_row(point, "delay", "rise", 0.100, 0.09499)["pass"]
    # 20 ps direct: 2 ps is larger than 5%
    assert nominal_row(point, "slew", "fall", 0.020, 0.0220)["pass"]
    assert not nominal_row(point, "slew", "fall", 0.020, 0.02201)["pass"]


def test_bound_follows_the_magnitude():
    assert bound_ps(0.100) == pytest.approx(5.0)
    assert bound_ps(-0.100) == pytest.approx(5.0)
    assert bound_ps(0.039) == pytest.approx(2.0)
    assert bound_ps(0.041) == pytest.approx(2.05)


@pytest.mark.parametrize("direct, interpolated, sign", [(0.060, 0.062, 1), (0.060, 0.058, -1),
                                                       (-0.060, -0.058, 1), (-0.060, -0.062, -1)])
def test_nominal_and_lvf_rows_sign_errors_alike(direct, interpolated, sign):
    point = Point("u0", 0.3, 0.02)
    nominal = nominal_row(point, "delay", "rise", direct, interpolated)
    lvf = lvf_row(point, "delay", "rise", "mean_shift", direct, interpolated)
    for row in (nominal, lvf):
        assert row["error_ps"] == pytest.approx(sign * 2.0)
        assert row["error_pct"] == pytest.approx(sign * 100 * 2 / 60)
        assert row["bound_ps"] == pytest.approx(3.0)
        assert row["pass"]


def test_error_against_zero_has_no_percent():
    error_ps, error_pct = table_error(0.001, 0.0)
    assert error_ps == pytest.approx(1.0)
    assert error_pct != error_pct


def _state_nominal(delays):
    """delays: {(state_arc, edge, label): (delay, slew)}"""
    rows = []
    for (state_arc, edge, label), (delay, slew) in delays.items():
        rows.append({"measure": f"{state_arc}_delay_{edge}_{label}", "value": delay})
        rows.append({"measure": f"{state_arc}_slew_{edge}_{label}", "value": slew})
    return pd.DataFrame(rows)


@pytest.mark.parametrize("first, second, slower", [(0.30, 0.31, "clk_q_b"), (0.31, 0.30, "clk_q_a")])
def test_slowest_state_either_order(first, second, slower):
    nominal = _state_nominal({
        ("clk_q_a", "rise", "g00"): (first, 0.05), ("clk_q_b", "rise", "g00"): (second, 0.07),
        ("clk_q_a", "fall", "g00"): (0.2, 0.04), ("clk_q_b", "fall", "g00"): (0.2, 0.06),
    })
    samples = pd.DataFrame({"seed": [1, 2],
                            "clk_q_a_delay_rise_g00": [1.0, 2.0], "clk_q_b_delay_rise_g00": [3.0, 4.0],
                            "clk_q_a_slew_rise_g00": [5.0, 6.0], "clk_q_b_slew_rise_g00": [7.0, 8.0]})
    composed, columns, choice = tables.compose_slowest(nominal, samples, "clk_q", ["clk_q_a", "clk_q_b"])
    assert choice[("rise", "g00")] == slower
    # a tie goes to the first state
    assert choice[("fall", "g00")] == "clk_q_a"
    table = tables.nominal_lookup(composed)
    assert table["clk_q_delay_rise_g00"] == max(first, second)
    # the slew comes from the state whose delay was taken
    assert table["clk_q_slew_rise_g00"] == (0.07 if slower == "clk_q_b" else 0.05)
    expected = [3.0, 4.0] if slower == "clk_q_b" else [1.0, 2.0]
    assert list(columns["clk_q_delay_rise_g00"]) == expected


def test_slowest_state_needs_every_state():
    nominal = _state_nominal({("clk_q_a", "rise", "g00"): (0.3, 0.05), ("clk_q_a", "fall", "g00"): (0.3, 0.05)})
    with pytest.raises(KeyError):
        tables.slowest_states(nominal, ["clk_q_a", "clk_q_b"])


def test_single_state_is_passed_through():
    nominal = _state_nominal({("clk_q", "rise", "g00"): (0.3, 0.05)})
    samples = pd.DataFrame({"seed": [1]})
    composed, columns, choice = tables.compose_slowest(nominal, samples, "clk_q", ["clk_q"])
    assert composed is nominal and columns is samples and choice == {}

"""Surfaces, cross-validation, the bound split and the training grid of the sensitivity fit, on synthetic data."""

import numpy as np
import pandas as pd
import pytest
from scipy.optimize import brentq

from jetskew import config
from jetskew.checks import fit as fitcheck
from jetskew.decks import points
from jetskew.decks.points import TrainingGrid
from jetskew.stats import crossval, fit, sensitivity

TRANSITIONS = [0.01, 0.05, 0.28, 1.5]
LOADS = [0.0005, 0.005, 0.05, 0.5]
LABELS = [[f"g{i}{j}" for j in (0, 2, 4, 6)] for i in (0, 2, 4, 6)]
CELL = "sky130_fd_sc_hd__dfxtp_4"


def on_grid(function):
    return np.array([[function(t, c) for c in LOADS] for t in TRANSITIONS])


def bilinear_plane(t, c):
    return 1 + 2 * t + 3 * c + 5 * t * c


def quadratic_in_transition(t, c):
    return t ** 2 + c


# surfaces


@pytest.mark.parametrize("kind", fit.SURFACES)
@pytest.mark.parametrize("transition, load", [(0.03, 0.002), (0.9, 0.2), (0.03, 0.2), (0.9, 0.002)])
def test_surface_reproduces_a_bilinear_table_off_the_grid(kind, transition, load):
    # corners 1.021525, 1.0265, 2.275, 7.0
    surface = fit.Surface(TRANSITIONS, LOADS, on_grid(bilinear_plane), kind, "linear")
    assert surface(transition, load) == pytest.approx(bilinear_plane(transition, load), rel=1e-12)


@pytest.mark.parametrize("t0, t1, load", [(0.05, 0.28, 0.02), (0.28, 1.5, 0.3), (0.28, 1.5, 0.05)])
def test_bilinear_misses_a_quadratic_by_a_quarter_interval_squared(t0, t1, load):
    # at the middle of t0..t1 the chord gives (t0^2 + t1^2) / 2 against ((t0 + t1) / 2)^2,
    # a miss of (t1 - t0)^2 / 4: 0.013225 on 0.05..0.28 and 0.3721 on 0.28..1.5; the load term is linear
    middle = (t0 + t1) / 2
    surface = fit.Surface(TRANSITIONS, LOADS, on_grid(quadratic_in_transition), "bilinear", "linear")
    miss = surface(middle, load) - quadratic_in_transition(middle, load)
    assert miss == pytest.approx((t1 - t0) ** 2 / 4, rel=1e-12)


@pytest.mark.parametrize("transition, load", [(0.165, 0.02), (0.89, 0.3), (0.03, 0.002)])
def test_smooth_surface_recovers_a_quadratic(transition, load):
    surface = fit.Surface(TRANSITIONS, LOADS, on_grid(quadratic_in_transition), "smooth", "linear")
    assert surface(transition, load) == pytest.approx(quadratic_in_transition(transition, load), rel=1e-12)


@pytest.mark.parametrize("kind", fit.SURFACES)
@pytest.mark.parametrize("transition, load", [(2.0, 0.01), (0.005, 0.01), (0.1, 0.6), (0.1, 0.0001)])
def test_point_outside_the_grid_fails(kind, transition, load):
    surface = fit.Surface(TRANSITIONS, LOADS, on_grid(bilinear_plane), kind, "linear")
    with pytest.raises(fit.FitError, match="outside the training grid"):
        surface(transition, load)


def test_unknown_surface_or_axes_fails():
    with pytest.raises(fit.FitError, match="surface must be one of"):
        fit.Surface(TRANSITIONS, LOADS, on_grid(bilinear_plane), "cubic", "linear")
    with pytest.raises(fit.FitError, match="axes must be one of"):
        fit.Surface(TRANSITIONS, LOADS, on_grid(bilinear_plane), "bilinear", "sqrt")


@pytest.mark.parametrize("kind", fit.SURFACES)
def test_nan_grid_value_fails(kind):
    values = on_grid(bilinear_plane)
    values[2, 1] = np.nan
    with pytest.raises(fit.FitError, match="NaN"):
        fit.Surface(TRANSITIONS, LOADS, values, kind, "linear")


@pytest.mark.parametrize("transitions", [[0.01, 0.28, 0.05, 1.5], [0.01, 0.05, 0.05, 1.5]])
def test_axis_not_increasing_fails(transitions):
    with pytest.raises(fit.FitError, match="increasing"):
        fit.Surface(transitions, LOADS, on_grid(bilinear_plane), "bilinear", "linear")
    with pytest.raises(fit.FitError, match="increasing"):
        fit.Surface(TRANSITIONS, [c * 1e3 for c in transitions], on_grid(bilinear_plane), "smooth", "linear")


@pytest.mark.parametrize("kind", fit.SURFACES)
def test_surface_carries_vectors_and_matrices_by_component(kind):
    vectors = np.stack([on_grid(bilinear_plane), on_grid(quadratic_in_transition), -on_grid(bilinear_plane) * 2],
                       axis=-1)
    matrices = vectors[..., :2, None] * np.array([1.0, -3.0])
    for values in (vectors, matrices):
        whole = fit.Surface(TRANSITIONS, LOADS, values, kind, "linear")(0.9, 0.002)
        assert whole.shape == values.shape[2:]
        for index in np.ndindex(values.shape[2:]):
            component = fit.Surface(TRANSITIONS, LOADS, values[(slice(None), slice(None), *index)], kind, "linear")
            assert whole[index] == pytest.approx(component(0.9, 0.002), rel=1e-12)


# cross-validation on the training grid


def coefficient_fits(c0, a, B, residual_var):
    """One-parameter fits whose coefficients are the given functions of transition and load."""
    return [[fit.QuadraticFit(("z:x0.delvto",), c0(t, c), np.array([a(t, c)]), np.array([[B(t, c)]]),
                              residual_var) for c in LOADS] for t in TRANSITIONS]


def test_coefficients_bilinear_in_transition_and_load_cross_validate_to_zero():
    fits = coefficient_fits(lambda t, c: 1e-3 + 2e-3 * t - 4e-3 * c,
                            lambda t, c: 0.01 + 0.02 * t + 0.03 * c + 0.05 * t * c,
                            lambda t, c: 0.5e-3 + 1e-3 * t * c - 0.2e-3 * t, 0.0)
    rows = crossval.cross_validate(TRANSITIONS, LOADS, fits, LABELS, "bilinear", "linear")
    # two inner rows and two inner columns of four points, three figures each
    assert len(rows) == 4 * 4 * 3
    for row in rows:
        assert row["predicted"] == pytest.approx(row["own"], rel=1e-12, abs=1e-15)


def quadratic_linear_term():
    # a = 0.01 + 0.1 t^2 ns, B = 1 ps, residual 1 ps^2, all in ns
    return coefficient_fits(lambda t, c: 0.0, lambda t, c: 0.01 + 0.1 * t ** 2, lambda t, c: 1e-3, 1e-6)


def test_left_out_row_misses_std_dev_by_the_bilinear_error_of_a():
    rows = crossval.cross_validate(TRANSITIONS, LOADS, quadratic_linear_term(), LABELS, "bilinear", "linear")
    # 0.05 left out, chord from 0.01 to 0.28: t^2 there is t1^2 + (t1 - t0)(t2 - t1) = 0.0025 + 0.0092 = 0.0117
    # predicted a = 0.01117 against its own 0.01025
    # std dev = sqrt(a.a + 2 tr B^2 + residual): sqrt(0.01117^2 + 3e-6) - sqrt(0.01025^2 + 3e-6) = 0.908 ps
    expected = (0.01117 ** 2 + 3e-6) ** 0.5 - (0.01025 ** 2 + 3e-6) ** 0.5
    std_dev = [r for r in rows if r["left_out"] == "transition 0.05" and r["figure"] == "std_dev"]
    assert [r["point"] for r in std_dev] == LABELS[1]
    for row in std_dev:
        assert row["error"] == pytest.approx(expected, rel=1e-12)
        assert row["error"] == pytest.approx(0.908e-3, abs=0.001e-3)


def test_smooth_surface_interpolates_through_three_rows_exactly():
    rows = crossval.cross_validate(TRANSITIONS, LOADS, quadratic_linear_term(), LABELS, "smooth", "linear")
    assert len(rows) == 4 * 4 * 3
    for row in rows:
        assert row["error"] == pytest.approx(0.0, abs=1e-12)


def test_folds_are_inner_rows_then_inner_columns():
    assert crossval.folds(4, 4) == [(0, 1), (0, 2), (1, 1), (1, 2)]
    assert crossval.folds(5, 3) == [(0, 1), (0, 2), (0, 3), (1, 1)]
    for rows, columns in ((2, 4), (4, 2)):
        with pytest.raises(fit.FitError, match="no inner row and column"):
            crossval.folds(rows, columns)


def test_cross_validation_of_two_rows_fails():
    fits = quadratic_linear_term()
    with pytest.raises(fit.FitError):
        crossval.cross_validate(TRANSITIONS[:2], LOADS, fits[:2], LABELS[:2], "bilinear", "linear")


# the bound split and the choice


def bumped_fits(std_dev_ps=0.0, skewness=0.0):
    """A flat 20 ps arc with one training point (g22) off by a given std dev and skewness.

    Leaving out its row or column predicts the flat arc there, so that point's error is the bump;
    every other left-out point is bridged by a bilinear weight below one and misses by less.
    """
    a = 20e-3

    def skew(b):
        return (6 * a * a * b + 8 * b ** 3) / (a * a + 2 * b * b) ** 1.5

    # B is set for the skewness and c0 takes back its mean shift tr B
    b = brentq(lambda b: skew(b) - skewness, -a, a, xtol=1e-18) if skewness else 0.0
    fits = [[fit.QuadraticFit(("z:x0.delvto",), 0.0, np.array([a]), np.zeros((1, 1)), 0.0) for _ in LOADS]
            for _ in TRANSITIONS]
    fits[1][1] = fit.QuadraticFit(("z:x0.delvto",), -b, np.array([a + std_dev_ps * 1e-3]), np.array([[b]]), 0.0)
    return fits


def sizing_rows(broken=()):
    """Sizing rows of every anchor at 0.2 ps noise; anchors in broken miss the rule at g40."""
    return [{"anchor": anchor, "point": label, "rule_met": not (anchor in broken and label == "g40"),
             "noise_ps": 0.2, "noise_limit_ps": 1e3 * fitcheck.BOUNDS["std_dev"] * fitcheck.NOISE_SHARE}
            for anchor in fitcheck.ANCHORS for row in LABELS for label in row]


def choose(fits, sizing=None):
    axes = TrainingGrid(TRANSITIONS, LOADS, LABELS)
    return fitcheck.choose("clk_q", "delay", "rise", axes, fits, sizing or sizing_rows())


def every_anchor(fits):
    return {anchor: fits for anchor in fitcheck.ANCHORS}


def test_std_dev_just_inside_half_the_bound_passes():
    choice, rows = choose(every_anchor(bumped_fits(std_dev_ps=0.499)))
    assert choice["cv_std_dev"] == pytest.approx(-0.499, rel=1e-9)
    assert choice["cv_std_dev_point"] == "g22"
    assert fitcheck.split_reason(choice, rows) is None


def test_std_dev_just_past_half_the_bound_is_the_reason():
    choice, rows = choose(every_anchor(bumped_fits(std_dev_ps=0.501)))
    # Leaving out g22's row or its column misses there by the same bump. Which of the two comes out
    # larger in the last digits differs between hosts (the smooth surface's solve), so either is named.
    tied = [r["error"] for r in rows if r["point"] == "g22" and r["figure"] == "std_dev"
            and (r["anchor"], r["surface"], r["axes"]) == (choice["anchor"], choice["surface"], choice["axes"])]
    assert len(tied) == 2 and tied == pytest.approx([-0.501, -0.501], rel=1e-9)
    reason = fitcheck.split_reason(choice, rows)
    assert reason.startswith(("cross-validation std_dev at g22 (transition 0.05 left out",
                              "cross-validation std_dev at g22 (load 0.005 left out"))
    assert reason.endswith("-0.501 ps, limit 0.500 ps")


def test_skewness_just_inside_half_the_bound_passes():
    choice, rows = choose(every_anchor(bumped_fits(skewness=0.199)))
    assert choice["cv_skewness"] == pytest.approx(-0.199, rel=1e-9)
    assert fitcheck.split_reason(choice, rows) is None


def test_skewness_just_past_half_the_bound_is_the_reason():
    choice, rows = choose(every_anchor(bumped_fits(skewness=0.201)))
    reason = fitcheck.split_reason(choice, rows)
    assert reason.startswith("cross-validation skewness at g22")
    assert reason.endswith("-0.201, limit 0.200")


@pytest.mark.parametrize("noise_ps, passes", [(0.333, True), (0.334, False)])
def test_noise_just_inside_and_just_past_a_third_of_the_bound(noise_ps, passes):
    choice = {"anchor": "linear", "surface": "bilinear", "axes": "linear", "noise_ps": noise_ps,
              "noise_point": "g40", "noise_limit_ps": 1e3 * fitcheck.BOUNDS["std_dev"] * fitcheck.NOISE_SHARE}
    reason = fitcheck.split_reason(choice, [])
    if passes:
        assert reason is None
    else:
        assert reason.startswith("fit noise at g40")
        assert reason.endswith("0.334 ps, limit 0.333 ps")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("better", ["linear", "none"])
def test_smaller_worst_share_is_chosen_in_either_candidate_order(monkeypatch, order, better):
    monkeypatch.setattr(fitcheck, "CANDIDATES", fitcheck.CANDIDATES[::order])
    fits = {"linear": bumped_fits(std_dev_ps=0.4), "none": bumped_fits(std_dev_ps=0.45)}
    fits[better] = bumped_fits(std_dev_ps=0.2)
    choice, _ = choose(fits)
    # 0.2 ps of the 0.5 ps limit; the surfaces of one anchor can tie, so only the anchor is fixed
    assert choice["anchor"] == better
    assert choice["share"] == pytest.approx(0.4, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_anchor_that_breaks_the_noise_rule_is_not_chosen(monkeypatch, order):
    monkeypatch.setattr(fitcheck, "CANDIDATES", fitcheck.CANDIDATES[::order])
    fits = {"linear": bumped_fits(std_dev_ps=0.1), "none": bumped_fits(std_dev_ps=0.4)}
    choice, _ = choose(fits, sizing_rows(broken=("linear",)))
    assert choice["anchor"] == "none"
    # when every anchor breaks it, the least worst share is taken again
    choice, _ = choose(fits, sizing_rows(broken=fitcheck.ANCHORS))
    assert choice["anchor"] == "linear"


HALF_BOUNDS = {"mean_shift": 0.5, "std_dev": 0.5, "skewness": 0.2}


def test_worst_takes_the_larger_error_in_both_orders():
    rows = [{"figure": "std_dev", "error": 0.3, "point": "g22"}, {"figure": "std_dev", "error": -0.4, "point": "g42"}]
    for ordered in (rows, rows[::-1]):
        assert crossval.worst(ordered, HALF_BOUNDS)["point"] == "g42"


def test_worst_compares_figures_by_share_of_their_bound():
    # 0.3 ps of 0.5 ps is 0.6, 0.15 of 0.2 is 0.75
    rows = [{"figure": "std_dev", "error": 0.3, "point": "g22"}, {"figure": "skewness", "error": -0.15, "point": "g42"}]
    for ordered in (rows, rows[::-1]):
        assert crossval.worst(ordered, HALF_BOUNDS)["figure"] == "skewness"
        assert crossval.worst(ordered, HALF_BOUNDS, "std_dev")["point"] == "g22"


# added training values


@pytest.fixture(scope="module")
def dfxtp_4():
    from jetskew.decks.testbench import cell_testbench
    from jetskew.runs import sets

    kit, _ = sets.setup([CELL], "tt")
    return cell_testbench(CELL, kit)


def samples_with(**points_added):
    entry = {"slice": [0, 3, 6], "unseen": [[0, 4], [2, 1], [4, 2], [5, 5]], "training": [0, 2, 4, 6]}
    entry.update(points_added)
    return {"points": entry}


def test_shipped_axis_and_judged_transitions(dfxtp_4):
    assert dfxtp_4.grid["index_1"] == [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
    judged = points.judged_values(dfxtp_4, samples_with(), 0)
    assert 0.122474 in judged and 0.650743 in judged


SHIPPED_TRANSITIONS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]


def position_of(value):
    """The fractional position of a transition on the shipped axis, inverse of points.position_value."""
    i = max(k for k in range(len(SHIPPED_TRANSITIONS) - 1) if SHIPPED_TRANSITIONS[k] <= value)
    return i + np.log(value / SHIPPED_TRANSITIONS[i]) / np.log(SHIPPED_TRANSITIONS[i + 1] / SHIPPED_TRANSITIONS[i])


def test_position_value_blends_geometrically():
    # position 4.5 is the geometric middle of 0.282311 and 0.650743: sqrt(0.18371) = 0.4286163
    assert points.position_value(SHIPPED_TRANSITIONS, 4.5) == 0.4286163
    assert points.position_value(SHIPPED_TRANSITIONS, 1) == 0.0230506
    assert points.position_value(SHIPPED_TRANSITIONS, 6) == 1.5
    for outside in (-0.1, 6.01):
        with pytest.raises(config.ConfigError, match="outside the shipped axis"):
            points.position_value(SHIPPED_TRANSITIONS, outside)


@pytest.mark.parametrize("factor", [1.19, 1 / 1.19])
def test_added_value_within_the_clearance_is_refused(dfxtp_4, factor):
    with pytest.raises(config.ConfigError, match="within 20% of the judged value 0.650743"):
        points.training_axis(dfxtp_4, samples_with(training_added=[position_of(0.650743 * factor)]), 0)


@pytest.mark.parametrize("factor", [1.21, 1 / 1.21])
def test_added_value_past_the_clearance_is_taken(dfxtp_4, factor):
    # 0.787399 and 0.537804 also lie 25% from the judged 0.9879851 and 0.4286163
    position = position_of(0.650743 * factor)
    values, tokens = points.training_axis(dfxtp_4, samples_with(training_added=[position]), 0)
    value = points.position_value(SHIPPED_TRANSITIONS, position)
    assert value == pytest.approx(0.650743 * factor, rel=1e-6)
    assert value in values and tokens[values.index(value)] == "a"


@pytest.mark.parametrize("position", [3, 5])
def test_held_out_shipped_position_is_refused(dfxtp_4, position):
    with pytest.raises(config.ConfigError, match=f"is shipped position {position}, which is held out"):
        points.training_axis(dfxtp_4, samples_with(training_added=[position]), 0)


def test_shipped_position_one_is_labelled_as_on_the_grid(dfxtp_4):
    grid = points.training_grid(dfxtp_4, samples_with(training_added=[1]))
    assert grid.transitions == [0.01, 0.0230506, 0.0531329, 0.282311, 1.5]
    assert grid.loads[1] == dfxtp_4.grid["index_2"][1]
    assert grid.labels[1] == ["g10", "g11", "g12", "g14", "g16"]


def test_off_grid_value_is_labelled_by_letter(dfxtp_4):
    grid = points.training_grid(dfxtp_4, samples_with(training_added=[3.6, 5.25]))
    assert grid.transitions == [0.01, 0.0531329, 0.2021409, 0.282311, 0.8018256, 1.5]
    # both axes take the added positions; a point with an off-grid value on either axis is x<row><column>
    assert grid.labels[0] == ["g00", "g02", "x0a", "g04", "x0b", "g06"]
    assert grid.labels[2] == ["xa0", "xa2", "xaa", "xa4", "xab", "xa6"]
    assert grid.labels[3] == ["g40", "g42", "x4a", "g44", "x4b", "g46"]


@pytest.mark.parametrize("position", [6.5, -1])
def test_added_value_outside_the_axis_is_refused(dfxtp_4, position):
    with pytest.raises(config.ConfigError, match="outside the shipped axis"):
        points.training_axis(dfxtp_4, samples_with(training_added=[position]), 0)


def test_added_values_not_increasing_are_refused(dfxtp_4):
    with pytest.raises(config.ConfigError, match="must increase"):
        points.training_axis(dfxtp_4, samples_with(training_added=[5.25, 3.6]), 0)
    with pytest.raises(config.ConfigError, match="must increase"):
        points.training_axis(dfxtp_4, samples_with(training_added=[3.6, 3.6]), 1)


def test_held_out_training_position_is_refused(dfxtp_4):
    with pytest.raises(config.ConfigError, match=r"positions \[3\] are held out"):
        points.training_grid(dfxtp_4, samples_with(training=[0, 2, 3, 6]))


# one-sigma rows


MEASURE = "clk_q_delay_rise_g22"
NOMINAL = {MEASURE: 0.3}


def one_sigma_rows():
    # the layout of data/tt/sensitivity: parameter, offset, z, deck, deck_hash, then one column per measure
    return pd.DataFrame({"parameter": ["x0.delvto", "x0.delvto", "x1.toxe", "x1.toxe"], "offset": [-1, 1, -1, 1],
                         "z": [-1.0, 1.0, -1.0, 1.0], "deck": ["d0", "d1", "d2", "d3"],
                         "deck_hash": ["h0", "h1", "h2", "h3"], MEASURE: [0.296, 0.305, 0.2999, 0.3002]})


def test_one_sigma_rows_by_hand():
    names, a, b = sensitivity.sensitivities(one_sigma_rows(), NOMINAL, MEASURE)
    # x0: a = (0.305 - 0.296) / 2 = 4.5 ps, b = (0.305 + 0.296 - 0.6) / 2 = 0.5 ps
    assert names == ["x0.delvto", "x1.toxe"]
    assert a == pytest.approx([4.5e-3, 0.15e-3], rel=1e-9)
    assert b == pytest.approx([0.5e-3, 0.05e-3], rel=1e-9)


def test_missing_down_row_names_the_parameter():
    rows = one_sigma_rows()
    with pytest.raises(sensitivity.SensitivityError, match=r"without both offsets: \['x1.toxe'\]"):
        sensitivity.sensitivities(rows.drop(index=2), NOMINAL, MEASURE)


@pytest.mark.parametrize("value", [np.nan, "garbled"])
def test_value_not_a_number_names_the_parameter(value):
    rows = one_sigma_rows()
    rows[MEASURE] = rows[MEASURE].astype(object)
    rows.loc[3, MEASURE] = value
    # coerced as the committed tables are read
    rows[MEASURE] = pd.to_numeric(rows[MEASURE], errors="coerce")
    with pytest.raises(sensitivity.SensitivityError, match="one-sigma value of x1.toxe is not finite"):
        sensitivity.sensitivities(rows, NOMINAL, MEASURE)


def test_read_back_offset_off_one_sigma_names_the_parameter():
    rows = one_sigma_rows()
    rows.loc[3, "z"] = 0.9
    with pytest.raises(sensitivity.SensitivityError, match="deck of x1.toxe read back an offset other than one sigma"):
        sensitivity.sensitivities(rows, NOMINAL, MEASURE)


def test_missing_measure_column_names_the_measure():
    with pytest.raises(sensitivity.SensitivityError, match="clk_q_delay_fall_g22 missing"):
        sensitivity.sensitivities(one_sigma_rows(), {"clk_q_delay_fall_g22": 0.3}, "clk_q_delay_fall_g22")


def test_fit_parameter_without_one_sigma_rows_is_named():
    with pytest.raises(fitcheck.TrainingDataError, match="z:x2.delvto"):
        fitcheck.sensitivity_model(one_sigma_rows(), NOMINAL, ["z:x0.delvto", "z:x2.delvto"], MEASURE, "linear")


@pytest.mark.parametrize("transition, load", [(0.03, 0.002), (0.9, 0.2), (0.9, 0.002)])
def test_spline_surface_is_the_tensor_product_of_natural_splines(transition, load):
    # a separable table g(t) h(c) goes to S_g(t) S_h(c), the 1-D natural cubic splines of g and h;
    # corners g(0.01) h(0.0005), ..., g(1.5) h(0.5) all differ
    from scipy.interpolate import CubicSpline

    def g(t):
        return 1 + t + np.sqrt(t)

    def h(c):
        return 2 + c ** 0.3

    values = np.array([[g(t) * h(c) for c in LOADS] for t in TRANSITIONS])
    surface = fit.Surface(TRANSITIONS, LOADS, values, "spline", "linear")
    expected = (CubicSpline(TRANSITIONS, [g(t) for t in TRANSITIONS], bc_type="natural")(transition)
                * CubicSpline(LOADS, [h(c) for c in LOADS], bc_type="natural")(load))
    assert surface(transition, load) == pytest.approx(expected, rel=1e-12)
    # and not the bilinear value, so a spline that fell back to bilinear would fail
    bilinear = fit.Surface(TRANSITIONS, LOADS, values, "bilinear", "linear")(transition, load)
    assert abs(bilinear - expected) > 1e-3 * abs(expected)


def test_nominal_decks_cover_the_training_points_off_the_grid(dfxtp_4):
    from jetskew.decks import testbench

    sets = {"sets": config.load_config("samples.toml")["sets"]}
    samples = {**samples_with(training_added=[3.6, 4.75]), **sets}
    grid = points.training_grid(dfxtp_4, samples)
    off_grid = {label for row in grid.labels for label in row if label.startswith("x")}
    assert len(off_grid) == 36 - 16
    decks = {d.name.rsplit(".", 1)[1]: d for d in testbench.nominal_decks(dfxtp_4, samples)}
    assert {m.rsplit("_", 1)[1] for m in decks["training"].measures} == off_grid
    # without added positions there is no such deck
    assert "training" not in {d.name.rsplit(".", 1)[1] for d in testbench.nominal_decks(dfxtp_4, {**samples_with(), **sets})}

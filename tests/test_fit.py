"""The sensitivity fit on synthetic data: exact moments, recovery, draws, gates and bad training data."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
import scipy.stats

from jetskew import config
from jetskew.checks import fit as fitcheck
from jetskew.decks import points
from jetskew.stats import fit, sensitivity
from jetskew.stats.moments import skewness_standard_error, standard_errors
from jetskew.checks.between_points import interpolate

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BOUND = 1e-3


def two_parameter_fit(residual_var=0.0):
    # y = 1 + 2 z1 - 0.5 z2 + 0.3 z1^2 + 0.1 z1 z2 - 0.2 z2^2
    B = np.array([[0.3, 0.05], [0.05, -0.2]])
    return fit.QuadraticFit(("z:a", "z:b"), 1.0, np.array([2.0, -0.5]), B, residual_var)


# exact moments


def test_exact_moments_by_hand():
    # mean = 1 + tr B = 1 + 0.3 - 0.2 = 1.1
    # variance = a.a + 2 tr B^2 = 4.25 + 2 (0.0925 + 0.0425) = 4.52
    # B a = (0.575, 0.2), a'Ba = 1.15 - 0.1 = 1.05
    # B^3 diagonal = 0.028 and -0.00825, tr B^3 = 0.01975
    # third = 6 * 1.05 + 8 * 0.01975 = 6.458
    moments = two_parameter_fit().exact_moments()
    assert moments["mean_shift"] == pytest.approx(1.1, rel=1e-12)
    assert moments["std_dev"] == pytest.approx(4.52 ** 0.5, rel=1e-12)
    assert moments["skewness"] == pytest.approx(6.458 / 4.52 ** 1.5, rel=1e-12)

    # the residual adds variance and no third moment
    with_residual = two_parameter_fit(residual_var=0.48).exact_moments()
    assert with_residual["mean_shift"] == pytest.approx(1.1, rel=1e-12)
    assert with_residual["std_dev"] == pytest.approx(5.0 ** 0.5, rel=1e-12)
    assert with_residual["skewness"] == pytest.approx(6.458 / 5.0 ** 1.5, rel=1e-12)


def test_exact_moments_against_plain_monte_carlo():
    z = np.random.default_rng(5).standard_normal((400_000, 2))
    values = two_parameter_fit().evaluate(z)
    exact = two_parameter_fit().exact_moments()
    assert values.mean() == pytest.approx(exact["mean_shift"], abs=0.02)
    assert values.std(ddof=1) == pytest.approx(exact["std_dev"], abs=0.02)
    assert scipy.stats.skew(values, bias=False) == pytest.approx(exact["skewness"], abs=0.02)


def arc_like_fit():
    # an arc of 20 ps std dev in ns, with curvature of a fraction of a ps per sigma squared
    B = np.array([[0.3, 0.05], [0.05, -0.2]]) * 1e-3
    return fit.QuadraticFit(("z:a", "z:b"), 1e-3, np.array([20e-3, -5e-3]), B, 0.25e-6)


def test_latin_hypercube_draws_meet_the_draws_share():
    drawn = fit.draw_moments(arc_like_fit(), fit.normal_draws(20_000, 3, 50001))
    exact = arc_like_fit().exact_moments()
    for figure, bound in fitcheck.BOUNDS.items():
        assert abs(drawn[figure] - exact[figure]) <= bound * fitcheck.DRAWS_SHARE


# recovery of a known quadratic


def synthetic(count, seed, noise=0.3e-3):
    rng = np.random.default_rng(seed)
    parameters = [f"z:x{k}.delvto" for k in range(8)]
    a = np.array([40, -12, 6, 3, -2, 1, 0.5, 0.2]) * 1e-3
    B = np.zeros((8, 8))
    B[0, 0], B[1, 1], B[0, 1], B[1, 0] = 0.9e-3, -0.4e-3, 0.3e-3, 0.3e-3
    truth = fit.QuadraticFit(tuple(parameters), 0.2e-3, a, B, noise ** 2)
    z = rng.standard_normal((count, 8))
    return parameters, truth, z, truth.evaluate(z) + rng.normal(0, noise, count)


def test_known_quadratic_is_recovered_within_the_bounds():
    parameters, truth, z, y = synthetic(60, 11)
    fitted, met = fit.fit_point(z, y, parameters, BOUND)
    assert met
    assert set(fitted.quadratic[:2]) == {"z:x0.delvto", "z:x1.delvto"}
    assert fitted.a[0] == pytest.approx(truth.a[0], rel=0.02)
    assert fitted.B[0, 0] == pytest.approx(truth.B[0, 0], abs=0.2e-3)
    predicted, exact = fitted.exact_moments(), truth.exact_moments()
    assert abs(predicted["mean_shift"] - exact["mean_shift"]) <= BOUND
    assert abs(predicted["std_dev"] - exact["std_dev"]) <= BOUND
    assert abs(predicted["skewness"] - exact["skewness"]) <= 0.4
    drawn = fit.draw_moments(fitted, fit.normal_draws(20_000, 9, 50001))
    for figure, bound in fitcheck.BOUNDS.items():
        assert abs(drawn[figure] - predicted[figure]) <= bound * fitcheck.DRAWS_SHARE


def test_anchored_fit_adds_the_sensitivity_model():
    correction = fit.QuadraticFit(("z:a", "z:b"), 0.1, np.array([0.2, 0.0]), np.zeros((2, 2)), 0.01)
    whole = correction.anchored(np.array([1.8, -0.5]), np.array([0.3, -0.2]))
    assert whole.a.tolist() == pytest.approx([2.0, -0.5])
    assert np.diag(whole.B).tolist() == pytest.approx([0.3, -0.2])
    assert whole.exact_moments()["mean_shift"] == pytest.approx(0.1 + 0.3 - 0.2)

DRAWS_CHECK = """
import numpy as np
from jetskew.checks import fit as fitcheck
from jetskew.stats import fit
B = np.array([[0.3, 0.05], [0.05, -0.2]]) * 1e-3
quadratic = fit.QuadraticFit(("z:a", "z:b"), 1e-3, np.array([20e-3, -5e-3]), B, 0.25e-6)
drawn = fit.draw_moments(quadratic, fit.normal_draws(20000, 3, 50001))
exact = quadratic.exact_moments()
misses = [f for f in fitcheck.FIGURES
          if not abs(drawn[f] - exact[f]) <= fitcheck.BOUNDS[f] * fitcheck.DRAWS_SHARE]
print("misses", misses)
raise SystemExit(1 if misses else 0)
"""


def run_draws_check(source):
    return subprocess.run([sys.executable, "-c", DRAWS_CHECK], capture_output=True, text=True,
                          env={"PYTHONPATH": str(source), "PATH": "/usr/bin:/bin"})


def test_draws_scaled_by_a_fifth_fail_the_draws_check(tmp_path):
    assert run_draws_check(ROOT / "src").returncode == 0
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src" / "jetskew", copy / "src" / "jetskew")
    patched = subprocess.run(["patch", "-p1", "-i", str(CASES / "draws_scaled.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = run_draws_check(copy / "src")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "std_dev" in result.stdout


# gates just inside and just past their bounds


@pytest.mark.parametrize("figure", ["mean_shift", "std_dev", "skewness"])
@pytest.mark.parametrize("sign", [1, -1])
def test_gate_just_inside_and_just_past(figure, sign):
    bound = fitcheck.BOUNDS[figure]
    inside = fitcheck.gate_row("paired", "clk_q", "delay", "rise", "g33", figure, 0.5 + sign * 0.999 * bound, 0.5,
                               bound)
    past = fitcheck.gate_row("paired", "clk_q", "delay", "rise", "g33", figure, 0.5 + sign * 1.001 * bound, 0.5,
                             bound)
    assert inside["pass"] and not past["pass"]


def gate_frame(errors):
    rows = [fitcheck.gate_row("paired", "clk_q", "delay", "rise", point, "std_dev", 0.1 + error, 0.1, BOUND)
            for point, error in errors]
    return pd.DataFrame(rows)


def test_worst_miss_in_both_orders():
    first = [("g33", 1.5e-3), ("g53", -2.5e-3), ("g35", 0.5e-3)]
    for errors in (first, first[::-1]):
        reason = fitcheck.worst_miss(gate_frame(errors))
        assert reason.startswith("paired std_dev at g53: -2.500 ps")
    assert fitcheck.worst_miss(gate_frame([("g33", 0.5e-3)])) is None


def test_unlisted_and_stale_pending_rows():
    cell_fit = fitcheck.CellFit(None, None, None, pd.DataFrame({"arc": ["clk_q"]}), None,
                                {("clk_q", "delay", "rise"): "paired std_dev at g53: +1.200 ps, bound 1.000 ps"})
    key = fitcheck.pending_key("cell", "clk_q", "delay", "rise")
    assert fitcheck.fit_problems("cell", cell_fit, set()) == [
        f"{key} misses (paired std_dev at g53: +1.200 ps, bound 1.000 ps) and is not in signoff/pending"]
    assert fitcheck.fit_problems("cell", cell_fit, {key}) == []
    stale = fitcheck.pending_key("cell", "clk_q", "slew", "fall")
    assert fitcheck.fit_problems("cell", cell_fit, {key, stale}) == [
        f"{stale} stands in signoff/pending but its fit passes"]


def training_frame(count=60):
    parameters = ["z:x0.delvto", "z:x1.vth0"]
    rng = np.random.default_rng(3)
    frame = pd.DataFrame({"seed": np.arange(10001, 10001 + count), "clk_q_delay_rise_g00": rng.normal(0.3, 0.01, count)})
    for name in parameters:
        frame[name] = rng.standard_normal(count)
    return frame, parameters


def check(frame, parameters):
    return fitcheck.check_samples(frame, list(range(10001, 10061)), parameters, ["clk_q_delay_rise_g00"], "training")


def test_complete_training_frame_passes():
    frame, parameters = training_frame()
    assert len(check(frame, parameters)) == 60


def test_missing_seed_fails():
    frame, parameters = training_frame()
    with pytest.raises(fitcheck.TrainingDataError, match=r"seeds missing \[10031\]"):
        check(frame[frame.seed != 10031], parameters)


def test_nan_fails():
    frame, parameters = training_frame()
    frame.loc[7, "clk_q_delay_rise_g00"] = np.nan
    with pytest.raises(fitcheck.TrainingDataError, match="not a finite number at seed 10008"):
        check(frame, parameters)


def test_garbled_value_fails():
    frame, parameters = training_frame()
    frame["z:x1.vth0"] = frame["z:x1.vth0"].astype(object)
    frame.loc[3, "z:x1.vth0"] = "1.2.3"
    with pytest.raises(fitcheck.TrainingDataError, match="z:x1.vth0 is not a finite number at seed 10004"):
        check(frame, parameters)


def test_missing_z_column_fails():
    frame, parameters = training_frame()
    with pytest.raises(fitcheck.TrainingDataError, match="column z:x1.vth0 missing"):
        check(frame.drop(columns=["z:x1.vth0"]), parameters)


def test_short_training_fails_the_fit():
    parameters, _, z, y = synthetic(59, 2)
    with pytest.raises(fit.FitError, match="59 training samples"):
        fit.fit_point(z, y, parameters, BOUND)
    parameters, _, z, y = synthetic(60, 2)
    y[4] = np.nan
    with pytest.raises(fit.FitError, match="NaN"):
        fit.fit_point(z, y, parameters, BOUND)


# interpolation of the coefficients


def test_coefficients_interpolate_bilinearly_off_the_grid():
    transitions, loads = [0.01, 0.2, 1.5], [0.0005, 0.01, 0.5]
    c0 = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 11.0, 17.0]]) * 1e-3
    fits = [[fit.QuadraticFit(("z:a",), c0[i, j], np.array([c0[i, j] * 10]), np.array([[c0[i, j] / 2]]),
                              (c0[i, j] / 4) ** 2) for j in range(3)] for i in range(3)]
    grid = fit.CoefficientGrid(transitions, loads, fits, "bilinear")
    # inside the last interval of both axes, and inside the first of one and the last of the other
    for transition, load in ((0.9, 0.3), (0.05, 0.2)):
        at = grid.at(transition, load)
        expected = interpolate(transitions, loads, c0, transition, load)
        assert at.c0 == pytest.approx(expected, rel=1e-12)
        assert at.a[0] == pytest.approx(10 * expected, rel=1e-12)
        assert at.B[0, 0] == pytest.approx(expected / 2, rel=1e-12)
        assert at.residual_var == pytest.approx(interpolate(transitions, loads, (c0 / 4) ** 2, transition, load),
                                                rel=1e-12)
    with pytest.raises(ValueError):
        grid.at(2.0, 0.01)


# paired moments and standard errors


def test_paired_moments_match_scipy_without_residual_and_add_it_to_the_variance():
    values = np.random.default_rng(8).lognormal(0, 0.4, 200)
    plain = fit.paired_moments(values, 0.0, 1.0)
    assert plain["mean_shift"] == pytest.approx(values.mean() - 1.0, rel=1e-12)
    assert plain["std_dev"] == pytest.approx(values.std(ddof=1), rel=1e-12)
    assert plain["skewness"] == pytest.approx(scipy.stats.skew(values, bias=False), rel=1e-12)
    widened = fit.paired_moments(values, 0.01, 1.0)
    assert widened["std_dev"] == pytest.approx((values.var(ddof=1) + 0.01) ** 0.5, rel=1e-12)
    assert widened["skewness"] == pytest.approx(plain["skewness"] * (values.var(ddof=1) / (values.var(ddof=1) + 0.01)) ** 1.5,
                                                rel=1e-12)


def test_skewness_standard_error_at_200():
    # sqrt(6 * 200 * 199 / (198 * 201 * 203)) = sqrt(238800 / 8078994)
    assert skewness_standard_error(200) == pytest.approx(0.171925, abs=1e-6)


def test_standard_errors_by_hand_and_against_the_normal_formula():
    values = np.random.default_rng(21).normal(0.5, 0.02, 200)
    errors = standard_errors(values, 0.49)
    assert errors["mean_shift"] == pytest.approx(values.std(ddof=1) / 200 ** 0.5, rel=1e-12)
    # for normal samples the std dev's standard error is near s / sqrt(2 (n - 1))
    assert errors["std_dev"] == pytest.approx(values.std(ddof=1) / (2 * 199) ** 0.5, rel=0.25)
    assert errors["skewness"] == pytest.approx(skewness_standard_error(200), rel=0.35)
    assert errors == standard_errors(values, 0.49)


def test_standard_errors_refuse_missing_or_garbled_values():
    with pytest.raises(ValueError):
        standard_errors([0.1, np.nan, 0.2, 0.3], 0.1)
    with pytest.raises(ValueError):
        standard_errors([0.1, 0.2], 0.1)
    with pytest.raises(ValueError):
        standard_errors(["0.1", "x", "0.2"], 0.1)


# the sensitivity model


def sensitivity_rows(up=0.52, down=0.46, z_up=1.0):
    # nominal 0.5 ns; x0 moves the delay by +20 ps up and -40 ps down, x1 by +1 ps and -1 ps
    return pd.DataFrame({"parameter": ["x0.delvto", "x0.delvto", "x1.vth0", "x1.vth0"], "offset": [1, -1, 1, -1],
                         "z": [z_up, -1.0, 1.0, -1.0], "clk_q_delay_rise_g33": [up, down, 0.501, 0.499]})


def test_sensitivities_by_hand_in_every_anchor():
    nominal = {"clk_q_delay_rise_g33": 0.5}
    names, a, b = sensitivity.sensitivities(sensitivity_rows(), nominal, "clk_q_delay_rise_g33")
    # a = (0.52 - 0.46) / 2 = 0.03, b = (0.52 + 0.46 - 1.0) / 2 = -0.01
    assert names == ["x0.delvto", "x1.vth0"]
    assert a == pytest.approx([0.03, 0.001]) and b == pytest.approx([-0.01, 0.0], abs=1e-15)
    parameters = ["z:x1.vth0", "z:x0.delvto"]
    # the curvatures are not carried: the one-sigma decks run at another step than the nominal deck
    with pytest.raises(ValueError, match="anchor must be one of"):
        fitcheck.sensitivity_model(sensitivity_rows(), nominal, parameters, "clk_q_delay_rise_g33", "sensitivity")
    a = fitcheck.sensitivity_model(sensitivity_rows(), nominal, parameters, "clk_q_delay_rise_g33", "linear")
    assert a == pytest.approx([0.001, 0.03])
    a = fitcheck.sensitivity_model(sensitivity_rows(), nominal, parameters, "clk_q_delay_rise_g33", "none")
    assert not a.any()
    with pytest.raises(ValueError):
        fitcheck.sensitivity_model(sensitivity_rows(), nominal, parameters, "clk_q_delay_rise_g33", "nokit")


def test_sensitivity_rows_missing_or_garbled_fail():
    nominal = {"clk_q_delay_rise_g33": 0.5}
    with pytest.raises(sensitivity.SensitivityError, match="both offsets"):
        sensitivity.sensitivities(sensitivity_rows().iloc[1:], nominal, "clk_q_delay_rise_g33")
    with pytest.raises(sensitivity.SensitivityError, match="other than one sigma"):
        sensitivity.sensitivities(sensitivity_rows(z_up=1.01), nominal, "clk_q_delay_rise_g33")
    with pytest.raises(sensitivity.SensitivityError, match="not finite"):
        sensitivity.sensitivities(sensitivity_rows(up=np.nan), nominal, "clk_q_delay_rise_g33")
    with pytest.raises(sensitivity.SensitivityError, match="missing"):
        sensitivity.sensitivities(sensitivity_rows(), nominal, "clk_q_delay_fall_g33")
    with pytest.raises(fitcheck.TrainingDataError, match="no one-sigma decks"):
        fitcheck.sensitivity_model(sensitivity_rows(), nominal, ["z:x2.delvto"], "clk_q_delay_rise_g33", "linear")


def test_restricted_pairing_keeps_each_stratum_and_removes_the_pairing_error():
    from scipy.stats import qmc

    rng = np.random.default_rng(7)
    # one parameter of 78 ps and 19 more that carry 32 ps between them, as edfxtp_1 CLK to Q fall at 1.5 ns
    a = np.zeros(43)
    a[0], a[1:20] = 77.85e-3, rng.normal(0, 32e-3 / 19 ** 0.5, 19)
    plain = scipy.stats.norm.ppf(qmc.LatinHypercube(d=43, rng=np.random.default_rng(50005)).random(20_000))
    paired = fit.restricted_pairing(plain)
    assert np.array_equal(np.sort(paired, axis=0), np.sort(plain, axis=0))
    assert np.abs(np.corrcoef(paired, rowvar=False) - np.eye(43)).max() < 1e-3
    exact = (a @ a) ** 0.5
    # the Latin hypercube alone misses the draws share of the std dev bound here, the paired draws do not
    assert abs((plain @ a).std(ddof=1) - exact) > 0.25e-3
    assert abs((paired @ a).std(ddof=1) - exact) < 0.05e-3


UNSEEN = [[0, 4], [2, 1], [4, 2], [5, 5]]


def test_training_grid_refuses_a_held_out_position():
    from types import SimpleNamespace

    testbench = SimpleNamespace(grid={"index_1": [0.01 * 2 ** k for k in range(7)],
                                      "index_2": [0.001 * 3 ** k for k in range(7)]})
    grid = points.training_grid(testbench, {"points": {"training": [0, 2, 4, 6], "unseen": UNSEEN}})
    assert grid.labels[1] == ["g20", "g22", "g24", "g26"] and grid.transitions[3] == pytest.approx(0.64)
    for positions in ([0, 2, 3, 6], [0, 2, 5, 6]):
        with pytest.raises(config.ConfigError, match="held out"):
            points.training_grid(testbench, {"points": {"training": positions, "unseen": UNSEEN}})
    with pytest.raises(config.ConfigError, match="must increase"):
        points.training_grid(testbench, {"points": {"training": [0, 4, 2, 6], "unseen": UNSEEN}})

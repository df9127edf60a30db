import numpy as np
import pandas as pd
import pytest
import scipy.stats
from scipy.optimize import brentq

from jetskew.stats.moments import (
    HIGH_TAIL,
    LOW_TAIL,
    NonPositiveSigma,
    early_late_sigma,
    sample_moments,
)
from jetskew.stats.tables import moment_table
from jetskew.views.reports import cell_report, histogram

NOMINAL = 100.0
STD_DEV = 4.0
Z_TAIL = -scipy.stats.norm.ppf(LOW_TAIL)


def skewed_sample(seed=20240611, count=2000):
    rng = np.random.default_rng(seed)
    return 45e-12 + rng.lognormal(mean=np.log(5e-12), sigma=0.6, size=count)


# moments against scipy.stats


def test_moments_match_scipy_stats():
    values = skewed_sample()
    moments = sample_moments(values, nominal=45e-12)
    description = scipy.stats.describe(values, bias=False)

    assert moments["n"] == description.nobs == values.size
    assert moments["mean"] == pytest.approx(description.mean, rel=1e-9)
    assert moments["mean_shift"] == pytest.approx(description.mean - 45e-12, rel=1e-9)
    assert moments["std_dev"] == pytest.approx(np.std(values, ddof=1), rel=1e-9)
    assert moments["std_dev"] == pytest.approx(np.sqrt(description.variance), rel=1e-9)
    assert moments["skewness"] == pytest.approx(description.skewness, rel=1e-9)
    assert moments["skewness"] == pytest.approx(
        scipy.stats.skew(values, bias=False), rel=1e-9
    )


def test_moments_by_hand():
    # mean = (1 + 2 + 3 + 10) / 4 = 4, deviations -3 -2 -1 6
    # squares 9 + 4 + 1 + 36 = 50, so m2 = 12.5 and std dev = sqrt(50 / 3) = 4.0824829
    # cubes -27 - 8 - 1 + 216 = 180, so m3 = 45
    # G1 = sqrt(4 * 3) / 2 * 45 / 12.5**1.5 = 1.7320508 * 1.0182338 = 1.7636326
    moments = sample_moments([1, 2, 3, 10], nominal=3)

    assert moments["n"] == 4
    assert moments["mean"] == pytest.approx(4.0, rel=1e-12)
    assert moments["mean_shift"] == pytest.approx(1.0, rel=1e-12)
    assert moments["std_dev"] == pytest.approx(4.0824829, rel=1e-7)
    assert moments["skewness"] == pytest.approx(1.7636326, rel=1e-7)


# reported mean


def test_reported_mean_is_nominal_plus_shift():
    # nominal 45 ps, samples 6 ps slower on average: every reported mean must read 51 ps
    grid = {"index_1": [0.01, 0.5], "index_2": [0.001, 0.1]}
    nominal = pd.DataFrame({"measure": ["clk_q_delay_rise_g00"], "value": [0.045]})
    samples = pd.DataFrame({"clk_q_delay_rise_g00": [0.040, 0.050, 0.063]})
    table = moment_table(samples, nominal, "clk_q", "delay", "rise", grid, [0])
    row = table.frame.iloc[0]
    assert row["nominal"] == pytest.approx(0.045, abs=1e-15)
    assert row["mean_shift"] == pytest.approx(0.006, abs=1e-15)
    assert row["mean"] == pytest.approx(0.051, abs=1e-15)

    frame = table.frame.assign(arc="clk_q", quantity="delay", edge="rise")
    report = cell_report("cell", "tt", frame, pd.DataFrame(), pd.DataFrame({"seed": [1, 2, 3], "failures": ""}),
                         [table], {}, ("tt", "tt_mm"))
    assert "| 45.00 | 51.00 | 6.00 ± " in report


# sign of skewness and shift


def test_slow_tail_gives_positive_skew_and_shift():
    values = skewed_sample()
    moments = sample_moments(values, nominal=np.median(values))

    assert moments["skewness"] > 0
    assert moments["mean_shift"] > 0


def test_fast_tail_gives_negative_skew_and_shift():
    values = -skewed_sample()
    moments = sample_moments(values, nominal=np.median(values))

    assert moments["skewness"] < 0
    assert moments["mean_shift"] < 0


# early and late sigmas


def test_pearson3_keeps_mean_and_std_dev():
    for skewness in (-2.4, -1.5, 1.5, 2.4):
        distribution = scipy.stats.pearson3(skewness, loc=101.6, scale=STD_DEV)
        assert distribution.mean() == pytest.approx(101.6, rel=1e-12)
        assert distribution.std() == pytest.approx(STD_DEV, rel=1e-12)


@pytest.mark.parametrize("skewness", [1.5, 2.4])
@pytest.mark.parametrize("shift", [1.6, -1.6])
def test_skew_sets_larger_side_and_mirrors(skewness, shift):
    early, late = early_late_sigma(NOMINAL, NOMINAL + shift, STD_DEV, skewness)
    mirror_early, mirror_late = early_late_sigma(
        NOMINAL, NOMINAL - shift, STD_DEV, -skewness
    )

    assert late > early > 0
    assert mirror_early > mirror_late > 0
    assert mirror_early == pytest.approx(late, rel=1e-12)
    assert mirror_late == pytest.approx(early, rel=1e-12)


def test_zero_skew_is_normal():
    assert Z_TAIL == pytest.approx(3.0, abs=1e-4)

    early, late = early_late_sigma(NOMINAL, NOMINAL, STD_DEV, 0.0)

    assert early == pytest.approx(STD_DEV * Z_TAIL / 3, rel=1e-9)
    assert late == pytest.approx(STD_DEV * Z_TAIL / 3, rel=1e-9)
    assert early == pytest.approx(STD_DEV, rel=1e-4)


def test_shift_against_skew_makes_early_the_larger_by_hand():
    # edfxtp_1 delay rise at g60, in ps: nominal 532.77, shift -9.10, std dev 76.93, G1 +0.068.
    # Wilson-Hilferty gives the Pearson III quantile factor k = (2 / G1)((1 + G1 z / 6 - G1^2 / 36)^3 - 1)
    # with z = 2.999977 for the 99.865% tail: k = +3.09102 late and -2.90971 early.
    # early = (9.10 + 76.93 * 2.90971) / 3 = 77.648, late = (-9.10 + 76.93 * 3.09102) / 3 = 76.231
    early, late = early_late_sigma(532.77, 532.77 - 9.10, 76.93, 0.068)

    assert early == pytest.approx(77.648, abs=0.01)
    assert late == pytest.approx(76.231, abs=0.01)
    assert early > late

    # referenced to the mean instead, the positive skew keeps late the larger
    mean_early, mean_late = early_late_sigma(532.77 - 9.10, 532.77 - 9.10, 76.93, 0.068)
    assert mean_late > mean_early
    assert early == pytest.approx(mean_early + 9.10 / 3, abs=1e-9)
    assert late == pytest.approx(mean_late - 9.10 / 3, abs=1e-9)


def test_zero_skew_with_shift_by_hand():
    early, late = early_late_sigma(NOMINAL, 101.6, STD_DEV, 0.0)

    assert early == pytest.approx((100 - (101.6 - 4 * Z_TAIL)) / 3, rel=1e-9)
    assert late == pytest.approx((101.6 + 4 * Z_TAIL - 100) / 3, rel=1e-9)


# non-positive distances


def test_strong_skew_case_still_positive():
    # the low tail of G1 = 2.4 stops 2 / 2.4 sigma below the mean, just under nominal
    early, late = early_late_sigma(NOMINAL, 101.6, STD_DEV, 2.4)

    assert early == pytest.approx(0.5776752, rel=1e-6)
    assert late > early


def test_early_side_refused_just_past_zero():
    def early_distance(shift):
        distribution = scipy.stats.pearson3(2.4, loc=NOMINAL + shift, scale=STD_DEV)
        return NOMINAL - distribution.ppf(LOW_TAIL)

    limit = brentq(early_distance, 0.0, 2 * STD_DEV, xtol=1e-14)

    early, _ = early_late_sigma(NOMINAL, NOMINAL + limit * 0.999, STD_DEV, 2.4)
    assert early > 0
    with pytest.raises(NonPositiveSigma, match="early"):
        early_late_sigma(NOMINAL, NOMINAL + limit * 1.001, STD_DEV, 2.4)


def test_late_side_refused_just_past_zero():
    def late_distance(shift):
        distribution = scipy.stats.pearson3(-2.4, loc=NOMINAL + shift, scale=STD_DEV)
        return distribution.ppf(HIGH_TAIL) - NOMINAL

    limit = brentq(late_distance, -2 * STD_DEV, 0.0, xtol=1e-14)

    _, late = early_late_sigma(NOMINAL, NOMINAL + limit * 0.999, STD_DEV, -2.4)
    assert late > 0
    with pytest.raises(NonPositiveSigma, match="late"):
        early_late_sigma(NOMINAL, NOMINAL + limit * 1.001, STD_DEV, -2.4)


# garbled input


@pytest.mark.parametrize(
    "values",
    [
        [],
        [1.0, 2.0],
        [1.0, np.nan, 3.0, 4.0],
        [1.0, np.inf, 3.0, 4.0],
        [1.0, "2.0", 3.0, 4.0],
        [1.0, None, 3.0, 4.0],
        [0.1, 0.1, 0.1, 0.1],
    ],
    ids=["empty", "two", "nan", "inf", "string", "none", "zero_variance"],
)
def test_sample_moments_refuses(values):
    with pytest.raises(ValueError):
        sample_moments(values, nominal=0.0)


@pytest.mark.parametrize(
    "arguments",
    [
        (NOMINAL, NOMINAL, 0.0, 1.0),
        (NOMINAL, NOMINAL, -4.0, 1.0),
        (NOMINAL, np.nan, STD_DEV, 1.0),
        (NOMINAL, NOMINAL, STD_DEV, np.inf),
    ],
    ids=["zero_std_dev", "negative_std_dev", "nan_mean", "inf_skewness"],
)
def test_early_late_sigma_refuses(arguments):
    with pytest.raises(ValueError):
        early_late_sigma(*arguments)


# histogram


def test_histogram_writes_png(tmp_path):
    path = tmp_path / "plots" / "dfxtp_clk_q.png"
    histogram(skewed_sample(), 45e-12, path, "CLK to Q rise")

    assert path.stat().st_size > 0
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

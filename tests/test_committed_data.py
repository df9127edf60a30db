"""Checks on the committed dfxtp_4 reference set and its Liberty sample."""

from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from jetskew import dataset
from jetskew.moments import early_late_sigma, sample_moments

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__dfxtp_4"


@pytest.fixture(scope="module")
def reference():
    return dataset.read_frame(dataset.data_path("tt", "reference", CELL))


@pytest.fixture(scope="module")
def nominal():
    frame = dataset.read_frame(dataset.data_path("tt", "nominal", CELL))
    return dict(zip(frame["measure"], frame["value"]))


def test_reference_set_is_whole(reference):
    assert list(reference["seed"]) == list(range(1, 201))
    assert (reference["failures"] == "").all()
    for edge in ("rise", "fall"):
        for i in (0, 3, 6):
            for j in (0, 3, 6):
                assert reference[f"clk_q_delay_{edge}_g{i}{j}"].notna().all()


def test_moments_agree_with_scipy_on_saved_delays(reference, nominal):
    for column in [c for c in reference.columns if c.startswith("clk_q_")]:
        values = reference[column].to_numpy()
        ours = sample_moments(values, nominal[column])
        described = stats.describe(values)
        assert ours["mean"] == pytest.approx(described.mean, rel=1e-9)
        assert ours["std_dev"] == pytest.approx(np.sqrt(described.variance), rel=1e-9)
        assert ours["skewness"] == pytest.approx(stats.skew(values, bias=False), rel=1e-9, abs=1e-12)
        assert ours["mean_shift"] == pytest.approx(described.mean - nominal[column], rel=1e-9, abs=1e-15)


def test_z_values_are_standard_normal(reference):
    # 200 draws: the standard error of a mean is 0.071 and of a std dev 0.05
    columns = [c for c in reference.columns if c.startswith("z:")]
    assert len(columns) == 38
    for column in columns:
        z = reference[column].to_numpy()
        assert abs(z.mean()) < 0.25, column
        assert 0.8 < z.std(ddof=1) < 1.2, column


def test_early_late_at_one_point_by_hand(reference, nominal):
    # CLK to Q rise at 1.5 ns, 0.0005 pF: a positive skew must make late the larger
    column = "clk_q_delay_rise_g60"
    moments = sample_moments(reference[column].to_numpy(), nominal[column])
    early, late = early_late_sigma(moments["nominal"], moments["mean"], moments["std_dev"], moments["skewness"])
    quantile_low = stats.pearson3.ppf(0.00135, moments["skewness"], loc=moments["mean"], scale=moments["std_dev"])
    quantile_high = stats.pearson3.ppf(0.99865, moments["skewness"], loc=moments["mean"], scale=moments["std_dev"])
    assert early == pytest.approx((moments["nominal"] - quantile_low) / 3, rel=1e-9)
    assert late == pytest.approx((quantile_high - moments["nominal"]) / 3, rel=1e-9)
    assert moments["skewness"] > 0 and late > early
    # both stay within a factor of 2 of the std dev, which a ns-as-ps or factor-of-2 slip would break
    assert 0.5 * moments["std_dev"] < early < moments["std_dev"] < late < 2 * moments["std_dev"]

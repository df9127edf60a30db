"""Checks on the committed reference sets."""

import re

import numpy as np
import pytest
from scipy import stats

from jetskew import config
from jetskew.runs import dataset
from jetskew.stats.moments import early_late_sigma, sample_moments

CELL = "sky130_fd_sc_hd__dfxtp_4"
CONFIG = config.load_config("cells.toml")["cells"]
SLICE = config.load_config("samples.toml")["points"]["slice"]
TIMING = re.compile(r"_(delay|slew)_(rise|fall)_(g\d\d|u\d)$")


def arcs_of(cell):
    entry = CONFIG[cell]
    states = entry.get("states")
    return [f"{entry['arc']}_{s['name']}" for s in states] if states else [entry["arc"]]


def labels_of(cell):
    rows = CONFIG[cell].get("lvf_transitions", SLICE)
    columns = CONFIG[cell].get("lvf_loads", SLICE)
    return [f"g{i}{j}" for i in rows for j in columns] + ["u0", "u1", "u2", "u3"]


def read_reference(cell):
    return dataset.read_frame(dataset.data_path("tt", "reference", cell))


def read_nominal(cell):
    frame = dataset.read_frame(dataset.data_path("tt", "nominal", cell))
    return dict(zip(frame["measure"], frame["value"]))


@pytest.fixture(scope="module")
def reference():
    return read_reference(CELL)


@pytest.fixture(scope="module")
def nominal():
    return read_nominal(CELL)


@pytest.mark.parametrize("cell", sorted(CONFIG))
def test_reference_set_is_whole(cell):
    reference = read_reference(cell)
    assert list(reference["seed"]) == list(range(1, 201))
    assert (reference["failures"] == "").all()
    for arc in arcs_of(cell):
        for quantity in ("delay", "slew"):
            for edge in ("rise", "fall"):
                for label in labels_of(cell):
                    assert reference[f"{arc}_{quantity}_{edge}_{label}"].notna().all()


@pytest.mark.parametrize("cell", sorted(CONFIG))
def test_moments_agree_with_scipy_on_saved_delays(cell):
    reference, nominal = read_reference(cell), read_nominal(cell)
    columns = [c for c in reference.columns if TIMING.search(c)]
    assert len(columns) == len(labels_of(cell)) * 4 * len(arcs_of(cell))
    for column in columns:
        values = reference[column].to_numpy()
        ours = sample_moments(values, nominal[column])
        described = stats.describe(values)
        assert ours["mean"] == pytest.approx(described.mean, rel=1e-9)
        assert ours["std_dev"] == pytest.approx(np.sqrt(described.variance), rel=1e-9)
        assert ours["skewness"] == pytest.approx(stats.skew(values, bias=False), rel=1e-9, abs=1e-12)
        assert ours["mean_shift"] == pytest.approx(described.mean - nominal[column], rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("cell", sorted(CONFIG))
def test_z_values_are_standard_normal(cell):
    # 200 draws: the standard error of a mean is 0.071 and of a std dev 0.05
    reference = read_reference(cell)
    columns = [c for c in reference.columns if c.startswith("z:")]
    assert len(columns) >= 20
    if cell == CELL:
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

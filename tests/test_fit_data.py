"""The sensitivity fit on the committed sets: design review T1 and T2, and one sensitivity simulated again."""

import numpy as np
import pytest
import scipy.stats

from jetskew import cli, config
from jetskew.checks import fit as fitcheck
from jetskew.decks import netlist, points
from jetskew.decks.testbench import cell_testbench
from jetskew.runs import dataset, runner, sets
from jetskew.stats import fit, sensitivity
from jetskew.stats.tables import nominal_lookup

CELL = "sky130_fd_sc_hd__dfxtp_4"
SPLIT_POINT = "g63"
SPLITS = range(20)
# splits of design review T1 that miss the paired bounds, as (split, measure): none so far
KNOWN_SPLIT_MISSES = set()


def committed(cell, set_name):
    return dataset.read_frame(dataset.data_path("tt", set_name, cell))


@pytest.fixture(scope="module")
def dfxtp_4():
    kit, samples = sets.setup([CELL], "tt")
    testbench = cell_testbench(CELL, kit)
    return {"testbench": testbench, "samples": samples, "nominal": nominal_lookup(committed(CELL, "nominal")),
            "reference": committed(CELL, "reference"), "training": committed(CELL, "training"),
            "sensitivity": committed(CELL, "sensitivity"), "parameters": fitcheck.z_columns(testbench)}


def model(data, measure, anchor=None):
    """The sensitivity model of one measure as the configured fit uses it."""
    return fitcheck.sensitivity_model(data["sensitivity"], data["nominal"], data["parameters"], measure,
                                      anchor or data["samples"]["fit"]["anchor"])


# design review T1: fit on 60 reference samples, paired check on the other 140, at dfxtp_4 g63


@pytest.mark.parametrize("measure", [f"clk_q_{q}_{e}_{SPLIT_POINT}" for q in ("delay", "slew") for e in ("rise", "fall")])
@pytest.mark.parametrize("split", SPLITS)
def test_split_of_the_reference_set(dfxtp_4, split, measure):
    if (split, measure) in KNOWN_SPLIT_MISSES:
        pytest.xfail("listed miss of design review T1")
    z = dfxtp_4["reference"][dfxtp_4["parameters"]].to_numpy(float)
    y = dfxtp_4["reference"][measure].to_numpy(float) - dfxtp_4["nominal"][measure]
    a, b = model(dfxtp_4, measure)
    order = np.random.default_rng(split).permutation(len(y))
    train, held = order[:60], order[60:]
    correction, _ = fit.fit_point(z[train], y[train] - z[train] @ a - z[train] ** 2 @ b, dfxtp_4["parameters"],
                                  fitcheck.BOUNDS["std_dev"], weights=a ** 2)
    whole = correction.anchored(a, b)
    fitted = fit.paired_moments(whole.evaluate(z[held]), whole.residual_var, 0.0)
    direct = {"mean_shift": y[held].mean(), "std_dev": y[held].std(ddof=1),
              "skewness": scipy.stats.skew(y[held], bias=False)}
    errors = {f: fitted[f] - direct[f] for f in fitcheck.FIGURES}
    print(f"split {split} {measure}: " + ", ".join(
        f"{f} {e * (1 if f == 'skewness' else 1e3):+.3f}" for f, e in errors.items()))
    for figure, error in errors.items():
        assert abs(error) <= fitcheck.BOUNDS[figure], figure


# design review T2: a sensitivity that changes sign across the grid


def test_dlclkp_2_fall_sensitivity_changes_sign_and_the_precheck_judges_it_in_ps():
    cell = "sky130_fd_sc_hd__dlclkp_2"
    kit, samples = sets.setup([cell], "tt")
    testbench = cell_testbench(cell, kit)
    nominal, frame = nominal_lookup(committed(cell, "nominal")), committed(cell, "sensitivity")
    column = {}
    for i in range(7):
        names, a, _ = sensitivity.sensitivities(frame, nominal, f"clk_gclk_delay_fall_g{i}0")
        column[i] = a[names.index("x9.delvto")] * 1e3
    assert column[3] > 0.1 and column[5] < -1.0 and column[6] < -5.0
    checks = sensitivity.precheck(frame, nominal, "clk_gclk", points.training_grid(testbench, samples),
                                  testbench.grid, points.sensitivity_points(testbench, samples), 1e-3)
    fall = checks[(checks.quantity == "delay") & (checks.edge == "fall")]
    assert len(fall) == 2 * (49 - 16 + 4)
    assert (fall["bound_ps"] == 0.2).all()
    assert (fall["pass"] == (fall["error_ps"].abs() <= 0.2)).all()


@pytest.mark.xfail(strict=True, reason="listed miss: bilinear interpolation of the dlclkp_2 fall sensitivities "
                   "from positions 0, 2, 4 and 6 misses 0.2 ps at some held-out points (design review T2)")
def test_dlclkp_2_fall_precheck_passes():
    cell = "sky130_fd_sc_hd__dlclkp_2"
    kit, samples = sets.setup([cell], "tt")
    testbench = cell_testbench(cell, kit)
    checks = sensitivity.precheck(committed(cell, "sensitivity"), nominal_lookup(committed(cell, "nominal")),
                                  "clk_gclk", points.training_grid(testbench, samples), testbench.grid,
                                  points.sensitivity_points(testbench, samples), 1e-3)
    fall = checks[(checks.quantity == "delay") & (checks.edge == "fall")]
    assert fall["pass"].all(), fall.loc[fall["error_ps"].abs().idxmax()].to_dict()


# one fitted linear sensitivity against a second simulation


def one_point_offset_deck(testbench, samples, nominal_readback, device, parameter, sign, label):
    sigma = netlist.parameter_sigma(device, parameter, testbench.kit["mismatch_constants"])
    value = nominal_readback[f"{device.instance}.{parameter}"] + sign * sigma
    point = [p for p in points.grid_points(testbench.grid) if p.label == label]
    prelude = "\n".join(netlist.offset_lines(device, parameter, value))
    return testbench.deck(f"test.offset.{sign}", point, testbench.kit["nominal_section"], 1, "second simulation",
                          prelude=prelude)


def test_fitted_linear_sensitivity_against_a_second_simulation(dfxtp_4, tmp_path):
    """The leading parameter at training point g62, from the 60 training samples alone, against one-point
    nominal decks with that parameter one sigma up and down."""
    testbench, label = dfxtp_4["testbench"], "g62"
    measure = f"clk_q_delay_rise_{label}"
    z = dfxtp_4["training"][dfxtp_4["parameters"]].to_numpy(float)
    y = dfxtp_4["training"][measure].to_numpy(float) - dfxtp_4["nominal"][measure]
    alone, _ = fit.fit_point(z, y, dfxtp_4["parameters"], fitcheck.BOUNDS["std_dev"])
    leading = int(np.argmax(alone.a ** 2))
    instance, parameter = dfxtp_4["parameters"][leading].removeprefix("z:").split(".")
    device = next(d for d in testbench.devices if d.instance == instance)

    point = [p for p in points.grid_points(testbench.grid) if p.label == label]
    plain = runner.run_deck(testbench.deck("test.nominal", point, testbench.kit["nominal_section"], 1, "nominal"),
                            cache=tmp_path)
    assert not plain["failures"], plain["failures"]
    readback = plain["readback"]
    values = {}
    for sign in (1, -1):
        deck = one_point_offset_deck(testbench, dfxtp_4["samples"], readback, device, parameter, sign, label)
        result = runner.run_deck(deck, cache=tmp_path)
        assert not result["failures"], result["failures"]
        values[sign] = result["values"][f"js_{measure}"]
    simulated = (values[1] - values[-1]) / 2 * 1e9
    assert abs(alone.a[leading]) > 10e-3
    # a factor of 2 or a swapped sign lies far outside 5%
    assert alone.a[leading] == pytest.approx(simulated, rel=0.05)
    anchored = model(dfxtp_4, measure, "sensitivity")[0][leading]
    assert anchored == pytest.approx(simulated, rel=1e-3)


@pytest.mark.parametrize("cell", cli.DEFAULT_CELLS)
def test_committed_fit_sets_are_whole(cell):
    samples = config.load_config("samples.toml")
    training = committed(cell, "training")
    assert list(training["seed"]) == config.set_seeds(samples, "training")
    assert (training["failures"] == "").all()
    frame = committed(cell, "sensitivity")
    z_columns = [c for c in training.columns if c.startswith("z:")]
    assert sorted(frame["parameter"].unique()) == sorted(c.removeprefix("z:") for c in z_columns)
    assert sorted(frame["offset"]) == sorted([1, -1] * len(z_columns))
    assert np.allclose(frame["z"], frame["offset"], atol=1e-3)


def test_one_paired_std_dev_by_hand(dfxtp_4):
    """dfxtp_4 delay rise at g33, between training positions 2 and 4 of both axes: the corrections of the four
    surrounding training fits weighted by hand, the sensitivities added, evaluated at the reference z."""
    testbench, samples = dfxtp_4["testbench"], dfxtp_4["samples"]
    nominal_frame = committed(CELL, "nominal")
    cell_fit = fitcheck.fit_cell(testbench, samples, nominal_frame, dfxtp_4["training"], dfxtp_4["reference"],
                                 dfxtp_4["sensitivity"])
    row = cell_fit.paired[(cell_fit.paired.quantity == "delay") & (cell_fit.paired.edge == "rise")
                          & (cell_fit.paired.point == "g33") & (cell_fit.paired.figure == "std_dev")].iloc[0]

    rows, columns = testbench.grid["index_1"], testbench.grid["index_2"]
    u = (rows[3] - rows[2]) / (rows[4] - rows[2])
    v = (columns[3] - columns[2]) / (columns[4] - columns[2])
    weights = {"g22": (1 - u) * (1 - v), "g24": (1 - u) * v, "g42": u * (1 - v), "g44": u * v}
    z_train = dfxtp_4["training"][dfxtp_4["parameters"]].to_numpy(float)
    c0 = residual = 0.0
    a_sum = np.zeros(len(dfxtp_4["parameters"]))
    B_sum = np.zeros((len(a_sum), len(a_sum)))
    for label, weight in weights.items():
        measure = f"clk_q_delay_rise_{label}"
        a, b = model(dfxtp_4, measure)
        y = dfxtp_4["training"][measure].to_numpy(float) - dfxtp_4["nominal"][measure]
        correction, _ = fit.fit_point(z_train, y - z_train @ a - z_train ** 2 @ b, dfxtp_4["parameters"],
                                      fitcheck.BOUNDS["std_dev"], weights=a ** 2)
        c0 += weight * correction.c0
        a_sum += weight * correction.a
        B_sum += weight * correction.B
        residual += weight * correction.residual_var
    a, b = model(dfxtp_4, "clk_q_delay_rise_g33")
    z = dfxtp_4["reference"][dfxtp_4["parameters"]].to_numpy(float)
    values = c0 + z @ (a + a_sum) + np.einsum("ij,jk,ik->i", z, B_sum + np.diag(b), z)
    by_hand = np.sqrt(values.var(ddof=1) + residual) * 1e3
    assert row["value"] == pytest.approx(by_hand, rel=1e-6)
    direct = dfxtp_4["reference"]["clk_q_delay_rise_g33"].std(ddof=1) * 1e3
    assert row["reference"] == pytest.approx(direct, rel=1e-9)

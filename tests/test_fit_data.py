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
# a point of both the training grid and the reference slice, where the one-sigma decks run
SPLIT_POINT = "g66"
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


def model(data, measure, anchor="linear"):
    """The one-sigma linear terms of one measure at a training point."""
    return fitcheck.sensitivity_model(data["sensitivity"], data["nominal"], data["parameters"], measure, anchor)


# design review T1: fit on 60 reference samples, paired check on the other 140, at dfxtp_4 g66


@pytest.mark.parametrize("measure", [f"clk_q_{q}_{e}_{SPLIT_POINT}" for q in ("delay", "slew") for e in ("rise", "fall")])
@pytest.mark.parametrize("split", SPLITS)
def test_split_of_the_reference_set(dfxtp_4, split, measure):
    if (split, measure) in KNOWN_SPLIT_MISSES:
        pytest.xfail("listed miss of design review T1")
    z = dfxtp_4["reference"][dfxtp_4["parameters"]].to_numpy(float)
    y = dfxtp_4["reference"][measure].to_numpy(float) - dfxtp_4["nominal"][measure]
    a = model(dfxtp_4, measure)
    order = np.random.default_rng(split).permutation(len(y))
    train, held = order[:60], order[60:]
    correction, _ = fit.fit_point(z[train], y[train] - z[train] @ a, dfxtp_4["parameters"],
                                  fitcheck.BOUNDS["std_dev"], weights=a ** 2)
    whole = correction.anchored(a, np.zeros(len(a)))
    fitted = fit.paired_moments(whole.evaluate(z[held]), whole.residual_var, 0.0)
    direct = {"mean_shift": y[held].mean(), "std_dev": y[held].std(ddof=1),
              "skewness": scipy.stats.skew(y[held], bias=False)}
    errors = {f: fitted[f] - direct[f] for f in fitcheck.FIGURES}
    print(f"split {split} {measure}: " + ", ".join(
        f"{f} {e * (1 if f == 'skewness' else 1e3):+.3f}" for f, e in errors.items()))
    for figure, error in errors.items():
        assert abs(error) <= fitcheck.BOUNDS[figure], figure


@pytest.fixture(scope="module")
def dlclkp_2_models():
    cell = "sky130_fd_sc_hd__dlclkp_2"
    kit, samples = sets.setup([cell], "tt")
    return fitcheck.arc_models(cell_testbench(cell, kit), samples, nominal_lookup(committed(cell, "nominal")),
                               committed(cell, "training"), committed(cell, "sensitivity"))


# design review T2: a sensitivity that changes sign across the grid


def test_dlclkp_2_fall_sensitivity_changes_sign_and_the_crossval_judges_it_in_ps(dlclkp_2_models):
    """Design review T2: the x9 sensitivity of dlclkp_2 delay fall changes sign along the training rows
    at load position 0, and the cross-validation of that arc is in ps against half the 1 ps bound."""
    cell = "sky130_fd_sc_hd__dlclkp_2"
    kit, samples = sets.setup([cell], "tt")
    testbench = cell_testbench(cell, kit)
    nominal, frame = nominal_lookup(committed(cell, "nominal")), committed(cell, "sensitivity")
    axes = points.training_grid(testbench, samples)
    column = []
    for row in axes.labels:
        names, a, _ = sensitivity.sensitivities(frame, nominal, f"clk_gclk_delay_fall_{row[0]}")
        column.append(a[names.index("x9.delvto")] * 1e3)
    assert max(column) > 0.1 and min(column) < -5.0
    rows = [r for r in dlclkp_2_models[("clk_gclk", "delay", "fall")].crossval if r["figure"] == "std_dev"]
    assert rows and all(r["limit"] == 0.5 for r in rows)
    assert all(r["pass"] == (abs(r["error"]) <= 0.5) for r in rows)


def test_dlclkp_2_fall_crossval_passes(dlclkp_2_models):
    models = dlclkp_2_models
    assert models[("clk_gclk", "delay", "fall")].reason is None, models[("clk_gclk", "delay", "fall")].reason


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
    anchored = model(dfxtp_4, measure, "linear")[leading]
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


def training_only(frame, labels):
    """The frame without any measure column of a point outside training."""
    keep = [c for c in frame.columns if not c.startswith("clk_q_") or c.rsplit("_", 1)[1] in labels]
    return frame[keep]


def test_no_judged_point_reaches_the_fit(dfxtp_4):
    """Every column of a point outside training removed from the one-sigma, training and nominal inputs:
    the same choice and the same predicted moments at every judged point, to the last digit."""
    testbench, samples = dfxtp_4["testbench"], dfxtp_4["samples"]
    labels = {label for row in points.training_grid(testbench, samples).labels for label in row}
    judged = fitcheck.held_out_points(testbench, samples)
    nominal = {k: v for k, v in dfxtp_4["nominal"].items() if not k.startswith("clk_q_") or k.rsplit("_", 1)[1] in labels}
    assert len(nominal) < len(dfxtp_4["nominal"]) and not any(p.label in labels for p in judged)
    full = fitcheck.arc_models(testbench, samples, dfxtp_4["nominal"], dfxtp_4["training"], dfxtp_4["sensitivity"])
    alone = fitcheck.arc_models(testbench, samples, nominal, training_only(dfxtp_4["training"], labels),
                                training_only(dfxtp_4["sensitivity"], labels))
    draws = fit.normal_draws(2000, len(dfxtp_4["parameters"]) + 1, samples["fit"]["numpy_seed"])
    assert sorted(full) == sorted(alone) and len(full) == 4
    for key in full:
        assert full[key].choice == alone[key].choice
        for point in judged:
            one, other = (m[key].grid.at(point.transition, point.load) for m in (full, alone))
            assert one.exact_moments() == other.exact_moments()
            assert fit.draw_moments(one, draws) == fit.draw_moments(other, draws)


def test_one_paired_std_dev_by_hand(dfxtp_4):
    """The std dev at g33 of the first dfxtp_4 arc that takes the bilinear surface, rebuilt by hand: the weights of the four
    surrounding training fits (linear terms of their one-sigma decks plus the fitted corrections),
    evaluated at the reference z."""
    testbench, samples = dfxtp_4["testbench"], dfxtp_4["samples"]
    nominal_frame = committed(CELL, "nominal")
    cell_fit = fitcheck.fit_cell(testbench, samples, nominal_frame, dfxtp_4["training"], dfxtp_4["reference"],
                                 dfxtp_4["sensitivity"])
    bilinear = cell_fit.choice[(cell_fit.choice.surface == "bilinear") & (cell_fit.choice["axes"] == "linear")]
    assert len(bilinear), "no dfxtp_4 arc takes the bilinear surface on linear axes"
    choice = bilinear.iloc[0]
    quantity, edge = choice["quantity"], choice["edge"]
    row = cell_fit.paired[(cell_fit.paired.quantity == quantity) & (cell_fit.paired.edge == edge)
                          & (cell_fit.paired.point == "g33") & (cell_fit.paired.figure == "std_dev")].iloc[0]

    axes = points.training_grid(testbench, samples)
    t, c = testbench.grid["index_1"][3], testbench.grid["index_2"][3]
    i = max(k for k, v in enumerate(axes.transitions) if v <= t)
    j = max(k for k, v in enumerate(axes.loads) if v <= c)
    u = (t - axes.transitions[i]) / (axes.transitions[i + 1] - axes.transitions[i])
    v = (c - axes.loads[j]) / (axes.loads[j + 1] - axes.loads[j])
    weights = {axes.labels[i][j]: (1 - u) * (1 - v), axes.labels[i][j + 1]: (1 - u) * v,
               axes.labels[i + 1][j]: u * (1 - v), axes.labels[i + 1][j + 1]: u * v}
    z_train = dfxtp_4["training"][dfxtp_4["parameters"]].to_numpy(float)
    c0 = residual = 0.0
    a_sum = np.zeros(len(dfxtp_4["parameters"]))
    B_sum = np.zeros((len(a_sum), len(a_sum)))
    for label, weight in weights.items():
        measure = f"clk_q_{quantity}_{edge}_{label}"
        a = model(dfxtp_4, measure, choice["anchor"])
        y = dfxtp_4["training"][measure].to_numpy(float) - dfxtp_4["nominal"][measure]
        correction, _ = fit.fit_point(z_train, y - z_train @ a, dfxtp_4["parameters"],
                                      fitcheck.BOUNDS["std_dev"], minimum=len(z_train),
                                      weights=None if choice["anchor"] == "none" else a ** 2)
        c0 += weight * correction.c0
        a_sum += weight * (correction.a + a)
        B_sum += weight * correction.B
        residual += weight * correction.residual_var
    z = dfxtp_4["reference"][dfxtp_4["parameters"]].to_numpy(float)
    values = c0 + z @ a_sum + np.einsum("ij,jk,ik->i", z, B_sum, z)
    by_hand = np.sqrt(values.var(ddof=1) + residual) * 1e3
    assert row["value"] == pytest.approx(by_hand, rel=1e-6)
    direct = dfxtp_4["reference"][f"clk_q_{quantity}_{edge}_g33"].std(ddof=1) * 1e3
    assert row["reference"] == pytest.approx(direct, rel=1e-9)

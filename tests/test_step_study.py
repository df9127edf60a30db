"""Step divisor of the clock to output decks, the one-sigma decks at the training points, and the step study's table."""

import math
import re

import numpy as np
import pytest

from jetskew import cli
from jetskew.config import ROOT, ConfigError, load_config
from jetskew.decks import testbench
from jetskew.decks.netlist import parameter_sigma, parameters_of
from jetskew.decks.points import Point, training_grid
from jetskew.runs import bench, dataset, runner
from jetskew.runs.sets import setup

CELL = "sky130_fd_sc_hd__dfxtp_4"
TRAN = re.compile(r"^tran (\S+)n (\S+)n$", re.M)


@pytest.fixture(scope="module")
def kit():
    kit, samples = setup(cli.DEFAULT_CELLS, "tt")
    return kit, samples


def zero_readback(bench_):
    return {f"{d.instance}.{p}": 0.0 for d in bench_.devices for p in parameters_of(d)}


def with_divisor(samples, divisor):
    return {**samples, "sensitivity": {"step_divisor": divisor}}


def clock_output_decks(bench_, samples):
    """Every deck whose step comes from the window: the nominal grid and unseen points, and one training sample."""
    nominal = [d for d in testbench.nominal_decks(bench_, samples) if not d.name.endswith(".capacitance")]
    return nominal + testbench.sample_decks(bench_, samples, "training", [10001])


# divisor 1


@pytest.mark.parametrize("cell", cli.DEFAULT_CELLS)
def test_divisor_one_renders_the_committed_nominal_decks(kit, cell):
    kit, samples = kit
    default = testbench.cell_testbench(cell, kit)
    committed = dataset.read_frame(dataset.data_path("tt", "nominal", cell))
    hashes = dict(zip(committed["deck"], committed["deck_hash"]))
    given = testbench.Testbench(cell, kit, load_config("cells.toml"), step_divisor=1)
    for one in (given, default.stepped(1)):
        for deck in testbench.nominal_decks(one, samples):
            assert runner.cache_key(deck.text) == hashes[deck.name], deck.name
    reference = dataset.read_frame(dataset.data_path("tt", "reference", cell))
    deck = testbench.sample_deck(default.stepped(1), samples, "reference", 1)
    assert runner.cache_key(deck.text) == reference.loc[reference["seed"] == 1, "deck_hash"].item()
    # the training points are the fit's own to change, so the training sample is held to the default bench
    for one in (given, default.stepped(1)):
        assert (testbench.sample_deck(one, samples, "training", 10001).text
                == testbench.sample_deck(default, samples, "training", 10001).text)


@pytest.mark.parametrize("cell", cli.DEFAULT_CELLS)
def test_divisor_one_sensitivity_decks_equal_the_default(kit, cell):
    kit, samples = kit
    default = testbench.cell_testbench(cell, kit)
    readback = zero_readback(default)
    points = training_grid(default, samples).points()
    plain = [deck for device in default.devices for parameter in parameters_of(device)
             for deck in testbench.offset_decks(default, device, parameter, points, 1, readback)]
    absent = {key: value for key, value in samples.items() if key != "sensitivity"}
    for config in (absent, with_divisor(samples, 1)):
        decks = testbench.sensitivity_decks(default, config, readback)
        assert [d.name for d in decks] == [d.name for d in plain]
        assert all(d.text == p.text for d, p in zip(decks, plain))
    # the point blocks are those of the committed nominal decks
    for point in points:
        assert default.point_block(point) in plain[0].text


def test_committed_divisor_is_two():
    # the step study moved a linear term by 0.112 ps at the window's step (README, Sensitivity fit, Time step)
    assert load_config("samples.toml")["sensitivity"]["step_divisor"] == 2


# divisors 2 and 4


@pytest.mark.parametrize("cell", cli.DEFAULT_CELLS)
@pytest.mark.parametrize("divisor", [2, 4])
def test_divided_step_and_unchanged_stop(kit, cell, divisor):
    kit, samples = kit
    default = testbench.cell_testbench(cell, kit)
    readback = zero_readback(default)
    pairs = list(zip(clock_output_decks(default, samples), clock_output_decks(default.stepped(divisor), samples)))
    pairs += zip(testbench.sensitivity_decks(default, with_divisor(samples, 1), readback),
                 testbench.sensitivity_decks(default, with_divisor(samples, divisor), readback))
    for before, after in pairs:
        old, new = TRAN.findall(before.text), TRAN.findall(after.text)
        assert len(old) == len(new) > 0
        for (old_step, old_stop), (new_step, new_stop) in zip(old, new):
            assert float(new_step) == pytest.approx(float(old_step) / divisor, rel=1e-5), after.name
            assert new_stop == old_stop
        # only the tran lines differ
        assert TRAN.sub("", before.text) == TRAN.sub("", after.text)


def test_capacitance_deck_keeps_its_own_step(kit):
    kit, samples = kit
    default = testbench.cell_testbench(CELL, kit)
    plain, stepped = (next(d for d in testbench.nominal_decks(b, samples) if d.name.endswith(".capacitance"))
                      for b in (default, default.stepped(4)))
    assert plain.text == stepped.text


def test_sensitivity_decks_at_one_point_by_hand(kit):
    """dfxtp_4 g66 (1.5 ns, 0.54658 pF) takes the 20 ps limit of the window's step; over 4 that is 5 ps."""
    kit, samples = kit
    default = testbench.cell_testbench(CELL, kit)
    deck = testbench.sensitivity_decks(default, with_divisor(samples, 4), zero_readback(default))[0]
    block = deck.text.split("* g66:", 1)[1]
    assert TRAN.search(block).group(1) == "0.005"


# configuration


@pytest.mark.parametrize("value", ["0", "-1", "1.5", "true", '"2"'])
def test_a_divisor_that_is_no_positive_integer_is_refused(kit, tmp_path, value):
    kit, _ = kit
    text = (ROOT / "config" / "samples.toml").read_text().replace("step_divisor = 2", f"step_divisor = {value}")
    assert f"step_divisor = {value}\n" in text
    (tmp_path / "samples.toml").write_text(text)
    samples = load_config("samples.toml", tmp_path)
    default = testbench.cell_testbench(CELL, kit)
    with pytest.raises(ConfigError, match="step_divisor"):
        testbench.sensitivity_decks(default, samples, zero_readback(default))


def test_a_misspelt_divisor_key_is_refused(tmp_path):
    text = (ROOT / "config" / "samples.toml").read_text()
    (tmp_path / "samples.toml").write_text(text.replace("step_divisor = 2", "step_divider = 2"))
    with pytest.raises(ConfigError, match="step_divider"):
        load_config("samples.toml", tmp_path)


@pytest.mark.parametrize("value", [0, -1, 1.5, True])
def test_testbench_refuses_a_bad_divisor(kit, value):
    kit, _ = kit
    with pytest.raises(ConfigError, match="positive integer"):
        testbench.Testbench(CELL, kit, load_config("cells.toml"), step_divisor=value)
    with pytest.raises(ConfigError, match="positive integer"):
        testbench.cell_testbench(CELL, kit).stepped(value)


# one-sigma decks at the training points only


def labels_of(deck):
    return {m.rsplit("_", 1)[1] for m in deck.measures}


@pytest.mark.parametrize("cell", cli.DEFAULT_CELLS)
def test_sensitivity_decks_hold_the_sixteen_training_points(kit, cell):
    """Positions 0, 2, 4 and 6 of both axes, with no value added to the training grid."""
    kit, samples = kit
    base = {key: samples["points"][key] for key in ("slice", "unseen", "constraint_unseen")}
    plain = {**samples, "points": {**base, "training": [0, 2, 4, 6]}}
    default = testbench.cell_testbench(cell, kit)
    decks = testbench.sensitivity_decks(default, plain, zero_readback(default))
    expected = {f"g{i}{j}" for i in (0, 2, 4, 6) for j in (0, 2, 4, 6)}
    assert len(decks) == 2 * sum(len(parameters_of(d)) for d in default.devices)
    for deck in decks:
        assert labels_of(deck) == expected
        assert len(deck.measures) == 16 * 4 * len(default.states)
        assert len(TRAN.findall(deck.text)) == 16 * len(default.states)


@pytest.mark.parametrize("cell", cli.DEFAULT_CELLS)
def test_sensitivity_decks_hold_the_configured_training_points_alone(kit, cell):
    kit, samples = kit
    default = testbench.cell_testbench(cell, kit)
    expected = {p.label for p in training_grid(default, samples).points()}
    judged = {f"g{i}{j}" for i in range(7) for j in range(7) if {i, j} & {3, 5}} | {f"u{n}" for n in range(4)}
    assert not expected & judged
    for deck in testbench.sensitivity_decks(default, samples, zero_readback(default)):
        assert labels_of(deck) == expected


# the study's table


def made_up_values():
    """Two measures at g55, nominal, up and down in ns at divisors 1, 2 and 4."""
    return {
        1: {"nominal": {"m_a": 0.3000, "m_b": 0.2000}, "up": {"m_a": 0.3100, "m_b": 0.2060},
            "down": {"m_a": 0.2900, "m_b": 0.1940}},
        2: {"nominal": {"m_a": 0.3004, "m_b": 0.2003}, "up": {"m_a": 0.3105, "m_b": 0.2055},
            "down": {"m_a": 0.2901, "m_b": 0.1945}},
        4: {"nominal": {"m_a": 0.3010, "m_b": 0.2005}, "up": {"m_a": 0.3112, "m_b": 0.2050},
            "down": {"m_a": 0.2900, "m_b": 0.1950}},
    }


def test_table_by_hand():
    rows = bench.step_rows(made_up_values(), {"g55": ["m_a", "m_b"]}, (1, 2, 4))
    first, second = rows
    # m_a: a_k (0.310 - 0.290) / 2 = 10 ps at divisor 1, (0.3105 - 0.2901) / 2 = 10.2 ps, (0.3112 - 0.2900) / 2 = 10.6 ps
    assert first.point == "g55" and first.measure == "m_a"
    assert first.nominal == pytest.approx({1: 300.0, 2: 300.4, 4: 301.0})
    assert first.linear == pytest.approx({1: 10.0, 2: 10.2, 4: 10.6})
    assert first.nominal_change == pytest.approx({1: -1.0, 2: -0.6})
    assert first.linear_change == pytest.approx({1: -0.6, 2: -0.4})
    # m_b: a_k 6 ps, 5.5 ps, 5 ps, so it shrinks with the step
    assert second.linear == pytest.approx({1: 6.0, 2: 5.5, 4: 5.0})
    assert second.nominal_change == pytest.approx({1: -0.5, 2: -0.2})
    assert second.linear_change == pytest.approx({1: 1.0, 2: 0.5})


@pytest.mark.parametrize("order", [["m_a", "m_b"], ["m_b", "m_a"]])
def test_worst_change_in_either_order(order):
    rows = bench.step_rows(made_up_values(), {"g55": order}, (1, 2, 4))
    # nominal: m_a -1.0 against m_b -0.5; a_k: m_b +1.0 against m_a -0.6
    assert bench.worst_change(rows, "nominal_change", 1).measure == "m_a"
    assert bench.worst_change(rows, "linear_change", 1).measure == "m_b"
    # at divisor 2 the nominal's worst is m_a (-0.6 against -0.2), the a_k's m_b (+0.5 against -0.4)
    assert bench.worst_change(rows, "nominal_change", 2).measure == "m_a"
    assert bench.worst_change(rows, "linear_change", 2).measure == "m_b"


def test_report_opens_with_the_result():
    rows = bench.step_rows(made_up_values(), {"g55": ["m_a", "m_b"]}, (1, 2, 4))
    point = Point("g55", 0.65, 0.1)
    text = bench.step_report(CELL, "tt", "x1.delvto", {"g55": (point, 0.02)}, (1, 2, 4), rows,
                             {1: 1.0, 2: 2.0, 4: 4.0})
    lines = text.splitlines()
    assert lines[2] == ("From step divisor 1 to 4 the nominal value changes by at most 1.000 ps (g55, m_a) and a_k "
                        "of x1.delvto by at most 1.000 ps (g55, m_b).")
    assert "| m_a | 300.000 | 300.400 | 301.000 | 10.000 | 10.200 | 10.600 | -1.000 | -0.600 | -0.600 | -0.400 |" in lines
    assert "step 20 ps at divisor 1" in text


def test_missing_measure_fails_with_its_name():
    values = made_up_values()
    del values[2]["up"]["m_b"]
    with pytest.raises(bench.StepStudyError, match="m_b at step divisor 2: no up value"):
        bench.step_rows(values, {"g55": ["m_a", "m_b"]}, (1, 2, 4))
    with pytest.raises(bench.StepStudyError, match="m_c at step divisor 1: no up value"):
        bench.step_rows(made_up_values(), {"g55": ["m_c"]}, (1, 2, 4))


@pytest.mark.parametrize("bad, reason", [(math.nan, "not finite"), (math.inf, "not finite"), ("0.3x", "not a number")])
def test_garbled_measure_fails_with_its_name(bad, reason):
    values = made_up_values()
    values[4]["nominal"]["m_a"] = bad
    with pytest.raises(bench.StepStudyError, match=f"m_a at step divisor 4: nominal value .* {reason}"):
        bench.step_rows(values, {"g55": ["m_a", "m_b"]}, (1, 2, 4))


def test_one_divisor_is_no_study():
    with pytest.raises(bench.StepStudyError, match="two or more"):
        bench.step_rows(made_up_values(), {"g55": ["m_a"]}, (1,))
    with pytest.raises(bench.StepStudyError, match="two or more"):
        bench.step_rows(made_up_values(), {"g55": ["m_a"]}, (2, 2))


# the study's decks, with canned results in place of ngspice


def test_step_study_runs_its_decks(kit, monkeypatch, capsys):
    """Nominal 0.3 ns, up 0.31 ns, down 0.29 ns at every divisor: a_k 10 ps and no change."""
    kit, _ = kit
    own = testbench.cell_testbench(CELL, kit)
    sigmas = {f"{d.instance}.{p}": parameter_sigma(d, p, kit["mismatch_constants"])
              for d in own.devices for p in parameters_of(d)}
    batches = []

    def canned(decks, pool):
        batches.append(decks)
        results = []
        for deck in decks:
            readback = {key: 0.0 for key in sigmas}
            if deck.parameter:
                readback[deck.parameter] = deck.offset * sigmas[deck.parameter]
            value = 3e-10 + deck.offset * 1e-11
            results.append({"name": deck.name, "hash": "x", "seed": deck.seed, "failures": {}, "readback": readback,
                            "values": {m: value for m in deck.measures}, "core_seconds": 1.0})
        return results

    monkeypatch.setattr(bench, "fresh_results", canned)
    assert bench.step_study(CELL, "tt", None) == 0
    text = capsys.readouterr().out

    # the parameter by hand from the committed rows
    frame = dataset.read_frame(dataset.data_path("tt", "sensitivity", CELL))
    measure = "clk_q_delay_fall_g66"
    up = frame[frame["offset"] == 1].set_index("parameter")[measure]
    down = frame[frame["offset"] == -1].set_index("parameter")[measure]
    size = ((up - down.loc[up.index]) / 2).abs().sort_values()
    assert size.iloc[-1] > size.iloc[-2]
    leading = size.index[-1]
    assert f"a_k of {leading} by at most 0.000 ps" in text

    nominal, offsets = batches
    assert [d.name for d in nominal] == [f"{CELL}.step{d}.nominal" for d in (1, 2, 4)]
    assert [d.parameter for d in offsets] == [leading] * 6 and [d.offset for d in offsets] == [1, -1] * 3
    steps = [sorted({float(s) for s, _ in TRAN.findall(d.text)}) for d in nominal]
    assert np.allclose(np.array(steps[0]) / 2, steps[1], rtol=1e-5)
    assert np.allclose(np.array(steps[0]) / 4, steps[2], rtol=1e-5)
    assert [line for line in text.splitlines() if line.startswith("## ")] == ["## g55", "## g66", "## g22"]
    assert "| clk_q_delay_fall_g66 | 300.000 | 300.000 | 300.000 | 10.000 | 10.000 | 10.000 |" in text


def test_step_study_fails_on_a_deck_that_moved_another_parameter(kit, monkeypatch):
    kit, _ = kit

    def canned(decks, pool):
        return [{"name": d.name, "hash": "x", "seed": d.seed, "failures": {}, "core_seconds": 1.0,
                 "readback": {f"{v.instance}.{p}": 1e-3 if d.parameter else 0.0
                              for v in d.devices for p in parameters_of(v)},
                 "values": {m: 3e-10 for m in d.measures}} for d in decks]

    monkeypatch.setattr(bench, "fresh_results", canned)
    with pytest.raises(RuntimeError, match="moved"):
        bench.step_study(CELL, "tt", None)


def test_unknown_point_is_refused(kit):
    with pytest.raises(bench.StepStudyError, match="unknown points"):
        bench.step_study(CELL, "tt", None, points=("g77",))

import copy

import numpy as np
import pandas as pd
import pytest
from liberty.parser import parse_liberty
from scipy import stats

from jetskew import config
from jetskew.runs import dataset
from jetskew.stats import tables
from jetskew.views import liberty
from test_liberty import CELL, CELLS, kit, moment_inputs, write_library, written  # noqa: F401 (fixtures)

# CLK to Q at 1.5 ns and 0.0005 pF, position 2 by 0 of the 3 by 3 slice
POINT = "g60"
SLICE_INDEX = (2, 0)


def timing_of(library, output="Q"):
    return library.get_groups("cell")[0].get_groups("pin", output)[0].get_groups("timing")[0]


def table_of(timing, name, sigma_type=None):
    found = [g for g in timing.groups
             if g.group_name == name and liberty.unquoted(g.get("sigma_type") or "") == (sigma_type or "")]
    assert len(found) == 1, name
    return np.array(liberty.numbers_of(found[0], "values"))


@pytest.mark.parametrize("name", CELLS)
def test_every_written_figure_reads_back(name, written):
    ours = written(name)
    assert liberty.readback_problems(ours.text, ours.testbench, ours.nominal, ours.moment_list,
                                     ours.capacitances, ours.constraints) == []


def hand_moments(reference, nominal, column):
    values = reference[column].to_numpy()
    nominal_value = float(nominal.loc[nominal.measure == column, "value"].iloc[0])
    mean, std_dev = values.mean(), values.std(ddof=1)
    skewness = stats.skew(values, bias=False)
    low = stats.pearson3.ppf(0.00135, skewness, loc=mean, scale=std_dev)
    high = stats.pearson3.ppf(0.99865, skewness, loc=mean, scale=std_dev)
    return {"nominal": nominal_value, "std_dev": std_dev, "mean_shift": mean - nominal_value, "skewness": skewness,
            "early": (nominal_value - low) / 3, "late": (high - nominal_value) / 3}


def test_one_point_by_hand(written):
    ours = written(CELL)
    timing = timing_of(ours.library)
    rise = hand_moments(ours.reference, ours.nominal, f"clk_q_delay_rise_{POINT}")
    fall = hand_moments(ours.reference, ours.nominal, f"clk_q_delay_fall_{POINT}")
    read = {
        "nominal": table_of(timing, "cell_rise")[6, 0],
        "std_dev": table_of(timing, "ocv_std_dev_cell_rise")[SLICE_INDEX],
        "mean_shift": table_of(timing, "ocv_mean_shift_cell_rise")[SLICE_INDEX],
        "skewness": table_of(timing, "ocv_skewness_cell_rise")[SLICE_INDEX],
        "early": table_of(timing, "ocv_sigma_cell_rise", "early")[SLICE_INDEX],
        "late": table_of(timing, "ocv_sigma_cell_rise", "late")[SLICE_INDEX],
    }
    for figure, value in read.items():
        assert liberty.near(value, rise[figure]), figure

    # the point tells the slips apart: rise from fall, early from late, a factor of 2 and ns from ps
    assert rise["skewness"] > 0.3 and rise["late"] > 1.5 * rise["early"]
    for figure in ("std_dev", "mean_shift", "early", "late"):
        assert not liberty.near(read[figure], fall[figure]), figure
        assert not liberty.near(read[figure], 2 * rise[figure]), figure
        assert not liberty.near(read[figure], rise[figure] * 1e3), figure
    assert not liberty.near(read["early"], rise["late"])


def test_mean_reads_back_as_nominal_plus_shift(kit, tmp_path):
    # the specification's case: 45 ps nominal and a +6 ps shift read back as a 51 ps mean
    testbench, nominal, reference = moment_inputs(CELL, kit)
    column = "clk_q_delay_rise_g00"
    nominal = nominal.copy()
    nominal.loc[nominal.measure == column, "value"] = 0.045
    reference = reference.copy()
    spread = reference[column] - reference[column].mean()
    reference[column] = 0.051 + spread
    moment_list = tables.moment_tables(testbench, config.load_config("samples.toml"), nominal, reference)
    ours = write_library(testbench, nominal, reference, moment_list, tmp_path)

    timing = timing_of(ours.library)
    written_nominal = table_of(timing, "cell_rise")[0, 0]
    shift = table_of(timing, "ocv_mean_shift_cell_rise")[0, 0]
    assert written_nominal == pytest.approx(0.045, abs=1e-6)
    assert shift == pytest.approx(0.006, abs=1e-6)
    assert written_nominal + shift == pytest.approx(0.051, abs=liberty.READBACK_FLOOR)
    assert liberty.readback_problems(ours.text, testbench, nominal, moment_list, ours.capacitances) == []


# Read-back bound

@pytest.mark.parametrize("expected, offset, inside", [
    (0.3, 0.00029, True), (0.3, 0.00031, False), (0.3, -0.00029, True), (0.3, -0.00031, False),
    (0.002, 0.0000099, True), (0.002, 0.0000101, False), (0.002, -0.0000099, True), (0.002, -0.0000101, False),
    (-0.0005, 0.0000099, True), (-0.0005, -0.0000101, False),
])
def test_readback_bound_is_the_larger_of_share_and_floor(expected, offset, inside):
    # 0.3 ns: 0.1% (0.3 ps) is the larger; 2 ps: the 0.01 ps floor is
    assert liberty.near(expected + offset, expected) is inside


def shifted(moment_list, quantity, edge, column, offset):
    changed = copy.deepcopy(moment_list)
    table = [t for t in changed if (t.quantity, t.edge) == (quantity, edge)][0]
    table.frame.loc[table.frame.point == POINT, column] += offset
    return changed


@pytest.mark.parametrize("factor, caught", [(0.8, False), (1.2, True), (-0.8, False), (-1.2, True)])
def test_readback_flags_a_value_just_past_its_bound(written, tmp_path, factor, caught):
    ours = written(CELL)
    table = [t for t in ours.moment_list if (t.quantity, t.edge) == ("delay", "rise")][0]
    std_dev = float(table.frame.loc[table.frame.point == POINT, "std_dev"].iloc[0])
    # std dev here is 72.9 ps, so the share (0.073 ps) sets the bound
    bound = liberty.READBACK_SHARE * std_dev
    assert bound > liberty.READBACK_FLOOR
    faulty = write_library(ours.testbench, ours.nominal, ours.reference,
                   shifted(ours.moment_list, "delay", "rise", "std_dev", factor * bound), tmp_path)
    problems = liberty.readback_problems(faulty.text, ours.testbench, ours.nominal, ours.moment_list, ours.capacitances)
    if caught:
        assert len(problems) == 1 and problems[0].startswith("ocv_std_dev_cell_rise [2, 0]")
    else:
        assert problems == []


@pytest.mark.parametrize("factor, caught", [(0.8, False), (1.2, True)])
def test_readback_floor_holds_a_small_shift(written, tmp_path, factor, caught):
    ours = written(CELL)
    faulty = write_library(ours.testbench, ours.nominal, ours.reference,
                   shifted(ours.moment_list, "slew", "fall", "mean_shift", factor * liberty.READBACK_FLOOR), tmp_path)
    problems = liberty.readback_problems(faulty.text, ours.testbench, ours.nominal, ours.moment_list, ours.capacitances)
    assert bool(problems) is caught
    assert all(p.startswith("ocv_mean_shift_fall_transition [2, 0]") for p in problems)


# Slips the read-back must catch

def swap_columns(table, first, second):
    table.frame[[first, second]] = table.frame[[second, first]].to_numpy()


def slip(moment_list, name):
    changed = copy.deepcopy(moment_list)
    for table in changed:
        if name == "std_dev_doubled":
            table.frame["std_dev"] *= 2
        elif name == "std_dev_in_ps":
            table.frame["std_dev"] *= 1e3
        elif name == "early_late_swapped":
            swap_columns(table, "early_sigma", "late_sigma")
        elif name == "skewness_sign_flipped":
            table.frame["skewness"] *= -1
        elif name == "mean_shift_dropped":
            table.frame["mean_shift"] = 0.0
        elif name == "rise_fall_swapped":
            table.edge = "fall" if table.edge == "rise" else "rise"
    return changed


@pytest.mark.parametrize("name", ["std_dev_doubled", "std_dev_in_ps", "early_late_swapped", "skewness_sign_flipped",
                                  "mean_shift_dropped", "rise_fall_swapped"])
def test_readback_catches_slips(written, tmp_path, name):
    ours = written(CELL)
    faulty = write_library(ours.testbench, ours.nominal, ours.reference, slip(ours.moment_list, name), tmp_path)
    problems = liberty.readback_problems(faulty.text, ours.testbench, ours.nominal, ours.moment_list, ours.capacitances)
    assert problems


def test_readback_catches_nldm_slips(written):
    ours = written(CELL)
    library = parse_liberty(ours.text)
    for group in timing_of(library).groups:
        group.group_name = {"cell_rise": "cell_fall", "cell_fall": "cell_rise"}.get(group.group_name, group.group_name)
    problems = liberty.readback_problems(str(library), ours.testbench, ours.nominal, ours.moment_list,
                                         ours.capacitances)
    assert any(p.startswith("cell_rise [") for p in problems)
    assert any(p.startswith("cell_fall [") for p in problems)


# Missing and garbled inputs

def test_readback_of_garbled_or_missing_groups_fails(written):
    ours = written(CELL)
    arguments = (ours.testbench, ours.nominal, ours.moment_list, ours.capacitances)
    assert "does not parse" in liberty.readback_problems(ours.text[: len(ours.text) // 2], *arguments)[0]

    # the cell, a table or a capacitance taken out, and numbers that are none
    library = parse_liberty(ours.text)
    timing = timing_of(library)
    timing.groups = [g for g in timing.groups if g.group_name != "ocv_skewness_cell_fall"]
    del library.get_groups("cell")[0].get_groups("pin", "D")[0]["rise_capacitance"]
    assert liberty.readback_problems(str(library), *arguments) == [
        "pin D: rise_capacitance is not one number: []", "ocv_skewness_cell_fall: 0 groups"]
    library.groups = [g for g in library.groups if g.group_name != "cell"]
    assert liberty.readback_problems(str(library), *arguments) == [f"0 cell groups named {CELL}"]
    garbled = ours.text.replace('"0.301870, ', '"0.30x870, ', 1)
    assert [p.split(":")[0] for p in liberty.readback_problems(garbled, *arguments)] == ["cell_rise"]
    garbled = ours.text.replace("capacitance : 0.001694;", 'capacitance : "0.00x694";', 1)
    assert liberty.readback_problems(garbled, *arguments) == ["pin D: capacitance is not one number: [\"0.00x694\"]"]


def test_readback_flags_an_unexpected_lvf_group(written):
    ours = written(CELL)
    left_out = copy.deepcopy(ours.moment_list)
    left_out[0].excluded["g00"] = "1 of 200 samples failed"
    problems = liberty.readback_problems(ours.text, ours.testbench, ours.nominal, left_out, ours.capacitances)
    name = liberty.nldm_name(left_out[0].quantity, left_out[0].edge)
    assert sorted(problems) == sorted(f"ocv_{kind}_{name} is written but no complete moment table gives it"
                                      for kind in ("sigma", "std_dev", "mean_shift", "skewness"))


def test_writer_refuses_a_moment_table_without_a_column(written, tmp_path):
    ours = written(CELL)
    broken = copy.deepcopy(ours.moment_list)
    broken[1].frame = broken[1].frame.drop(columns="skewness")
    with pytest.raises(KeyError, match="skewness"):
        write_library(ours.testbench, ours.nominal, ours.reference, broken, tmp_path)


def test_writer_refuses_a_moment_that_is_not_a_number(written, tmp_path):
    ours = written(CELL)
    broken = shifted(ours.moment_list, "slew", "rise", "late_sigma", np.nan)
    with pytest.raises(ValueError, match=r"ocv_sigma_rise_transition: values that are not finite at \[\[2, 0\]\]"):
        write_library(ours.testbench, ours.nominal, ours.reference, broken, tmp_path)


def test_writer_refuses_a_table_of_the_wrong_size(written, tmp_path):
    ours = written(CELL)
    broken = copy.deepcopy(ours.moment_list)
    broken[0].frame = broken[0].frame.iloc[:-1]
    with pytest.raises(ValueError):
        write_library(ours.testbench, ours.nominal, ours.reference, broken, tmp_path)


def test_writer_refuses_a_nominal_frame_without_a_grid_value(written, tmp_path):
    ours = written(CELL)
    nominal = ours.nominal[ours.nominal.measure != "clk_q_slew_fall_g33"]
    with pytest.raises(KeyError, match="clk_q_slew_fall_g33 missing"):
        write_library(ours.testbench, nominal, ours.reference, ours.moment_list, tmp_path)
    nominal = ours.nominal.copy()
    nominal.loc[nominal.measure == "clk_q_delay_fall_g45", "value"] = np.nan
    with pytest.raises(ValueError, match="cell_fall: values that are not finite"):
        write_library(ours.testbench, nominal, ours.reference, ours.moment_list, tmp_path)


def test_writer_refuses_a_pin_without_capacitance(written):
    ours = written(CELL)
    with pytest.raises(KeyError, match="D"):
        liberty.cell_group(CELL, ours.testbench.config, ours.testbench.facts, ours.nominal, ours.testbench.grid,
                           ours.moment_list, {"CLK": ours.capacitances["CLK"]})


def test_writer_refuses_a_header_with_cells(written):
    ours = written(CELL)
    testbench = copy.copy(ours.testbench)
    testbench.kit = dict(testbench.kit, header=liberty.merge([ours.path], "x"))
    with pytest.raises(ValueError, match="header"):
        liberty.cell_library(testbench, "tt", ours.nominal, ours.moment_list, ours.capacitances, [(3, 3)], "c")


def test_one_constraint_point_by_hand(written):
    """D rise setup of dfxtp_4 at 0.5 ns on both pins, from the reference samples by a path of its own."""
    ours = written(CELL)
    key = f"{CELL}/D"
    reference = dataset.read_frame(dataset.pin_data_path("tt", "reference", key))
    nominal = dataset.read_frame(dataset.pin_data_path("tt", "nominal", key))
    table = dict(zip(nominal["measure"], nominal["value"]))
    pin = ours.library.get_groups("cell")[0].get_groups("pin", "D")[0]
    timings = {liberty.unquoted(t["timing_type"]): t for t in pin.get_groups("timing")}
    setup = timings["setup_rising"]

    def by_hand(edge):
        # the nominal of the polarity the table takes: the larger of the two stored values
        nominal_value = max(table[f"d_setup_{edge}_g11_qold"], table[f"d_setup_{edge}_g11_qinv"])
        frame = pd.DataFrame({"measure": [f"x_{edge}"], "value": [nominal_value]})
        return hand_moments(reference.rename(columns={f"d_setup_{edge}_g11": f"x_{edge}"}), frame, f"x_{edge}")

    rise, fall = by_hand("rise"), by_hand("fall")
    # 0.5 ns on the LVF axes, which hold an added value below it
    lvf = [g for g in setup.groups if g.group_name == "ocv_std_dev_rise_constraint"][0]
    at = (liberty.numbers_of(lvf, "index_1")[0].index(0.5), liberty.numbers_of(lvf, "index_2")[0].index(0.5))
    read = {
        "nominal": table_of(setup, "rise_constraint")[1, 1],
        "std_dev": table_of(setup, "ocv_std_dev_rise_constraint")[at],
        "mean_shift": table_of(setup, "ocv_mean_shift_rise_constraint")[at],
        "skewness": table_of(setup, "ocv_skewness_rise_constraint")[at],
        "early": table_of(setup, "ocv_sigma_rise_constraint", "early")[at],
        "late": table_of(setup, "ocv_sigma_rise_constraint", "late")[at],
    }
    for figure, value in read.items():
        assert liberty.near(value, rise[figure]), figure

    # rise from fall, a factor of 2 and ns from ps all read differently here
    for figure in ("nominal", "std_dev", "early", "late"):
        assert not liberty.near(read[figure], fall[figure]), figure
        assert not liberty.near(read[figure], 2 * rise[figure]), figure
        assert not liberty.near(read[figure], rise[figure] * 1e3), figure

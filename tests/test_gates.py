import copy
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from jetskew.checks import between_points, hashes
from jetskew.decks import points
from jetskew.decks.points import Point
from jetskew.decks.testbench import cell_testbench, sample_deck
from jetskew.runs import dataset, runner, sets
from jetskew.stats import tables
from jetskew.stats.moments import early_late_sigma, sample_moments
from jetskew.stats.tables import EDGES, QUANTITIES, MomentTable

CASES = Path(__file__).resolve().parent / "cases"
CELL = "sky130_fd_sc_hd__dfxtp_4"


# committed data and the current decks


@pytest.fixture(scope="module")
def setup():
    kit, samples = sets.setup([CELL], "tt")
    return cell_testbench(CELL, kit), samples


@pytest.fixture(scope="module")
def reference():
    return dataset.read_frame(dataset.data_path("tt", "reference", CELL))


@pytest.fixture(scope="module")
def nominal():
    return dataset.read_frame(dataset.data_path("tt", "nominal", CELL))


@pytest.fixture
def first_twenty(setup, reference):
    # a set of 20 seeds keeps the changed-frame tests short; the decks do not depend on the count
    testbench, samples = setup
    fewer = copy.deepcopy(samples)
    fewer["sets"]["reference"]["count"] = 20
    return testbench, fewer, reference.head(20).copy()


def test_committed_data_matches_current_decks(setup, reference, nominal):
    testbench, samples = setup
    assert hashes.committed_hash_problems(testbench, samples, "reference", reference) == []
    assert hashes.nominal_hash_problems(testbench, samples, nominal) == []


def test_remembered_walk_gives_the_walked_key(setup):
    testbench, samples = setup
    texts = [sample_deck(testbench, samples, "reference", seed).text for seed in (1, 2)]
    remembered = [runner.cache_key(text) for text in texts]
    runner.forget_files()
    assert [runner.cache_key(text) for text in texts] == remembered


def test_changed_hash_fails(first_twenty):
    testbench, samples, frame = first_twenty
    assert hashes.committed_hash_problems(testbench, samples, "reference", frame) == []
    frame.loc[7, "deck_hash"] = "0" * 64
    problems = hashes.committed_hash_problems(testbench, samples, "reference", frame)
    assert len(problems) == 1 and "seed 8 " in problems[0]


def test_missing_duplicate_and_extra_seeds_fail(first_twenty):
    testbench, samples, frame = first_twenty
    missing = frame.drop(index=4)
    problems = hashes.committed_hash_problems(testbench, samples, "reference", missing)
    assert len(problems) == 1 and problems == ["reference: no row for seeds 5"]

    duplicated = pd.concat([frame, frame.iloc[[2]]], ignore_index=True)
    problems = hashes.committed_hash_problems(testbench, samples, "reference", duplicated)
    assert problems == ["reference: seed 3 has 2 rows"]

    extra = pd.concat([frame, frame.iloc[[0]].assign(seed=21)], ignore_index=True)
    problems = hashes.committed_hash_problems(testbench, samples, "reference", extra)
    assert problems == ["reference: rows for seeds outside the set: 21"]


def test_empty_or_garbled_sample_frame_raises(first_twenty):
    testbench, samples, frame = first_twenty
    with pytest.raises(ValueError):
        hashes.committed_hash_problems(testbench, samples, "reference", frame.iloc[:0])
    with pytest.raises(ValueError, match="deck_hash"):
        hashes.committed_hash_problems(testbench, samples, "reference", frame.drop(columns="deck_hash"))
    garbled = dataset.read_frame(CASES / "gates_reference_without_deck_hash.csv")
    with pytest.raises(ValueError, match="deck_hash"):
        hashes.committed_hash_problems(testbench, samples, "reference", garbled)
    with pytest.raises(ValueError, match="whole numbers"):
        hashes.committed_hash_problems(testbench, samples, "reference", frame.assign(seed=frame["seed"] + 0.5))


def test_nominal_changed_missing_or_extra_deck_fails(setup, nominal):
    testbench, samples = setup
    row = f"{CELL}.nominal.row3"
    changed = nominal.copy()
    changed.loc[changed["deck"] == row, "deck_hash"] = "0" * 64
    problems = hashes.nominal_hash_problems(testbench, samples, changed)
    assert len(problems) == 1 and row in problems[0]

    problems = hashes.nominal_hash_problems(testbench, samples, nominal[nominal["deck"] != f"{CELL}.capacitance"])
    assert problems == [f"nominal: deck {CELL}.capacitance has no rows"]

    extra = pd.concat([nominal, nominal.iloc[[0]].assign(deck=f"{CELL}.nominal.row7")], ignore_index=True)
    problems = hashes.nominal_hash_problems(testbench, samples, extra)
    assert problems == [f"nominal: deck {CELL}.nominal.row7 is not made by the current code"]

    with pytest.raises(ValueError):
        hashes.nominal_hash_problems(testbench, samples, nominal.drop(columns="deck_hash"))
    with pytest.raises(ValueError):
        hashes.nominal_hash_problems(testbench, samples, nominal.iloc[:0])


# LVF between grid points, synthetic

ARC = "clk_q"
INDEX_1 = [0.1, 0.5, 1.5]
INDEX_2 = [0.01, 0.05, 0.2]
NOMINAL_NS = 0.3
# first interval, last interval, and one of each
POINTS = [Point("u0", 0.3, 0.02), Point("u1", 1.2, 0.12), Point("u2", 0.2, 0.15)]
# delay rise wide enough for the 5% bound, slew fall narrow enough for the 2 ps one
SPREAD_NS = {("delay", "rise"): (0.090, -0.050), ("delay", "fall"): (0.045, 0.030),
             ("slew", "rise"): (0.020, 0.008), ("slew", "fall"): (0.010, -0.003)}


def plane(x, y, scale):
    return scale * (1.0 + 0.2 * x + 1.5 * y + 0.4 * x * y)


def synthetic_samples(points):
    draws = np.random.default_rng(20261222).lognormal(0.0, 0.4, size=400)
    draws = (draws - draws.mean()) / draws.std(ddof=1)
    columns = {"seed": np.arange(1, draws.size + 1)}
    rows = []
    for (quantity, edge), (spread, shift) in SPREAD_NS.items():
        for point in points:
            name = f"{ARC}_{quantity}_{edge}_{point.label}"
            columns[name] = NOMINAL_NS + shift + spread * draws
            rows.append({"measure": name, "value": NOMINAL_NS})
    return pd.DataFrame(columns), pd.DataFrame(rows)


def direct(reference, quantity, edge, label):
    moments = sample_moments(reference[f"{ARC}_{quantity}_{edge}_{label}"].to_numpy(), NOMINAL_NS)
    early, late = early_late_sigma(NOMINAL_NS, moments["mean"], moments["std_dev"], moments["skewness"])
    return {**moments, "early_sigma": early, "late_sigma": late}


def moment_tables(values):
    """values: figure -> 3 by 3 array, the same for every quantity and edge unless given per key."""
    tables = []
    for quantity in QUANTITIES:
        for edge in EDGES:
            figures = values.get((quantity, edge), values)
            frame = pd.DataFrame({figure: np.asarray(array, float).ravel() for figure, array in figures.items()})
            labels = [f"g{i}{j}" for i in (0, 3, 6) for j in (0, 3, 6)]
            frame.insert(0, "point", labels)
            tables.append(MomentTable(ARC, quantity, edge, labels, INDEX_1, INDEX_2, frame, {}))
    return tables


def planes(scales):
    return {figure: np.array([[plane(x, y, scale) for y in INDEX_2] for x in INDEX_1])
            for figure, scale in scales.items()}


SCALES = {"std_dev": 0.011, "mean_shift": -0.004, "early_sigma": 0.009, "late_sigma": 0.013, "skewness": 0.25}


def test_tables_read_off_the_grid_in_both_axes_and_last_interval():
    reference, nominal = synthetic_samples(POINTS)
    values = planes(SCALES)
    for array in values.values():
        assert len(set(array.ravel())) == 9
    errors = between_points.lvf_errors(reference, nominal, ARC, moment_tables(values), POINTS)
    assert len(errors) == len(POINTS) * 4 * 5
    for row in errors.to_dict("records"):
        # a bilinear surface is reproduced exactly by bilinear interpolation
        assert row["table"] == pytest.approx(plane(row["transition"], row["load"], SCALES[row["figure"]]), rel=1e-12)
        assert row["direct"] == pytest.approx(direct(reference, row["quantity"], row["edge"], row["point"])[row["figure"]],
                                              rel=1e-12)
        assert row["difference"] == pytest.approx(row["table"] - row["direct"], rel=1e-12, abs=1e-15)


def table_hitting(reference, point, quantity, edge, figure, offset_ns):
    """Planes with all corners different whose value at the point is the direct one, plus an offset on one figure."""
    per_key = {}
    for key in SPREAD_NS:
        wanted = direct(reference, *key, point.label)
        values = planes(SCALES)
        for name in values:
            values[name] += wanted[name] - plane(point.transition, point.load, SCALES[name])
        if key == (quantity, edge):
            values[figure] += offset_ns
        per_key[key] = values
    return moment_tables(per_key)


@pytest.mark.parametrize("figure", between_points.TIME_FIGURES)
@pytest.mark.parametrize("quantity, edge, percent_bound", [("delay", "rise", True), ("slew", "fall", False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_bound_just_inside_passes_and_just_past_fails(figure, quantity, edge, percent_bound, sign):
    point = POINTS[1]
    reference, nominal = synthetic_samples([point])
    value = direct(reference, quantity, edge, point.label)[figure]
    bound_ps = max(2.0, 0.05 * abs(value) * 1e3)
    assert (bound_ps > 2.0) == percent_bound
    for factor, passes in ((0.99, True), (1.01, False)):
        tables = table_hitting(reference, point, quantity, edge, figure, sign * factor * bound_ps * 1e-3)
        errors = between_points.lvf_errors(reference, nominal, ARC, tables, [point])
        chosen = (errors["quantity"] == quantity) & (errors["edge"] == edge) & (errors["figure"] == figure)
        row = errors[chosen].iloc[0]
        assert row["bound_ps"] == pytest.approx(bound_ps, rel=1e-12)
        assert row["error_ps"] == pytest.approx(sign * factor * bound_ps, rel=1e-9)
        assert bool(row["pass"]) is passes
        others = errors[~chosen & errors["gated"]]
        assert others["pass"].all() and (others["error_ps"].abs() < 1e-9).all()
        misses = errors[errors["gated"] & ~errors["pass"].fillna(False).astype(bool)]
        assert len(misses) == (0 if passes else 1)


def test_skewness_is_reported_not_gated():
    point = POINTS[0]
    reference, nominal = synthetic_samples([point])
    tables = table_hitting(reference, point, "delay", "fall", "skewness", 3.0)
    errors = between_points.lvf_errors(reference, nominal, ARC, tables, [point])
    skewness = errors[errors["figure"] == "skewness"]
    assert not skewness["gated"].any() and skewness["pass"].isna().all()
    row = skewness[(skewness["quantity"] == "delay") & (skewness["edge"] == "fall")].iloc[0]
    assert row["difference"] == pytest.approx(3.0, rel=1e-9)
    assert not (errors["gated"] & ~errors["pass"].fillna(False).astype(bool)).any()


def test_missing_or_nan_input_raises():
    point = POINTS[2]
    reference, nominal = synthetic_samples([point])
    tables = moment_tables(planes(SCALES))
    name = f"{ARC}_slew_rise_{point.label}"
    with pytest.raises(KeyError, match=name):
        between_points.lvf_errors(reference.drop(columns=name), nominal, ARC, tables, [point])
    with pytest.raises(KeyError, match=name):
        between_points.lvf_errors(reference, nominal[nominal["measure"] != name], ARC, tables, [point])
    holed = reference.copy()
    holed.loc[17, name] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        between_points.lvf_errors(holed, nominal, ARC, tables, [point])
    excluded = moment_tables(planes(SCALES))
    excluded[0].frame.loc[4, "late_sigma"] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        between_points.lvf_errors(reference, nominal, ARC, excluded, [point])
    with pytest.raises(ValueError, match="missing"):
        between_points.lvf_errors(reference, nominal, ARC, tables[1:], [point])


# LVF between grid points, committed dfxtp_4 data by hand


def test_std_dev_at_u0_by_hand(setup, nominal, reference):
    testbench, samples = setup
    moment_list = tables.moment_tables(testbench, samples, nominal, reference)
    unseen = points.unseen_points(testbench.grid, samples["points"]["unseen"])
    errors = between_points.lvf_errors(reference, nominal, testbench.arc, moment_list, unseen)

    # u0 lies between slice rows g0 and g3 and slice columns g3 and g6
    u0 = unseen[0]
    rows, columns = testbench.grid["index_1"], testbench.grid["index_2"]
    assert rows[0] < u0.transition < rows[3] and columns[3] < u0.load < columns[6]
    u = (u0.transition - rows[0]) / (rows[3] - rows[0])
    v = (u0.load - columns[3]) / (columns[6] - columns[3])

    def std(label, edge):
        return np.std(reference[f"clk_q_delay_{edge}_{label}"].to_numpy(), ddof=1)

    for edge in ("rise", "fall"):
        by_hand = ((1 - u) * (1 - v) * std("g03", edge) + u * (1 - v) * std("g33", edge)
                   + (1 - u) * v * std("g06", edge) + u * v * std("g36", edge))
        row = errors[(errors["point"] == "u0") & (errors["quantity"] == "delay") & (errors["edge"] == edge)
                     & (errors["figure"] == "std_dev")].iloc[0]
        assert row["direct"] == pytest.approx(std("u0", edge), rel=1e-9)
        assert row["table"] == pytest.approx(by_hand, rel=1e-9)
        assert row["error_ps"] == pytest.approx((by_hand - std("u0", edge)) * 1e3, rel=1e-6)

    # rise and fall differ by far more than the tolerance above, so a swap would show
    assert std("u0", "rise") / std("u0", "fall") > 1.1

"""Setup and hold of the sdfxtp_1 data, scan data and scan enable pins as their reference decks set them up."""

import numpy as np
import pandas as pd
import pytest

from jetskew import config
from jetskew.checks import between_points
from jetskew.decks import constraint
from jetskew.decks.constraint import ConstraintBench
from jetskew.runs import dataset, sets
from jetskew.stats import tables

from test_constraint_deck import listed_cases
from test_setuphold import synthetic_nominal

CELL = "sky130_fd_sc_hd__sdfxtp_1"
PINS = ("D", "SCD", "SCE")


@pytest.fixture(scope="module")
def benches():
    kit, samples = sets.setup([CELL], "tt")
    return {pin: ConstraintBench(f"{CELL}/{pin}", kit) for pin in PINS}, samples


def composed(text):
    """Each case column of a rendered deck as numbers, negatives written in parentheses."""
    return {line.split()[1]: [float(v.strip("()")) for v in line.split()[3:]]
            for line in text.splitlines() if line.startswith("compose ")}


def read_back(deck_text):
    """Per case name: the test level of every side pin, the stored value and the constrained pin's old level."""
    columns = composed(deck_text)
    sides = [name.removeprefix("side_") for name in columns if name.startswith("side_")]
    result = {}
    for index, name in enumerate(listed_cases(deck_text)):
        result[name] = {"side": {pin: int(columns[f"side_{pin}"][index]) for pin in sides},
                        "stored": int(columns["before"][index]), "old": int(columns["old"][index])}
    return result


def side_problems(pin, cases):
    """Where the side pins do not give the constrained pin the say: the mux is Q = SCE ? SCD : D."""
    problems = []
    for name, case in cases.items():
        side = case["side"]
        if pin == "D" and side["sce"] != 0:
            problems.append(f"{name}: SCE high while D is searched")
        if pin == "SCD" and side["sce"] != 1:
            problems.append(f"{name}: SCE low while SCD is searched")
        if pin == "SCE" and side["d"] == side["scd"]:
            problems.append(f"{name}: D and SCD at the same level while SCE is searched")
    return problems


def stored_by_hand(pin, polarity, old):
    """The value the mux stores at the pin's old level, or its inverse where the polarity asks for it."""
    levels = {**{k.lower(): v for k, v in polarity.side.items()}, pin.lower(): old}
    natural = levels["scd"] if levels["sce"] else levels["d"]
    return natural if polarity.stored == "old" else 1 - natural


@pytest.mark.parametrize("pin", PINS)
def test_side_state_read_back_from_the_reference_deck(benches, pin):
    bench, samples = benches[0][pin], benches[1]
    nominal = dataset.read_frame(dataset.pin_data_path("tt", "nominal", bench.key))
    deck = constraint.reference_deck(bench, samples, nominal, 1)
    cases = read_back(deck.text)
    assert len(cases) == 4 * len(constraint.points(bench, samples))
    assert side_problems(pin, cases) == []

    # each case in the polarity that the nominal run chose for its table
    choice = constraint.polarity_choice(bench, nominal)
    for name, case in cases.items():
        _, check, edge, label = name.removeprefix("js_").split("_")
        polarity = choice[(check, edge, label)]
        assert case["side"] == {k.lower(): v for k, v in polarity.side.items()}, name
        assert case["stored"] == stored_by_hand(pin, polarity, case["old"]), name

    # the same deck with the select or the other data pin at the wrong level
    wrong = {"D": ("side_sce", 1), "SCD": ("side_sce", 0), "SCE": ("side_scd", None)}[pin]
    columns = composed(deck.text)
    if wrong[1] is None:
        values = columns["side_d"]
    else:
        values = [wrong[1]] * len(columns[wrong[0]])
    line = f"compose {wrong[0]} values " + " ".join(f"{v:g}" for v in values)
    broken = "\n".join(line if text.startswith(f"compose {wrong[0]} ") else text for text in deck.text.splitlines())
    assert len(side_problems(pin, read_back(broken))) == len(cases)


@pytest.mark.parametrize("pin", PINS)
def test_the_deck_takes_the_polarity_with_the_larger_nominal_in_both_orders(benches, pin):
    bench, samples = benches[0][pin], benches[1]
    names = [p.name for p in bench.polarities]
    assert len(names) == 4
    for slow in (names[0], names[-1]):
        values = {name: (0.150 if name == slow else 0.080) for name in names}
        nominal = synthetic_nominal(bench, lambda case: values[case.polarity.name])
        taken = [p for p in bench.polarities if p.name == slow][0]
        cases = read_back(constraint.reference_deck(bench, samples, nominal, 1).text)
        for name, case in cases.items():
            assert case["side"] == {k.lower(): v for k, v in taken.side.items()}, name
            assert case["stored"] == stored_by_hand(pin, taken, case["old"]), name
        centres = composed(constraint.reference_deck(bench, samples, nominal, 1).text)["nominal"]
        assert np.allclose(centres, 0.150e-9)


def committed_reference(key):
    path = dataset.pin_data_path("tt", "reference", key)
    assert path.exists(), f"{path} is missing"
    return dataset.read_frame(path)


@pytest.mark.parametrize("key", [k for k, e in config.load_config("constraints.toml")["pins"].items()
                                 if e.get("reference")])
def test_a_constraint_sample_shares_its_mismatch_draw_with_the_clock_to_output_sample(key):
    pin = committed_reference(key)
    clock = dataset.read_frame(dataset.data_path("tt", "reference", key.split("/")[0]))
    z = [c for c in pin.columns if c.startswith("z:")]
    assert z and set(z) <= set(clock.columns)
    joined = pin[["seed", *z]].merge(clock[["seed", *z]], on="seed", suffixes=("", "_clock"))
    assert len(joined) == len(pin) == 200
    for column in z:
        assert (joined[column] == joined[f"{column}_clock"]).all(), column


# The LVF check between points on a constraint table

def standard_draw(count, seed):
    # symmetric, so its skewness is zero and the early and late sigmas equal the std dev
    half = np.random.default_rng(seed).standard_normal(count // 2)
    draw = np.concatenate([half, -half])
    return draw / draw.std(ddof=1)


def plane(related, constrained, scale):
    return scale * (1.0 + 0.7 * related + 0.3 * constrained + 0.2 * related * constrained)


def synthetic_reference(bench, samples, nominal, offset_ns, where):
    """Samples whose std dev is a bilinear plane in both transitions, so the tables read it back exactly
    between points, except the one check, edge and unseen point of where, which is offset_ns wider."""
    chosen = constraint.chosen_nominal(bench, nominal).set_index("measure")["value"]
    draw = standard_draw(200, 7)
    columns = {"seed": np.arange(1, 201), "failures": [""] * 200}
    for point in constraint.points(bench, samples):
        for check in constraint.CHECKS:
            for edge in constraint.EDGES:
                name = constraint.measure(bench, check, edge, point.label)
                spread = plane(point.related, point.constrained, 0.010 if edge == "rise" else 0.013)
                if (check, edge, point.label) == where:
                    spread += offset_ns
                columns[name] = chosen[name] + spread * draw
    return pd.DataFrame(columns)


@pytest.mark.parametrize("factor, passes", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_constraint_lvf_check_just_inside_and_just_past_its_bound(benches, factor, passes, sign):
    bench, samples = benches[0]["SCE"], benches[1]
    nominal = synthetic_nominal(bench, lambda case: 0.1 + 0.01 * case.point.related + 0.02 * case.point.constrained)
    where = ("hold", "fall", "u2")
    point = [p for p in constraint.points(bench, samples) if p.label == "u2"][0]
    direct = plane(point.related, point.constrained, 0.013)
    bound_ns = max(2e-3, 0.05 * direct)
    offset = sign * factor * bound_ns
    reference = synthetic_reference(bench, samples, nominal, offset, where)

    arcs = tables.constraint_arcs(bench, nominal, reference)
    errors = between_points.constraint_lvf_errors(bench, samples, arcs, nominal, reference)
    row = errors[(errors.point == "u2") & (errors.quantity == "hold") & (errors.edge == "fall")
                 & (errors.figure == "std_dev")].iloc[0]
    # below 40 ps the bound is the 2 ps floor, so the wider sample does not move it
    assert direct + offset < 0.040
    assert row["bound_ps"] == pytest.approx(2.0, rel=1e-12)
    assert row["error_ps"] == pytest.approx(-offset * 1e3, rel=1e-6)
    assert bool(row["pass"]) is passes

    # every other table reads its plane back exactly
    others = errors[errors.gated & ~((errors.quantity == "hold") & (errors.edge == "fall") & (errors.point == "u2"))]
    assert (others["error_ps"].abs() < 1e-6).all()

    # a miss leaves the table out of the library, and only that one
    between_points.exclude_misses([arc.moments[edge] for arc in arcs for edge in arc.moments], errors)
    complete = {(arc.check, edge): arc.moments[edge].complete for arc in arcs for edge in arc.moments}
    assert complete.pop(("hold", "fall")) is passes
    assert all(complete.values())

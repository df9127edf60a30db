import numpy as np
import pandas as pd
import pytest

from jetskew.checks import resim
from jetskew.decks import constraint, testbench
from jetskew.runs import runner, sets

from test_resume_nominal import FakePool, canned
from test_setuphold import synthetic_nominal

CELL = "sky130_fd_sc_hd__dfxtp_4"
LATTICE_NS = 0.0005


@pytest.fixture(scope="module")
def benches():
    keys = ["sky130_fd_sc_hd__dfxtp_4/D", "sky130_fd_sc_hd__sdfxtp_1/SCE"]
    kit, samples = sets.setup(sorted({k.split("/")[0] for k in keys}), "tt")
    return {key: constraint.ConstraintBench(key, kit) for key in keys}, samples


def searches(deck):
    return sorted(m for m in deck.measures if not m.endswith(constraint.TRANSIENTS))


# one pool run

def test_resim_sends_every_deck_in_one_run_and_splits_the_results_back(monkeypatch, tmp_path):
    monkeypatch.setattr(runner, "cache_folder", lambda: tmp_path / "cache")
    monkeypatch.setattr(runner, "ngspice_version", lambda: "ngspice-45")
    for name in ("nominal_hash_problems", "committed_hash_problems", "sensitivity_hash_problems",
                 "constraint_hash_problems"):
        monkeypatch.setattr(resim, name, lambda *arguments: [])
    seen = {}

    def nominal(cell, committed, fresh, tolerance_ns):
        seen["nominal"] = sorted(set(fresh["deck"]))
        return []

    def samples(cell, committed, fresh, tolerance_ns, set_name):
        seen[set_name] = fresh["seed"].tolist()
        return []

    def searched(key, what, committed, fresh, lattice_ns):
        seen[f"{what} searches"] = sorted(fresh)
        return []

    monkeypatch.setattr(resim, "compare_nominal", nominal)
    monkeypatch.setattr(resim, "compare_samples", samples)
    monkeypatch.setattr(resim, "compare_searches", searched)
    pool = FakePool()
    assert resim.resim([CELL], "tt", pool) == []

    kit, samples_config = sets.setup([CELL], "tt")
    bench = testbench.cell_testbench(CELL, kit)
    nominal_decks = [d.name for d in testbench.nominal_decks(bench, samples_config)]
    ci = samples_config["ci"]
    sample_decks = [d.name for set_name in ("reference", "training")
                    for d in testbench.sample_decks(bench, samples_config, set_name, ci[f"{set_name}_samples"])]
    pin = [f"{CELL}.D.nominal.replay", f"{CELL}.D.reference.{ci['constraint_seed']}"]
    assert pool.runs == [pin + nominal_decks + sample_decks]

    assert seen["nominal"] == sorted(nominal_decks)
    assert seen["reference"] == ci["reference_samples"]
    assert seen["training"] == ci["training_samples"]
    label = ci["constraint_point"]
    assert seen[f"reference seed {ci['constraint_seed']} searches"] == sorted(
        f"d_{check}_{edge}_{label}" for check in constraint.CHECKS for edge in constraint.EDGES)
    replayed = seen["nominal searches"]
    # four tables on the 3 by 3 grid
    assert len(replayed) == 4 * 9 and all(name.split("_")[3].startswith("g") for name in replayed)


# the polarity each table takes

@pytest.mark.parametrize("order", ["qold setup, qinv hold", "qinv setup, qold hold"])
def test_the_replay_takes_the_larger_polarity_per_check(benches, order):
    bench = benches[0]["sky130_fd_sc_hd__dfxtp_4/D"]
    samples = benches[1]
    larger = dict(zip(("setup", "hold"), ("qold", "qinv") if order.startswith("qold") else ("qinv", "qold")))
    nominal = synthetic_nominal(bench, lambda c: 0.12 if c.polarity.name == larger[c.check] else 0.05)
    cases, untaken = constraint.replay_cases(bench, samples, nominal)
    grid = [p.label for p in constraint.points(bench, samples) if p.label.startswith("g")]
    assert untaken == []
    assert sorted((c.check, c.edge, c.point.label) for c in cases) == sorted(
        (check, edge, label) for check in constraint.CHECKS for edge in constraint.EDGES for label in grid)
    assert all(c.polarity.name == larger[c.check] for c in cases)

    deck = constraint.nominal_replay_deck(bench, samples, cases)
    assert deck.name == "sky130_fd_sc_hd__dfxtp_4.D.nominal.replay"
    assert searches(deck) == sorted(f"js_d_{check}_{edge}_{label}_{larger[check]}" for check in constraint.CHECKS
                                    for edge in constraint.EDGES for label in grid)


@pytest.mark.parametrize("slow", [0, 2])
def test_the_replay_takes_the_larger_of_four_polarities(benches, slow):
    bench = benches[0]["sky130_fd_sc_hd__sdfxtp_1/SCE"]
    samples = benches[1]
    names = [p.name for p in bench.polarities]
    nominal = synthetic_nominal(bench, lambda c: 0.173 if c.polarity.name == names[slow] else 0.075)
    cases, untaken = constraint.replay_cases(bench, samples, nominal)
    assert untaken == [] and cases
    assert {c.polarity.name for c in cases} == {names[slow]}
    assert {c.point.label[0] for c in cases} == {"g"}
    assert all(m.endswith(f"_{names[slow]}") for m in searches(constraint.nominal_replay_deck(bench, samples, cases)))


def test_a_failed_nominal_search_leaves_its_case_out_and_is_named(benches):
    bench = benches[0]["sky130_fd_sc_hd__dfxtp_4/D"]
    samples = benches[1]
    nominal = synthetic_nominal(bench, lambda c: 0.1)
    nominal.loc[nominal["measure"] == "d_hold_fall_g02_qinv", "value"] = np.nan
    cases, untaken = constraint.replay_cases(bench, samples, nominal)
    assert untaken == [("hold", "fall", "g02")]
    assert ("hold", "fall", "g02") not in {(c.check, c.edge, c.point.label) for c in cases}


# held to equality

def test_one_lattice_step_is_a_problem_and_an_equal_search_is_not():
    committed = {"d_setup_rise_g11": 0.0725, "d_hold_rise_g11": -0.0415}
    # as the fresh value comes: ngspice's seconds times 1e9
    equal = {"d_setup_rise_g11": 7.25e-11 * 1e9, "d_hold_rise_g11": -4.15e-11 * 1e9}
    assert resim.compare_searches("pin", "nominal", committed, equal, LATTICE_NS) == []
    for name in committed:
        for step in (-1, 1):
            moved = dict(equal, **{name: equal[name] + step * LATTICE_NS})
            problems = resim.compare_searches("pin", "nominal", committed, moved, LATTICE_NS)
            assert len(problems) == 1 and name in problems[0] and f"{step} lattice steps apart" in problems[0]


def test_off_the_lattice_failed_or_missing_searches_are_problems():
    committed = {"d_setup_rise_g11": 0.0725}
    for fresh in ({"d_setup_rise_g11": 0.0726}, {"d_setup_rise_g11": float("nan")}, {}):
        assert resim.compare_searches("pin", "nominal", committed, fresh, LATTICE_NS)
    assert resim.compare_searches("pin", "nominal", {"d_setup_rise_g11": 0.07252}, committed, LATTICE_NS)


def test_a_replayed_deck_one_step_off_fails_its_pin(benches):
    bench = benches[0]["sky130_fd_sc_hd__dfxtp_4/D"]
    samples = benches[1]
    nominal = synthetic_nominal(bench, lambda c: 0.0725)
    nominal["deck"], nominal["deck_hash"] = "deck", "hash"
    cases, _ = constraint.replay_cases(bench, samples, nominal)
    deck = constraint.nominal_replay_deck(bench, samples, cases)

    def compare(offset):
        return resim.compare_pin(bench.key, nominal, None, 1, LATTICE_NS, deck, None, [canned(deck, offset)])

    assert compare(72.5e-12) == []
    assert len(compare(73e-12)) == len(cases)


# reference seeds of a constrained pin against the set

def test_reference_seeds_missing_repeated_or_outside_the_set_are_named(benches):
    from jetskew.checks import hashes
    from jetskew.runs import dataset

    bench = benches[0]["sky130_fd_sc_hd__dfxtp_4/D"]
    samples = benches[1]
    nominal = dataset.read_frame(dataset.pin_data_path("tt", "nominal", bench.key))
    reference = dataset.read_frame(dataset.pin_data_path("tt", "reference", bench.key))
    changed = reference[reference["seed"] != 7]
    changed = pd.concat([changed, changed[changed["seed"] == 9], changed[changed["seed"] == 10].assign(seed=999)])
    problems = hashes.constraint_hash_problems(bench, samples, nominal, changed)
    assert f"{bench.key}: reference: no row for seeds 7" in problems
    assert f"{bench.key}: reference: seed 9 has 2 rows" in problems
    assert f"{bench.key}: reference: rows for seeds outside the set: 999" in problems

import shutil

import pytest

from jetskew.config import ROOT
from jetskew.decks import constraint, search
from jetskew.runs import dataset, runner, sets

KEY = "sky130_fd_sc_hd__dfxtp_4/D"
NOMINAL = ROOT / "data" / "tt" / "nominal" / "sky130_fd_sc_hd__dfxtp_4.D.csv"
SECTIONS = ("supplies", "stimulus", "read-back", "cases", "search", "results")
SEED = 1

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@pytest.fixture(scope="module")
def setting():
    kit, samples = sets.setup([KEY.split("/")[0]], "tt")
    bench = constraint.ConstraintBench(KEY, kit)
    return bench, samples, dataset.read_frame(NOMINAL)


@pytest.fixture(scope="module")
def sample_deck(setting):
    return constraint.reference_deck(*setting, SEED)


def listed_cases(text):
    line = [line for line in text.splitlines() if line.startswith("set cases = (")][0]
    return line.split("(", 1)[1].rsplit(")", 1)[0].split()


def composed(text):
    return {line.split()[1]: line.split()[3:] for line in text.splitlines() if line.startswith("compose ")}


def values_only(deck):
    return [m for m in deck.measures if not m.endswith(constraint.TRANSIENTS)]


def test_reference_sample_deck_has_its_sections_in_order(sample_deck):
    lines = sample_deck.text.splitlines()
    places = [[n for n, line in enumerate(lines) if line.startswith(f"*** {section}")] for section in SECTIONS]
    assert all(places), dict(zip(SECTIONS, places))
    firsts = [found[0] for found in places]
    assert firsts == sorted(firsts)
    assert len(lines) < 500


def test_reference_sample_deck_lists_every_case_once(sample_deck, setting):
    bench, samples, _ = setting
    names = listed_cases(sample_deck.text)
    assert len(names) == len(set(names))
    assert sorted(names) == sorted(values_only(sample_deck))
    assert len(names) == len(constraint.points(bench, samples)) * len(constraint.CHECKS) * len(constraint.EDGES)
    for column, entries in composed(sample_deck.text).items():
        assert len(entries) == len(names), column


@pytest.fixture(scope="module")
def runs(setting, tmp_path_factory):
    """The CI subset of the sample, each search a figure's first, and the same at a21 and g11, where g11
    is predicted from a21."""
    bench, samples, nominal = setting
    cache = tmp_path_factory.mktemp("cache")
    subset = constraint.reference_deck(bench, samples, nominal, SEED, cases=constraint.subset_cases(samples))
    pair_cases = {(check, edge, label) for check in constraint.CHECKS for edge in constraint.EDGES
                  for label in ("a21", "g11")}
    pair = constraint.reference_deck(bench, samples, nominal, SEED, cases=pair_cases)
    return {name: (deck, runner.run_deck(deck, cache=cache)) for name, deck in (("subset", subset), ("pair", pair))}


@needs_ngspice
def test_subset_deck_prints_each_value_once_on_the_lattice(runs, setting):
    bench, _, _ = setting
    lattice, limits = search.limits(bench.config)
    deck, result = runs["subset"]
    assert len(values_only(deck)) == 4
    assert composed(deck.text)["previous"] == ["(-1)"] * 4
    # a value printed twice is a parse failure
    assert not result["failures"], result["failures"]
    assert sorted(result["values"]) == sorted(deck.measures)
    for name in values_only(deck):
        steps = result["values"][name] / lattice
        assert steps == pytest.approx(round(steps), abs=1e-6), name
        assert 0 < result["values"][name + constraint.TRANSIENTS] <= limits["most_transients"]


@needs_ngspice
def test_one_point_from_two_first_brackets_gives_one_value(runs):
    subset, first = runs["subset"]
    pair, predicted = runs["pair"]
    assert not predicted["failures"], predicted["failures"]
    names = values_only(subset)
    previous = dict(zip(listed_cases(pair.text), composed(pair.text)["previous"]))
    assert all(previous[name] != "(-1)" and previous[name].isdigit() for name in names)
    assert {name: predicted["values"][name] for name in names} == {name: first["values"][name] for name in names}
    assert predicted["readback"] == first["readback"]


def test_a_deck_of_one_case_is_refused(setting):
    bench, samples, nominal = setting
    with pytest.raises(ValueError, match="at least two cases"):
        constraint.reference_deck(bench, samples, nominal, SEED, {("setup", "rise", "g11")})

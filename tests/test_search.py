import copy
import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from jetskew.config import ConfigError, load_config
from jetskew.decks import search
from jetskew.runs import runner
from synthetic import run_control

CASES = Path(__file__).parent / "cases"
LATTICE, LIMITS = search.limits(load_config("constraints.toml"))
REFERENCE_OFFSET = 2e-9
OFFSET_LINE = re.compile(r"^offset (\S+) (\S+) (\S+)$", re.M)
ENDS = re.compile(r"with its ends at (\S+) and (\S+) lattice steps")

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@dataclass
class Probe:
    """One case of a synthetic deck: control lines that set fig from the offset x, and the case's columns."""
    name: str
    lines: list
    nominal: float = 0.0
    previous: int = -1
    ratio: float = 1.0
    moves: int = 0


def linear(root):
    return [f"let fig = {root!r} - x"]


def cliff(root, failing_below, flat=2e-9):
    """Linear above the cliff, flat and failing below it, like an output that stops switching."""
    return [f"let fig = {root!r} - x", f"if x < {failing_below!r}", f"let fig = {flat!r}", "end"]


def constant(level):
    return [f"let fig = {level!r}"]


def numbers(values):
    return " ".join(f"({v!r})" if v < 0 else repr(v) for v in values)


def deck_text(probes, limits=LIMITS):
    # every transient reports the case, the stage and the offset it runs at
    transient = ["op", "echo offset $&k $&stage $&x"]
    for k, probe in enumerate(probes):
        transient += [f"if k = {k}", *probe.lines, "end"]
    loop = search.loop(len(probes), LATTICE, limits, "", "\n".join("    " + line for line in transient),
                       f"{REFERENCE_OFFSET * 1e9:g}")
    lines = ["* synthetic search", "r1 a 0 1k", "v1 a 0 1", ".control", "setplot const",
             f"set cases = ( {' '.join(p.name for p in probes)} )",
             f"compose nominal values {numbers([p.nominal for p in probes])}",
             f"compose previous values {numbers([p.previous for p in probes])}",
             f"compose ratio values {numbers([p.ratio for p in probes])}",
             f"compose moves values {numbers([p.moves for p in probes])}",
             f"let reference_offset = {REFERENCE_OFFSET!r}", loop.rstrip("\n"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Outcome:
    values: dict
    failures: dict
    offsets: dict
    output: str

    def found(self, name):
        assert name not in self.failures, self.failures[name]
        return self.values[name]

    def transients(self, name):
        return self.values[name + "_transients"]

    def tried(self, k, stage):
        """Offsets, s, at which case k ran transients of the given stage, in order."""
        return [x for stage_run, x in self.offsets.get(k, []) if stage_run == stage]


def run(probes, tmp_path, limits=LIMITS):
    measures = [m for p in probes for m in (p.name, p.name + "_transients")]
    values, failures, output = run_control(deck_text(probes, limits), tmp_path, measures)
    offsets = {}
    for k, stage, x in OFFSET_LINE.findall(output):
        offsets.setdefault(round(float(k)), []).append((round(float(stage)), float(x)))
    return Outcome(values, failures, offsets, output)


def steps(value):
    """A printed value as a whole number of lattice steps."""
    count = value / LATTICE
    assert count == pytest.approx(round(count), abs=1e-6), f"{value} is off the lattice"
    return round(count)


def least_passing(root):
    return math.ceil(root / LATTICE)


def with_limits(**changed):
    return {**LIMITS, **changed}


# the loop

@needs_ngspice
def test_a_root_inside_the_first_bracket_is_found_on_the_lattice(tmp_path):
    outcome = run([Probe("js_setup", linear(37.2e-12), nominal=30e-12),
                   Probe("js_hold", linear(-81.3e-12), nominal=-60e-12)], tmp_path)
    assert steps(outcome.found("js_setup")) == least_passing(37.2e-12) == 75
    assert steps(outcome.found("js_hold")) == least_passing(-81.3e-12) == -162
    # two ends, then halvings of a bracket 2 first_half wide
    ends_and_halvings = 2 + round(math.log2(2 * LIMITS["first_half"]))
    assert outcome.transients("js_setup") == outcome.transients("js_hold") == ends_and_halvings
    assert outcome.tried(0, 1) == [pytest.approx((60 - LIMITS["first_half"]) * LATTICE, abs=1e-18)]
    assert outcome.tried(0, 2) == [pytest.approx((60 + LIMITS["first_half"]) * LATTICE, abs=1e-18)]


@needs_ngspice
def test_a_root_one_nanosecond_off_is_found_by_doubling(tmp_path):
    outcome = run([Probe("js_late", linear(1037.2e-12), nominal=37e-12),
                   Probe("js_early", linear(-1037.2e-12), nominal=-37e-12)], tmp_path)
    assert steps(outcome.found("js_late")) == least_passing(1037.2e-12)
    assert steps(outcome.found("js_early")) == least_passing(-1037.2e-12)
    # 256 ps doubled twice reaches 1024 ps
    assert len(outcome.tried(0, 3)) == len(outcome.tried(1, 3)) == 2
    assert outcome.transients("js_late") == 2 + 2 + 10


@needs_ngspice
def test_no_sign_change_within_four_nanoseconds_fails(tmp_path):
    # the first half-width doubled first_doublings times: 4.096 ns
    reach = LIMITS["first_half"] * 2 ** LIMITS["first_doublings"] * LATTICE
    outcome = run([Probe("js_late", linear(reach + 0.3e-12)), Probe("js_early", linear(-reach - 0.3e-12)),
                   Probe("js_failing", constant(1.0)), Probe("js_passing", constant(-1.0)),
                   Probe("js_inside", linear(reach - 0.3e-12))], tmp_path)
    for k, name in enumerate(("js_late", "js_early", "js_failing", "js_passing")):
        assert name not in outcome.values
        assert f"search {name} failed: no sign change after {LIMITS['first_doublings']} doublings" in outcome.failures[name]
        assert outcome.transients(name) == 2 + LIMITS["first_doublings"]
        assert max(abs(x) for x in outcome.tried(k, 3)) == pytest.approx(reach, abs=1e-18)
    assert steps(outcome.found("js_inside")) == least_passing(reach - 0.3e-12)


@needs_ngspice
def test_a_figure_with_a_flat_failing_side(tmp_path):
    # the output slows, then stops below 97 ps: the figure jumps to the window's end; the second is a
    # staying output, within its rail above -78.3 ps and on the other rail below
    outcome = run([Probe("js_moving", cliff(100e-12, 97e-12)),
                   Probe("js_staying", cliff(-0.18, -78.3e-12, flat=1.62))], tmp_path)
    assert steps(outcome.found("js_moving")) == least_passing(100e-12)
    assert steps(outcome.found("js_staying")) == least_passing(-78.3e-12) == -156


@needs_ngspice
@pytest.mark.parametrize("most, found", [(11, False), (12, True)])
def test_a_search_that_runs_out_of_transients(tmp_path, most, found):
    roots = (37.2e-12, -211.3e-12)
    outcome = run([Probe("js_high", linear(roots[0])), Probe("js_low", linear(roots[1]))], tmp_path,
                  with_limits(most_transients=most))
    for name, root in zip(("js_high", "js_low"), roots):
        assert outcome.transients(name) == min(most, 12)
        if found:
            assert steps(outcome.found(name)) == least_passing(root)
            continue
        # the last midpoint is no answer: the case prints no value at all
        assert name not in outcome.values
        failure = outcome.failures[name]
        assert f"the bracket is not one lattice step wide after {most} transients" in failure
        low, high = (float(end) for end in ENDS.search(failure).groups())
        assert high - low == 2 and low < root / LATTICE <= high


@needs_ngspice
def test_the_longest_predicted_search_fits_the_transient_count(tmp_path):
    # the prediction is 4.05 ns short of the root, reached with every doubling of predicted_half
    outcome = run([Probe("js_first", linear(37.2e-12), nominal=30e-12),
                   Probe("js_next", linear(37.5e-12 + 4.05e-9 + 0.2e-12), nominal=30e-12, previous=0)], tmp_path)
    assert len(outcome.tried(1, 3)) == LIMITS["predicted_doublings"]
    assert outcome.transients("js_next") == LIMITS["most_transients"] == 24
    assert steps(outcome.found("js_next")) == least_passing(37.5e-12 + 4.05e-9 + 0.2e-12)


@needs_ngspice
def test_a_figure_that_passes_low_and_fails_high_fails(tmp_path):
    outcome = run([Probe("js_inverted", [f"let fig = x - {37.2e-12!r}"]), Probe("js_upright", linear(37.2e-12))],
                  tmp_path)
    assert "js_inverted" not in outcome.values
    assert "the figure passes at the low end and fails at the high end" in outcome.failures["js_inverted"]
    assert outcome.transients("js_inverted") == 2
    assert steps(outcome.found("js_upright")) == 75


@needs_ngspice
@pytest.mark.parametrize("ratio", [2.0, 0.5])
def test_a_later_search_is_centred_on_the_predicted_deviation(tmp_path, ratio):
    first_nominal, nominal = 100e-12, 50.1e-12
    root = 137.2e-12
    deviation = least_passing(root) * LATTICE - first_nominal
    centre = math.floor((nominal + deviation * ratio) / LATTICE + 0.5)
    outcome = run([Probe("js_first", linear(root), nominal=first_nominal),
                   Probe("js_next", linear((centre + 3.4) * LATTICE), nominal=nominal, previous=0, ratio=ratio)],
                  tmp_path)
    assert centre == {2.0: 250, 0.5: 138}[ratio]
    assert steps(outcome.tried(1, 1)[0]) == centre - LIMITS["predicted_half"]
    assert steps(outcome.tried(1, 2)[0]) == centre + LIMITS["predicted_half"]
    assert steps(outcome.found("js_next")) == centre + 4
    assert outcome.transients("js_next") == 2 + round(math.log2(2 * LIMITS["predicted_half"]))


@needs_ngspice
def test_a_failed_previous_search_leaves_the_first_bracket(tmp_path):
    nominal = 50.1e-12
    outcome = run([Probe("js_first", constant(1.0), nominal=100e-12),
                   Probe("js_next", linear(60.2e-12), nominal=nominal, previous=0, ratio=2.0)], tmp_path)
    assert "js_first" in outcome.failures
    centre = round(nominal / LATTICE)
    assert steps(outcome.tried(1, 1)[0]) == centre - LIMITS["first_half"]
    assert steps(outcome.tried(1, 2)[0]) == centre + LIMITS["first_half"]
    assert steps(outcome.found("js_next")) == least_passing(60.2e-12)


@needs_ngspice
def test_one_root_from_different_first_brackets_gives_one_value(tmp_path):
    root = 123.4e-12
    outcome = run([Probe("js_about_zero", linear(root)), Probe("js_from_above", linear(root), nominal=1.5e-9),
                   Probe("js_predicted", linear(root), nominal=100e-12, previous=0, ratio=3.0)], tmp_path)
    values = [outcome.found(name) for name in ("js_about_zero", "js_from_above", "js_predicted")]
    assert values[0] == values[1] == values[2]
    assert steps(values[0]) == least_passing(root)
    # the three brackets did differ
    assert len({outcome.tried(k, 1)[0] for k in range(3)}) == 3


@needs_ngspice
def test_the_reference_transient_comes_first_where_the_output_moves(tmp_path):
    switching = ["if stage = 0", "let switched = 1", "end", *linear(37.2e-12)]
    stuck = ["if stage = 0", "let switched = 0", "end", *linear(37.2e-12)]
    outcome = run([Probe("js_moving", switching, moves=1), Probe("js_stuck", stuck, moves=1)], tmp_path)
    assert outcome.tried(0, 0) == [pytest.approx(REFERENCE_OFFSET, abs=1e-18)]
    assert steps(outcome.found("js_moving")) == 75
    assert outcome.transients("js_moving") == 12
    assert "the output does not switch with the edge 2 ns away" in outcome.failures["js_stuck"]
    assert outcome.transients("js_stuck") == 0
    assert outcome.tried(1, 1) == []


@needs_ngspice
@pytest.mark.xfail(strict=True, reason="templates/search.sp makes found, value and spent with vector(${count}) "
                   "and the deck composes each column from its cases; with one case these are vectors of length "
                   "one, which ngspice 45 refuses to index ('indexing a scalar'), so a deck of one case prints "
                   "no value. ConstraintBench.deck refuses such a deck (tests/test_constraint_deck.py)")
def test_a_deck_of_one_case(tmp_path):
    outcome = run([Probe("js_alone", linear(37.2e-12), nominal=30e-12)], tmp_path)
    assert steps(outcome.found("js_alone")) == 75


# limits

def search_config(**changed):
    config = copy.deepcopy(load_config("constraints.toml"))
    config["search"].update(changed)
    return config


def test_committed_limits():
    assert LATTICE == pytest.approx(0.5e-12, rel=1e-12)
    assert LIMITS == {"first_half": 512, "first_doublings": 4, "predicted_half": 8, "predicted_doublings": 10,
                      "most_transients": 24}


def test_a_missing_search_table_is_refused():
    config = copy.deepcopy(load_config("constraints.toml"))
    del config["search"]
    with pytest.raises(ConfigError, match=r"no \[search\] table"):
        search.limits(config)


@pytest.mark.parametrize("key", ["lattice_ps", *search.LIMITS])
def test_a_missing_limit_is_refused(key):
    config = search_config()
    del config["search"][key]
    with pytest.raises(ConfigError, match=key):
        search.limits(config)


@pytest.mark.parametrize("key, value", [("first_half", 500), ("first_half", 513), ("predicted_half", 6),
                                        ("predicted_half", 12)])
def test_a_half_width_off_the_powers_of_two_is_refused(key, value):
    with pytest.raises(ConfigError, match="not a power of two"):
        search.limits(search_config(**{key: value}))


@pytest.mark.parametrize("key, short", [("first_doublings", 3), ("predicted_doublings", 9)])
def test_doublings_short_of_four_nanoseconds_are_refused(key, short):
    with pytest.raises(ConfigError, match="short of 4 ns"):
        search.limits(search_config(**{key: short}))
    search.limits(search_config(**{key: short + 1}))


def test_a_reach_of_exactly_four_nanoseconds_is_enough():
    # 512 steps doubled 4 times is 8192 steps, which reach 4 ns on a lattice of 4000 / 8192 ps
    search.limits(search_config(lattice_ps=4000 / 8192, predicted_doublings=10))
    with pytest.raises(ConfigError, match="short of 4 ns"):
        search.limits(search_config(lattice_ps=4000 / 8192 * 0.999))


@pytest.mark.parametrize("key", search.LIMITS)
@pytest.mark.parametrize("value", [0, -1, 24.0, 12.5, "24", True])
def test_a_count_that_is_not_a_positive_integer_is_refused(key, value):
    with pytest.raises(ConfigError, match=key):
        search.limits(search_config(**{key: value}))


@pytest.mark.parametrize("value", [0, -0.5])
def test_a_lattice_that_is_not_positive_is_refused(value):
    with pytest.raises(ConfigError, match="lattice_ps"):
        search.limits(search_config(lattice_ps=value))


@pytest.mark.parametrize("value", ["abc", "0.5", True, math.inf])
def test_a_lattice_that_is_not_a_number_is_refused(value):
    with pytest.raises(ConfigError, match="lattice_ps"):
        search.limits(search_config(lattice_ps=value))


# parsing the results

MEASURES = ["js_probe", "js_probe_transients", "js_other", "js_other_transients"]


@pytest.mark.parametrize("file, line", [("search_garbled_value_output.txt", "js_probe = abc"),
                                        ("search_garbled_count_output.txt", "js_probe transients = 1.2.3")])
def test_a_garbled_result_line_fails_to_parse(file, line):
    output = (CASES / file).read_text()
    assert line in output.splitlines()
    with pytest.raises(runner.ParseError, match=re.escape(line)):
        runner.parse_output(output, MEASURES)


def test_an_output_cut_before_the_results_fails_every_case():
    output = (CASES / "search_truncated_output.txt").read_text()
    assert "offset" in output
    values, failures, _ = runner.parse_output(output, MEASURES)
    assert values == {}
    assert failures == {name: "no value printed" for name in MEASURES}


def test_a_failed_search_keeps_its_reason_and_count():
    output = (CASES / "search_failed_output.txt").read_text()
    values, failures, _ = runner.parse_output(output, MEASURES)
    assert values == {"js_probe": 3.75e-11, "js_probe_transients": 12, "js_other_transients": 6}
    assert failures == {"js_other": "search js_other failed: no sign change after 4 doublings of the half-width "
                                    "with its ends at 4096 and 8192 lattice steps"}

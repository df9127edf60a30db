import shutil

import pytest

from jetskew.runs import runner
from jetskew.decks.netlist import Deck
from jetskew.decks.search import MOST_TRANSIENTS, TOLERANCE, Search, search_lines

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def figure(expression, failing_below=None, flat=2e-9):
    """Control lines that set js_fig from $js_x, optionally flat on the failing side below a cliff."""
    lines = ["op", f"let js_t = {expression}"]
    if failing_below is not None:
        lines += [f"if ($js_x) < {failing_below}", f"let js_t = {flat}", "end"]
    return lines + ['set js_fig = "$&js_t"']


def run(evaluate, tmp_path, low=-200e-12, high=200e-12):
    search = Search("js_probe", low, high, evaluate)
    text = "* synthetic search\nr1 a 0 1k\nv1 a 0 1\n.control\n" + "\n".join(search_lines(search)) + "\n.endc\n.end\n"
    return runner.run_deck(Deck("synthetic", "none", text, search.measures()), cache=tmp_path)


def found(result):
    assert not result["failures"], result["failures"]
    value = result["values"]["js_probe"]
    transients = result["values"]["js_probe_transients"]
    assert transients <= MOST_TRANSIENTS
    return value, transients


def test_a_linear_figure_is_found_on_its_passing_side(tmp_path):
    value, transients = found(run(figure("37e-12 - ($js_x)"), tmp_path))
    assert 37e-12 <= value <= 37e-12 + TOLERANCE
    assert transients <= 14


def test_a_figure_with_a_flat_failing_side(tmp_path):
    # the output slows, then stops below 97 ps: the figure jumps to the window's end
    value, transients = found(run(figure("100e-12 - ($js_x)", failing_below=97e-12), tmp_path))
    assert 100e-12 <= value <= 100e-12 + TOLERANCE
    assert transients <= 14


def test_a_step_figure_like_a_staying_output(tmp_path):
    value, _ = found(run(figure("-0.18", failing_below=-78.3e-12, flat=1.62), tmp_path))
    assert -78.3e-12 <= value <= -78.3e-12 + TOLERANCE


@pytest.mark.parametrize("root", [650e-12, -900e-12])
def test_a_root_outside_the_first_bracket(tmp_path, root):
    value, transients = found(run(figure(f"{root} - ($js_x)"), tmp_path))
    assert root <= value <= root + TOLERANCE
    assert transients > 2


def test_a_figure_that_never_brackets_fails_with_its_reason(tmp_path):
    result = run(figure("1"), tmp_path)
    assert "js_probe" not in result["values"]
    assert "no bracket after 5 outward steps" in result["failures"]["js_probe"]
    assert result["values"]["js_probe_transients"] == 7


def test_a_search_that_runs_out_of_transients_fails(tmp_path):
    # halving a 40 ns bracket to 0.5 ps takes 17 steps
    evaluate = ["op", "let js_t = 1", "if ($js_x) > 1.23456e-9", "let js_t = -1", "end", 'set js_fig = "$&js_t"']
    result = run(evaluate, tmp_path, low=-20e-9, high=20e-9)
    assert "js_probe" not in result["values"]
    assert "not within 0.5 ps after 16 transients" in result["failures"]["js_probe"]


def test_an_empty_bracket_is_refused():
    with pytest.raises(ValueError):
        search_lines(Search("js_probe", 1e-12, 1e-12, []))


def test_a_garbled_search_value_fails_to_parse():
    output = "js_probe = 1.2e-10\njs_probe_transients = 1.2.3e+01\n"
    with pytest.raises(runner.ParseError):
        runner.parse_output(output, ["js_probe", "js_probe_transients"])


def test_missing_search_output_is_a_failure():
    values, failures, _ = runner.parse_output("search js_probe failed: no bracket\n", ["js_probe", "js_probe_transients"])
    assert values == {}
    assert failures["js_probe"].startswith("search js_probe failed")
    assert failures["js_probe_transients"] == "no value printed"

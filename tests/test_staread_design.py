import pytest

from jetskew.checks.staread import design, library
from jetskew.checks.staread.library import StaReadError

FLOP = """library (x) {
  cell (flop) {
    ff (IQ, IQ_N) { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; preset : "SET"; }
    pin (CLK) { direction : input; }
    pin (D) { direction : input; }
    pin (RESET_B) { direction : input; }
    pin (SET) { direction : input; }
    pin (EN) { direction : input; clock_gate_enable_pin : true; }
    pin (Q) { direction : output; function : "IQ";
      timing () { related_pin : "CLK"; timing_type : rising_edge; }
      timing () { related_pin : "RESET_B"; timing_type : clear; } }
  }
}"""


# Pin functions

def test_exclusive_or_binds_tighter_than_and():
    assert design.evaluate("A ^ B & C", {"A": 1, "B": 1, "C": 0}) is False
    assert design.evaluate("A ^ B & C", {"A": 1, "B": 0, "C": 1}) is True
    assert design.evaluate("C & A ^ B", {"A": 1, "B": 1, "C": 0}) is False


def test_and_binds_tighter_than_or():
    assert design.evaluate("A | B & C", {"A": 1, "B": 0, "C": 0}) is True
    assert design.evaluate("A + B C", {"A": 0, "B": 1, "C": 0}) is False


def test_expressions_of_the_library_evaluate():
    assert design.evaluate("!RESET_B", {"RESET_B": 1}) is False
    assert design.evaluate("(D&!SCE) | (SCD SCE')", {"D": 0, "SCE": 0, "SCD": 1}) is True
    assert design.evaluate("(D&!SCE) | (SCD SCE')", {"D": 0, "SCE": 1, "SCD": 1}) is False
    assert design.evaluate("1", {}) is True


@pytest.mark.parametrize("expression", ["IQ & D", "A &", "A ^^ B", "(A", ""])
def test_unknown_name_or_garbled_expression_fails(expression):
    with pytest.raises(StaReadError):
        design.evaluate(expression, {"A": 1, "B": 0, "D": 1})


# Side pins and design

def test_side_levels_keep_the_arc_live():
    tree = library.read(FLOP)
    clock_arc, clear_arc = library.arcs(tree)
    assert design.side_levels(tree, clock_arc) == {"EN": 1, "RESET_B": 1, "SET": 0}
    assert design.side_levels(tree, clear_arc) == {"EN": 1, "SET": 0}
    netlist = design.netlist(tree, clock_arc, design.side_levels(tree, clock_arc))
    assert ".RESET_B(1'b1)" in netlist and ".SET(1'b0)" in netlist and "input D;" in netlist
    assert design.launch_of(tree, clock_arc) == "clock" and design.launch_of(tree, clear_arc) == "input"


def test_condition_on_a_missing_pin_fails():
    tree = library.read(FLOP.replace('clear : "!RESET_B"', 'clear : "!RESET_N"'))
    clock_arc, _ = library.arcs(tree)
    with pytest.raises(StaReadError):
        design.side_levels(tree, clock_arc)


def test_unsatisfiable_when_fails():
    tree = library.read(FLOP.replace('timing_type : rising_edge;', 'timing_type : rising_edge; when : "D & !D";'))
    clock_arc, _ = library.arcs(tree)
    with pytest.raises(StaReadError):
        design.side_levels(tree, clock_arc)

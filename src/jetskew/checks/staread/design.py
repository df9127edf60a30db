"""The one-arc design: side pin levels, netlist and launch."""

import itertools

import sympy
from lark.exceptions import LarkError
from liberty.boolean_functions import parse_boolean_function

from .library import StaReadError, attribute, cell_groups, name_of

TOP = "sta_read"
INSTANCE = "timed"


# Pin functions

def function_of(expression):
    try:
        return parse_boolean_function(expression)
    except LarkError as error:
        raise StaReadError(f"cannot read the expression {expression!r}") from error


def names(expression):
    return {symbol.name for symbol in function_of(expression).free_symbols}


def evaluate(expression, levels):
    function = function_of(expression)
    unknown = sorted(symbol.name for symbol in function.free_symbols if symbol.name not in levels)
    if unknown:
        raise StaReadError(f"{expression!r} names {', '.join(unknown)}, which are not input pins")
    value = function.subs({symbol: bool(levels[symbol.name]) for symbol in function.free_symbols})
    if value not in (sympy.true, sympy.false):
        raise StaReadError(f"{expression!r} does not reduce to 0 or 1: {value}")
    return bool(value)


# Side pins

def input_pins(cell):
    return [name_of(pin) for pin in cell.get_groups("pin") if attribute(pin, "direction") == "input"]


def live_pins(arc):
    """Pins that the design drives: the related pin, and the constrained pin of a check."""
    return {arc.related, arc.output} if arc.check else {arc.related}


def side_levels(library, arc):
    """Levels that keep the arc live: its when condition true, clear and preset inactive, a clock gate enabled."""
    cell = cell_groups(library)[arc.cell]
    inputs = input_pins(cell)
    wanted = []
    if arc.when:
        wanted.append((arc.when, True))
    for storage in cell.groups:
        if storage.group_name in ("ff", "latch", "ff_bank", "latch_bank"):
            for key in ("clear", "preset"):
                expression = attribute(storage, key)
                if expression is not None:
                    wanted.append((expression, False))
    live = live_pins(arc)
    fixed = {name_of(pin): 1 for pin in cell.get_groups("pin")
             if attribute(pin, "clock_gate_enable_pin", "").lower() == "true" and name_of(pin) not in live}
    # a condition on a driven pin itself belongs to another arc, such as the clear arc of its own pin
    wanted = [(expression, value) for expression, value in wanted if not live & names(expression)]
    free = sorted(set().union(*(names(expression) for expression, _ in wanted)) - set(fixed)) if wanted else []
    unknown = [name for name in free if name not in inputs]
    if unknown:
        raise StaReadError(f"{arc.cell} {arc.name}: conditions name {', '.join(unknown)}, which are not input pins")
    for choice in itertools.product((1, 0), repeat=len(free)):
        levels = dict(fixed, **dict(zip(free, choice)))
        if all(evaluate(expression, levels) == value for expression, value in wanted):
            return levels
    raise StaReadError(f"{arc.cell} {arc.name}: no side pin levels satisfy {wanted}")


# Netlist and launch

def netlist(library, arc, levels):
    """The cell on ports. A check leaves the outputs open, as only its constrained input is timed."""
    cell = cell_groups(library)[arc.cell]
    inputs = input_pins(cell)
    if arc.check and arc.output not in inputs:
        raise StaReadError(f"{arc.cell} {arc.name}: constrained pin {arc.output} is not an input")
    ports = [pin for pin in inputs if pin not in levels]
    outputs = [] if arc.check else [arc.output]
    connections = []
    for pin in cell.get_groups("pin"):
        name = name_of(pin)
        if name in levels:
            connections.append(f".{name}(1'b{levels[name]})")
        elif name in inputs or name in outputs:
            connections.append(f".{name}({name})")
    lines = [f"module {TOP} ({', '.join(ports + outputs)});"]
    lines += [f"  input {port};" for port in ports]
    lines += [f"  output {output};" for output in outputs]
    lines += [f"  {arc.cell} {INSTANCE} ({', '.join(connections)});", "endmodule", ""]
    return "\n".join(lines)


def launch_of(library, arc):
    cell = cell_groups(library)[arc.cell]
    if any(attribute(latch, "data_in") == arc.related for latch in cell.get_groups("latch")):
        raise StaReadError(f"{arc.cell} {arc.name}: OpenSTA times a latch data to output arc only by borrowing "
                           "against a clocked enable, which this design does not set up")
    pin = [p for p in cell.get_groups("pin") if name_of(p) == arc.related]
    if not pin:
        raise StaReadError(f"{arc.cell}: related pin {arc.related} is not a pin")
    clocked = arc.timing_type in ("rising_edge", "falling_edge") or attribute(pin[0], "clock", "").lower() == "true"
    return "clock" if clocked else "input"

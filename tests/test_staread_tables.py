import pytest

from jetskew.checks.staread import library
from jetskew.checks.staread.library import Arc, StaReadError
from jetskew.checks.staread.tables import default_point, tables_of, units

ARC = Arc("cell", "A", "Y", "combinational", "", 0)
TRANSITIONS = "0.01, 0.1, 1.0"
LOADS = "0.001, 0.01, 0.1"
# every corner differs
VALUES = ('"0.10, 0.13, 0.29", "0.17, 0.23, 0.41", "0.50, 0.61, 0.97"')
TRANSPOSED = ('"0.10, 0.17, 0.50", "0.13, 0.23, 0.61", "0.29, 0.41, 0.97"')


def liberty(tables, variables=("input_net_transition", "total_output_net_capacitance"), header=""):
    lines = [f"variable_{n} : {variable};" for n, variable in enumerate(variables, 1)]
    lines += [f'index_{n} ("{", ".join(["1", "2", "3"])}");' for n in range(1, len(variables) + 1)]
    return f"""library (tables) {{
      time_unit : "1ns";
      capacitive_load_unit (1, pf);
      {header}
      lu_table_template (grid) {{ {" ".join(lines)} }}
      cell (cell) {{
        pin (A) {{ direction : input; }}
        pin (Y) {{ direction : output; function : "A";
          timing () {{ related_pin : "A"; {tables} }} }}
      }}
    }}"""


def table(name="cell_rise", index_1=TRANSITIONS, index_2=LOADS, values=VALUES, extra=""):
    second = f'index_2 ("{index_2}");' if index_2 else ""
    return f'{name} (grid) {{ {extra} index_1 ("{index_1}"); {second} values ({values}); }}'


def lookup(text, key=("cell_rise", "")):
    return tables_of(library.read(text), ARC)[key]


def bilinear(u, v, corners):
    (low_low, low_high), (high_low, high_high) = corners
    return (1 - u) * (1 - v) * low_low + (1 - u) * v * low_high + u * (1 - v) * high_low + u * v * high_high


# Interpolation off the grid

def test_last_interval_of_both_axes():
    found = lookup(liberty(table())).at(0.325, 0.0775)
    assert found == pytest.approx(bilinear(0.25, 0.75, ((0.23, 0.41), (0.61, 0.97))), abs=1e-12)
    assert found == pytest.approx(0.49375, abs=1e-12)


def test_first_and_last_intervals_crossed():
    grid = lookup(liberty(table()))
    assert grid.at(0.0325, 0.0775) == pytest.approx(bilinear(0.25, 0.75, ((0.13, 0.29), (0.23, 0.41))), abs=1e-12)
    assert grid.at(0.325, 0.00325) == pytest.approx(bilinear(0.25, 0.25, ((0.17, 0.23), (0.50, 0.61))), abs=1e-12)


def test_axes_are_taken_from_the_template():
    text = liberty(table(index_1=LOADS, index_2=TRANSITIONS, values=TRANSPOSED),
                   variables=("total_output_net_capacitance", "input_net_transition"))
    assert lookup(text).at(0.325, 0.0775) == pytest.approx(0.49375, abs=1e-12)


def test_one_axis_table():
    text = liberty(table(index_2=None, values='"0.2, 0.3, 0.7"'), variables=("input_net_transition",))
    assert lookup(text).at(0.775, 0.5) == pytest.approx(0.3 + 0.75 * 0.4, abs=1e-12)


def test_grid_corners_and_ends():
    grid = lookup(liberty(table()))
    assert grid.at(1.0, 0.1) == pytest.approx(0.97, abs=1e-12)
    assert grid.at(0.01, 0.001) == pytest.approx(0.10, abs=1e-12)


@pytest.mark.parametrize("point", [(1.01, 0.05), (0.0099, 0.05), (0.5, 0.101), (0.5, 0.0009)])
def test_point_off_the_table_fails(point):
    with pytest.raises(StaReadError):
        lookup(liberty(table())).at(*point)


# Units

def test_picoseconds_and_femtofarads_are_scaled():
    values = '"100, 130, 290", "170, 230, 410", "500, 610, 970"'
    text = liberty(table(index_1="10, 100, 1000", index_2="1, 10, 100", values=values)
                   + table("ocv_skewness_cell_rise", index_1="10, 100, 1000", index_2="1, 10, 100"),
                   header="").replace('"1ns"', '"1ps"').replace("(1, pf)", "(1, ff)")
    assert lookup(text).at(0.325, 0.0775) == pytest.approx(0.49375, abs=1e-12)
    # skewness has no unit
    assert lookup(text, ("ocv_skewness_cell_rise", "")).at(0.325, 0.0775) == pytest.approx(0.49375, abs=1e-12)


@pytest.mark.parametrize("change", [('"1ns"', '"1fs"'), ("(1, pf)", "(1, nokit)"), ("(1, pf)", "(pf)")])
def test_unknown_units_fail(change):
    with pytest.raises(StaReadError):
        units(library.read(liberty(table()).replace(*change)))


# Missing or garbled tables

@pytest.mark.parametrize("text", [
    liberty(table(values='"0.10, 0.13", "0.17, 0.23, 0.41", "0.50, 0.61, 0.97"')),
    liberty(table(values='"0.10, 0.13, 0.29", "0.17, 0.23, 0.41"')),
    liberty(table(values='"0.10, 0.13, x", "0.17, 0.23, 0.41", "0.50, 0.61, 0.97"')),
    liberty(table(values='"0.10, 0.13, nan", "0.17, 0.23, 0.41", "0.50, 0.61, 0.97"')),
    liberty(table(index_1="0.01", values='"0.10, 0.13, 0.29"')),
    liberty(table(index_1="1.0, 0.1, 0.01")),
    liberty(table(extra='values ("1");')),
    liberty(table()).replace("lu_table_template (grid)", "lu_table_template (other)"),
    liberty(table(), variables=("input_net_transition", "related_pin_transition")),
], ids=["short row", "missing row", "not a number", "nan", "one point", "descending", "values twice", "no template",
        "not a delay axis"])
def test_garbled_table_fails(text):
    with pytest.raises(StaReadError):
        lookup(text).at(0.325, 0.0775)


def test_table_written_twice_fails():
    with pytest.raises(StaReadError):
        library.table_groups(library.timing_of(library.read(liberty(table() + table())), ARC))


# Timed point

def test_default_point_is_the_middle_of_the_lvf_slice():
    slice_table = table("ocv_std_dev_cell_rise", index_1="0.02, 0.2, 0.9", index_2="0.002, 0.02, 0.09")
    tables = tables_of(library.read(liberty(table() + slice_table)), ARC)
    assert default_point(tables) == (0.2, 0.02)
    assert default_point({("cell_rise", ""): tables[("cell_rise", "")]}) == (0.1, 0.01)
    with pytest.raises(StaReadError):
        default_point({})

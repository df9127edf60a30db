from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from jetskew import liberty
from jetskew.kit import kit_paths, parse_shipped_liberty

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "lib" / "tt" / "sky130_fd_sc_hd__dfxtp_4.lib"


@pytest.fixture(scope="module")
def written():
    return parse_liberty(SAMPLE.read_text())


def test_header_attributes_match_shipped(written):
    shipped = parse_shipped_liberty(kit_paths("sky130hd", "tt")["liberty"], ["sky130_fd_sc_hd__dfxtp_4"])
    ours = {a.name: str(a.value) for a in written.attributes}
    theirs = {a.name: str(a.value) for a in shipped.attributes}
    assert ours == theirs
    for group in shipped.groups:
        if group.group_name == "cell":
            continue
        mine = written.get_groups(group.group_name, group.args[0])
        assert len(mine) == 1 and str(mine[0]) == str(group), group.group_name


def test_lvf_groups_written(written):
    cell = written.get_groups("cell")[0]
    timing = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "Q"][0].get_groups("timing")[0]
    names = [g.group_name for g in timing.groups]
    for edge in ("rise", "fall"):
        assert names.count(f"ocv_sigma_cell_{edge}") == 2
        assert names.count(f"ocv_sigma_{edge}_transition") == 2
        for kind in ("std_dev", "mean_shift", "skewness"):
            assert f"ocv_{kind}_cell_{edge}" in names
            assert f"ocv_{kind}_{edge}_transition" in names


def _library(cells, header='library ("x") {\n    time_unit : "1ns";\n'):
    return header + "".join(f'    cell ("{c}") {{\n        area : 1.0;\n    }}\n' for c in cells) + "}\n"


def test_merge_joins_cells(tmp_path):
    first, second = tmp_path / "a.lib", tmp_path / "b.lib"
    first.write_text(_library(["a"]))
    second.write_text(_library(["b"]))
    merged = liberty.merge([first, second], "both")
    assert merged.startswith('library ("both")')
    assert merged.count("cell (") == 2


def test_merge_refuses_same_cell_twice(tmp_path):
    first, second = tmp_path / "a.lib", tmp_path / "b.lib"
    first.write_text(_library(["a"]))
    second.write_text(_library(["a"]))
    with pytest.raises(liberty.MergeError, match="both"):
        liberty.merge([first, second], "both")


def test_merge_refuses_different_headers(tmp_path):
    first, second = tmp_path / "a.lib", tmp_path / "b.lib"
    first.write_text(_library(["a"]))
    second.write_text(_library(["b"], header='library ("x") {\n    time_unit : "1ps";\n'))
    with pytest.raises(liberty.MergeError, match="header"):
        liberty.merge([first, second], "both")


def test_merge_refuses_nothing_and_garbled(tmp_path):
    with pytest.raises(liberty.MergeError):
        liberty.merge([], "none")
    broken = tmp_path / "broken.lib"
    broken.write_text('library ("x") {\n    time_unit : "1ns";\n')
    with pytest.raises(liberty.MergeError):
        liberty.merge([broken], "none")


CELLS = ["sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__sdfxtp_1",
         "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_2"]
STRUCTURE = ("direction", "function", "state_function", "internal_node", "clock",
             "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin")


@pytest.fixture(scope="module")
def shipped_cells():
    library = parse_shipped_liberty(kit_paths("sky130hd", "tt")["liberty"], CELLS)
    return {str(c.args[0]).strip('"'): c for c in library.get_groups("cell")}


def _pins(cell):
    return {str(p.args[0]).strip('"'): {k: str(p[k]).strip('"') for k in STRUCTURE if p.get(k) is not None}
            for p in cell.get_groups("pin")}


@pytest.mark.parametrize("name", CELLS)
def test_cell_structure_matches_shipped(name, shipped_cells):
    ours = parse_liberty((ROOT / "lib" / "tt" / f"{name}.lib").read_text()).get_groups("cell")[0]
    theirs = shipped_cells[name]
    assert _pins(ours) == _pins(theirs)
    for kind in ("ff", "latch", "statetable"):
        assert [str(g) for g in ours.get_groups(kind)] == [str(g) for g in theirs.get_groups(kind)], kind
    assert str(ours.get("clock_gating_integrated_cell")) == str(theirs.get("clock_gating_integrated_cell"))

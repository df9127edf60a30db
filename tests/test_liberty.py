import tomllib
from dataclasses import dataclass
from pathlib import Path

import pandas as pd
import pytest
from liberty.parser import parse_liberty

from jetskew import config
from jetskew.decks.testbench import cell_testbench
from jetskew.kit import kit_paths, load_kit, parse_shipped_liberty
from jetskew.runs import dataset
from jetskew.stats import tables
from jetskew.views import liberty, reports, write

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(tomllib.loads((ROOT / "config" / "cells.toml").read_text())["cells"])
CELL = "sky130_fd_sc_hd__dfxtp_4"
STRUCTURE = ("direction", "function", "state_function", "internal_node", "clock",
             "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin")


@dataclass
class Written:
    testbench: object
    nominal: pd.DataFrame
    reference: pd.DataFrame
    moment_list: list
    capacitances: dict
    text: str
    path: Path
    constraints: tuple = ()

    @property
    def library(self):
        return parse_liberty(self.path.read_text())


def moment_inputs(cell, kit):
    """The writer's inputs from the committed data, as write_views makes them, with no ngspice run."""
    testbench = cell_testbench(cell, kit)
    samples = config.load_config("samples.toml")
    nominal = dataset.read_frame(dataset.data_path("tt", "nominal", cell))
    reference = dataset.read_frame(dataset.data_path("tt", "reference", cell))
    nominal, reference, _ = tables.compose_slowest(nominal, reference, testbench.arc, testbench.arcs)
    return testbench, nominal, reference


def write_library(testbench, nominal, reference, moment_list, folder, constraints=()):
    text, capacitances = write.cell_liberty(testbench, "tt", config.load_config("samples.toml"), nominal, reference,
                                          moment_list, constraints)
    path = Path(folder) / f"{testbench.cell}.lib"
    path.write_text(text)
    return Written(testbench, nominal, reference, moment_list, capacitances, text, path, tuple(constraints))


def write_from_data(cell, kit, folder):
    testbench, nominal, reference = moment_inputs(cell, kit)
    samples = config.load_config("samples.toml")
    moment_list = tables.moment_tables(testbench, samples, nominal, reference)
    pins = write.read_inputs([cell], "tt", kit)[cell].pins
    constraints = write.cell_constraints(pins, samples)
    return write_library(testbench, nominal, reference, moment_list, folder, constraints)


@pytest.fixture(scope="module")
def kit():
    return load_kit(config.BUILD, CELLS, corner="tt")


@pytest.fixture(scope="module")
def written(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lib")
    libraries = {}

    def library_of(cell):
        if cell not in libraries:
            libraries[cell] = write_from_data(cell, kit, folder)
        return libraries[cell]
    return library_of


@pytest.fixture(scope="module")
def shipped():
    return parse_shipped_liberty(kit_paths("sky130hd", "tt")["liberty"], CELLS)


def attributes(group):
    return {a.name: str(a.value) for a in group.attributes if a.name != "comment"}


def test_header_attributes_match_shipped(written, shipped):
    ours = written(CELL).library
    assert attributes(ours) == attributes(shipped)
    for group in shipped.groups:
        if group.group_name == "cell":
            continue
        mine = ours.get_groups(group.group_name, group.args[0])
        assert len(mine) == 1 and str(mine[0]) == str(group), group.group_name


def test_comment_names_the_data(written, shipped):
    # the shipped header has no comment, so ours is the only one
    assert shipped.get("comment") is None
    assert ours_comment(written(CELL).library) == (
        "Written by jetskew library or jetskew views from the nominal decks of "
        "data/tt/nominal/sky130_fd_sc_hd__dfxtp_4.csv and the samples of "
        "data/tt/reference/sky130_fd_sc_hd__dfxtp_4.csv.gz, 200 samples, seeds 1 to 200, 0 failed")


def ours_comment(library):
    comments = library.get_attributes("comment")
    assert len(comments) == 1
    return liberty.unquoted(comments[0])


def test_comment_counts_failed_samples_and_refuses_none():
    reference = pd.DataFrame({"seed": [3, 4, 5], "failures": ["", "js_clk_q_delay_rise_g00: out of interval", ""]})
    assert liberty.provenance(CELL, "tt", reference).endswith("3 samples, seeds 3 to 5, 1 failed")
    with pytest.raises(ValueError, match="no reference samples"):
        liberty.provenance(CELL, "tt", reference.iloc[:0])


def _pins(cell):
    return {str(p.args[0]).strip('"'): {k: str(p[k]).strip('"') for k in STRUCTURE if p.get(k) is not None}
            for p in cell.get_groups("pin")}


@pytest.mark.parametrize("name", CELLS)
def test_cell_structure_matches_shipped(name, written, shipped):
    ours = written(name).library.get_groups("cell")
    theirs = shipped.get_groups("cell", name)
    assert len(ours) == 1 and len(theirs) == 1
    ours, theirs = ours[0], theirs[0]
    assert liberty.name_of(ours) == name
    assert _pins(ours) == _pins(theirs)
    for kind in ("ff", "latch", "statetable"):
        assert [str(g) for g in ours.get_groups(kind)] == [str(g) for g in theirs.get_groups(kind)], kind
    assert str(ours.get("clock_gating_integrated_cell")) == str(theirs.get("clock_gating_integrated_cell"))
    assert str(ours.get("cell_footprint")) == str(theirs.get("cell_footprint"))


def lvf_names(timing):
    return [(g.group_name, liberty.unquoted(g.get("sigma_type") or "")) for g in timing.groups
            if g.group_name.startswith("ocv_")]


@pytest.mark.parametrize("name", CELLS)
def test_lvf_groups_written(name, written):
    library = written(name).library
    config = written(name).testbench.config
    pin = library.get_groups("cell")[0].get_groups("pin", config["output"])
    assert len(pin) == 1
    timing = pin[0].get_groups("timing")
    assert len(timing) == 1
    names = lvf_names(timing[0])
    expected = []
    for base in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        expected += [(f"ocv_sigma_{base}", "early"), (f"ocv_sigma_{base}", "late")]
        expected += [(f"ocv_{kind}_{base}", "") for kind in ("std_dev", "mean_shift", "skewness")]
    assert sorted(names) == sorted(expected)

    # each LVF table names a template of its own shape, which the header holds
    templates = {liberty.name_of(g) for g in library.get_groups("lu_table_template")}
    for group in timing[0].groups:
        if group.group_name.startswith("ocv_"):
            rows = len(liberty.numbers_of(group, "values"))
            columns = len(liberty.numbers_of(group, "values")[0])
            assert liberty.name_of(group) == liberty.lvf_template_name(rows, columns) in templates


def test_left_out_table_is_not_written(kit, tmp_path):
    testbench, nominal, reference = moment_inputs(CELL, kit)
    moment_list = tables.moment_tables(testbench, config.load_config("samples.toml"), nominal, reference)
    left_out = [t for t in moment_list if (t.quantity, t.edge) == ("delay", "rise")]
    assert len(left_out) == 1
    left_out[0].excluded["g66"] = "LVF late_sigma between points +6.01 ps (+12.1%), bound 2.49 ps"
    ours = write_library(testbench, nominal, reference, moment_list, tmp_path)
    timing = ours.library.get_groups("cell")[0].get_groups("pin", "Q")[0].get_groups("timing")[0]
    names = {name for name, _ in lvf_names(timing)}
    assert not any(name.endswith("_cell_rise") for name in names)
    assert {"ocv_std_dev_cell_fall", "ocv_std_dev_rise_transition", "ocv_std_dev_fall_transition"} <= names
    assert liberty.readback_problems(ours.text, testbench, nominal, moment_list, ours.capacitances) == []


def test_views_write_the_committed_sample_only_when_asked(kit, tmp_path, monkeypatch):
    root, build = tmp_path / "root", tmp_path / "build"
    monkeypatch.setattr(write, "BUILD", build)
    monkeypatch.setattr(write, "ROOT", root)
    monkeypatch.setattr(reports, "histogram", lambda *arguments: None)
    samples = config.load_config("samples.toml")
    inputs = write.read_inputs([CELL], "tt", kit)[CELL]
    nominal = dataset.read_frame(dataset.data_path("tt", "nominal", CELL))

    write.write(write.cell_views(inputs, "tt", samples, nominal))
    built = build / "lib" / "tt" / "cells" / f"{CELL}.lib"
    assert built.exists()
    assert not (root / "lib").exists()

    write.write(write.cell_views(inputs, "tt", samples, nominal, committed_sample=True))
    assert (root / "lib" / "tt" / f"{CELL}.lib").read_text() == built.read_text()


# Merge

def _library(cells, header='library ("x") {\n    time_unit : "1ns";\n'):
    return header + "".join(f'    cell ("{c}") {{\n        area : 1.0;\n    }}\n' for c in cells) + "}\n"


def test_merge_joins_cells(tmp_path):
    first, second = tmp_path / "a.lib", tmp_path / "b.lib"
    first.write_text(_library(["a"]))
    second.write_text(_library(["b"]))
    merged = liberty.merge([first, second], "both")
    assert merged.startswith('library ("both")')
    assert [liberty.name_of(c) for c in parse_liberty(merged).get_groups("cell")] == ["a", "b"]


def test_merge_keeps_written_cells_and_joins_comments(written, tmp_path):
    first, second = written(CELL), written("sky130_fd_sc_hd__dlclkp_2")
    merged = parse_liberty(liberty.merge([first.path, second.path], "jetskew__tt"))
    assert liberty.name_of(merged) == "jetskew__tt"
    assert attributes(merged) == attributes(first.library)
    assert [str(c) for c in merged.get_groups("cell")] == [str(first.library.get_groups("cell")[0]),
                                                           str(second.library.get_groups("cell")[0])]
    comment = ours_comment(merged)
    assert comment.startswith("Joined by jetskew merge from 2 cell libraries. ")
    assert ours_comment(first.library) in comment and ours_comment(second.library) in comment


def test_merge_refuses_same_cell_twice(tmp_path):
    first, second = tmp_path / "a.lib", tmp_path / "b.lib"
    first.write_text(_library(["a"]))
    second.write_text(_library(["a"]))
    with pytest.raises(liberty.MergeError, match="both"):
        liberty.merge([first, second], "both")
    twice = tmp_path / "twice.lib"
    twice.write_text(_library(["b", "b"]))
    with pytest.raises(liberty.MergeError, match="both"):
        liberty.merge([twice], "both")


def test_merge_refuses_different_headers(tmp_path):
    first, second = tmp_path / "a.lib", tmp_path / "b.lib"
    first.write_text(_library(["a"]))
    second.write_text(_library(["b"], header='library ("x") {\n    time_unit : "1ps";\n'))
    with pytest.raises(liberty.MergeError, match="header"):
        liberty.merge([first, second], "both")
    with pytest.raises(liberty.MergeError, match="header"):
        liberty.merge([second, first], "both")


def test_merge_refuses_nothing_and_garbled(tmp_path):
    with pytest.raises(liberty.MergeError):
        liberty.merge([], "none")
    broken = tmp_path / "broken.lib"
    broken.write_text('library ("x") {\n    time_unit : "1ns";\n')
    with pytest.raises(liberty.MergeError, match="does not parse"):
        liberty.merge([broken], "none")
    empty = tmp_path / "empty.lib"
    empty.write_text(_library([]))
    with pytest.raises(liberty.MergeError, match="no cell"):
        liberty.merge([empty], "none")

import shutil
import subprocess

import numpy as np
import pandas as pd
import pytest

from jetskew import config
from jetskew.checks import pending
from jetskew.decks import constraint, netlist
from jetskew.decks.constraint import ConstraintBench
from jetskew.decks import search
from jetskew.runs import dataset, sets
from jetskew.stats import tables

KEYS = ["sky130_fd_sc_hd__dfxtp_4/D", "sky130_fd_sc_hd__sdfxtp_1/D", "sky130_fd_sc_hd__sdfxtp_1/SCD",
        "sky130_fd_sc_hd__sdfxtp_1/SCE", "sky130_fd_sc_hd__edfxtp_1/DE", "sky130_fd_sc_hd__dlclkp_2/GATE"]


@pytest.fixture(scope="module")
def benches():
    kit, samples = sets.setup(sorted({k.split("/")[0] for k in KEYS}), "tt")
    return {key: ConstraintBench(key, kit) for key in KEYS}, samples, kit


def committed_nominal(key):
    return dataset.read_frame(dataset.pin_data_path("tt", "nominal", key))


def synthetic_nominal(bench, value):
    """A nominal frame with a value at every point, check, edge and polarity, value(case) in ns."""
    rows = []
    for case in bench.cases(constraint.points(bench, config.load_config("samples.toml"))):
        name = bench.measure_name(case).removeprefix("js_")
        rows.append({"measure": name, "value": value(case), "transients": 12, "failures": ""})
    return pd.DataFrame(rows)


def test_the_table_takes_the_larger_polarity_in_both_orders(benches):
    bench = benches[0]["sky130_fd_sc_hd__sdfxtp_1/SCE"]
    names = [p.name for p in bench.polarities]
    assert names == ["d0scd1_qold", "d0scd1_qinv", "d1scd0_qold", "d1scd0_qinv"]
    for slow in (names[0], names[2]):
        values = {name: (0.173 if name == slow else 0.075) for name in names}
        chosen = constraint.chosen_nominal(bench, synthetic_nominal(bench, lambda case: values[case.polarity.name]))
        assert set(chosen["polarity"]) == {slow}
        assert np.allclose(chosen["value"], 0.173)


def test_a_failed_nominal_search_leaves_its_table_out(benches):
    bench = benches[0]["sky130_fd_sc_hd__dfxtp_4/D"]
    frame = synthetic_nominal(bench, lambda case: {"qold": 0.1, "qinv": 0.05}[case.polarity.name])
    failed = frame.index[frame.measure == "d_setup_rise_g11_qold"]
    frame.loc[failed, "value"] = np.nan
    frame.loc[failed, "failures"] = "search js_d_setup_rise_g11_qold failed: no sign change after 4 doublings of the half-width with its ends at -8192 and -4096 lattice steps"
    assert ("setup", "rise", "g11") not in constraint.polarity_choice(bench, frame)
    with pytest.raises(KeyError, match="d_setup_rise_g11"):
        tables.constraint_arcs(bench, frame)


def test_stored_values_give_both_hold_outcomes(benches):
    bench = benches[0]["sky130_fd_sc_hd__dfxtp_4/D"]
    point = constraint.points(bench, config.load_config("samples.toml"))[0]
    outcomes = {(c.polarity.name, c.check, c.edge): bench.moves(c) for c in bench.cases([point])}
    assert outcomes[("qold", "setup", "rise")] and not outcomes[("qold", "hold", "rise")]
    assert outcomes[("qinv", "hold", "rise")] and not outcomes[("qinv", "setup", "rise")]
    # DE decides only with D opposite the stored Q, so its polarities are not doubled
    assert [p.name for p in benches[0]["sky130_fd_sc_hd__edfxtp_1/DE"].polarities] == ["d0", "d1"]


@pytest.mark.parametrize("key", KEYS)
def test_committed_nominal_searches(benches, key):
    bench = benches[0][key]
    nominal = committed_nominal(key)
    assert (nominal["failures"] == "").all()
    assert nominal["value"].notna().all()
    _, limits = search.limits(config.load_config("constraints.toml"))
    assert (nominal["transients"] <= limits["most_transients"]).all()
    points = constraint.points(bench, config.load_config("samples.toml"))
    assert len(nominal) == 4 * len(points) * len(bench.polarities)
    table = dict(zip(nominal["measure"], nominal["value"]))
    for row in constraint.chosen_nominal(bench, nominal).itertuples():
        others = [table[f"{row.measure}_{p.name}" if p.name else row.measure] for p in bench.polarities]
        assert row.value == max(others)


def test_sce_polarities_differ_as_the_plan_found(benches):
    # SCE setup with D and SCD at opposite levels differs by about 100 ps between the two polarities
    nominal = committed_nominal("sky130_fd_sc_hd__sdfxtp_1/SCE")
    table = dict(zip(nominal["measure"], nominal["value"]))
    gap = abs(table["sce_setup_rise_g00_d1scd0_qold"] - table["sce_setup_rise_g00_d0scd1_qold"])
    assert gap > 0.05


SWEEP_DECK = """* second simulation of one setup time: D rising before a CLK rise, the data edge swept
.lib "{models}" tt
.include "{netlist}"
.temp 25
vpwr vpwr 0 1.8
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 0.2n 0 0.21n 1.8 0.7n 1.8 0.71n 0 {clock_start}n 0 {clock_end}n 1.8 20n 1.8)
vd d 0 pwl(0 0 1n 0)
cload q 0 {load}p
xdut {connections} sky130_fd_sc_hd__dfxtp_4
.control
set num_threads=1
save v(q) v(clk) v(d)
{runs}
.endc
.end
"""


def sweep_run(label, data_middle, ramp, stop):
    return "\n".join([
        # numbers in an alter vector take no unit suffix
        f"alter @vd[pwl] = [ 0 0 {(data_middle - ramp / 2) * 1e-9:.9e} 0 {(data_middle + ramp / 2) * 1e-9:.9e} 1.8 30e-9 1.8 ]",
        f"tran 1p {stop:.6f}n",
        f"meas tran sweep_{label} when v(q)=0.9 rise=1 td=1n",
        f"meas tran sweep_{label}_end find v(q) at={stop:.6f}n",
        "destroy all",
    ])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_one_nominal_setup_against_a_sweep_of_its_own(benches, tmp_path):
    """D rise setup at 0.5 ns on both pins, swept in 2 ps steps in a deck written apart from the flow's."""
    all_benches, _, kit = benches
    bench = all_benches["sky130_fd_sc_hd__dfxtp_4/D"]
    nominal = committed_nominal(bench.key)
    setup = float(nominal.loc[nominal.measure == "d_setup_rise_g11_qold", "value"].iloc[0])
    hold = float(nominal.loc[nominal.measure == "d_hold_rise_g11_qinv", "value"].iloc[0])
    thresholds = kit["thresholds"]
    # the kit facts hold thresholds as shares of VPWR
    ramp = 0.5 * kit["slew_derate_from_library"] / (
        thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"])
    clock = 4.0
    stop = clock + ramp / 2 + 1.0
    # a grid that steps over the searched value, so that no swept offset sits on it
    offsets = np.round(np.arange(setup * 1e3 - 9, setup * 1e3 + 11, 2.0), 3)
    runs = [sweep_run("reference", clock - 2.0, ramp, stop)]
    runs += [sweep_run(f"o{k}", clock - offset * 1e-3, ramp, stop) for k, offset in enumerate(offsets)]
    ports, _ = netlist.read_netlist(bench.cell)
    nodes = {"VGND": "vgnd", "VNB": "vgnd", "VPWR": "vpwr", "VPB": "vpwr"}
    text = SWEEP_DECK.format(models=f"{kit['paths']['models']}", netlist=netlist.resolve(netlist.netlist_path(bench.cell)),
                             clock_start=f"{clock - ramp / 2:.6f}", clock_end=f"{clock + ramp / 2:.6f}", load=bench.load,
                             connections=" ".join(nodes.get(p, p.lower()) for p in ports),
                             runs="\n".join(runs))
    deck = tmp_path / "sweep.sp"
    deck.write_text(text)
    output = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600).stdout
    values = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].startswith("sweep_") and words[1] == "=":
            values[words[0]] = float(words[2])
    reference = values["sweep_reference"] - clock * 1e-9
    passing = [offset for k, offset in enumerate(offsets)
               if values.get(f"sweep_o{k}_end", 0) > 1.62
               and values.get(f"sweep_o{k}", np.inf) - clock * 1e-9 <= 1.1 * reference]
    assert passing, f"no swept offset passes: {values}"
    first = min(passing)
    # every offset past the first passes too, and the search's value lies in the step before it, give or take
    # the search's 0.5 ps and the 0.3 ps that its 2.5 ps time step moves the boundary against this deck's 1 ps
    assert passing == [o for o in offsets if o >= first]
    assert first - 2.0 - 0.8 < setup * 1e3 <= first + 0.8
    # a swapped edge or sense would be far off: the fall setup and the hold differ by more than 40 ps
    fall = float(nominal.loc[nominal.measure == "d_setup_fall_g11_qold", "value"].iloc[0])
    assert abs(fall - setup) > 0.04 and abs(hold - setup) > 0.04


def test_added_lvf_values_make_their_own_points():
    from jetskew.decks.constraint import constraint_points, lvf_axes

    grid = {"index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5]}
    rows, columns, labels = lvf_axes(grid, [0.1224745])
    assert rows == columns == [0.01, 0.1224745, 0.5, 1.5]
    assert labels[(0, 0)] == "g00" and labels[(2, 3)] == "g12" and labels[(1, 3)] == "a13" and labels[(3, 1)] == "a31"
    points = constraint_points(grid, [[1, 1]], [0.1224745])
    assert [p.label for p in points if p.label.startswith("a")] == ["a01", "a10", "a11", "a12", "a13", "a21", "a31"]
    assert {(p.related, p.constrained) for p in points if p.label == "a12"} == {(0.1224745, 0.5)}
    assert [p.label for p in points if p.label.startswith("u")] == ["u0"]


class _Table:
    def __init__(self, complete):
        self.complete = complete
        self.excluded = {} if complete else {"u2": "LVF early_sigma between points +4.19 ps"}


class _Arc:
    def __init__(self, complete):
        self.check = "setup"
        self.moments = {"rise": _Table(complete), "fall": _Table(True)}


def pin(bench, reference, complete):
    nominal = pd.DataFrame({"measure": ["d_setup_rise_g00_qold"], "value": [0.1], "failures": [""]})
    return {"bench": bench, "nominal": nominal, "reference": reference, "arcs": [_Arc(complete)], "lvf_errors": None}


def test_the_pending_row_of_a_pin_follows_its_moments(benches):
    bench = benches[0]["sky130_fd_sc_hd__dfxtp_4/D"]
    key = f"scope:constraint:{bench.key}"
    lvf_key = "scope:lvf:sky130_fd_sc_hd__dfxtp_4/d_setup_rise"
    reference = pd.DataFrame({"seed": [1], "failures": [""]})
    # complete and still listed: the row must go
    assert pending.constraint_problems([pin(bench, reference, True)], {key}) != []
    assert pending.constraint_problems([pin(bench, reference, True)], set()) == []
    # a table left out must stand by name, and the pin stays listed
    assert len(pending.constraint_problems([pin(bench, reference, False)], {key})) == 1
    assert pending.constraint_problems([pin(bench, reference, False)], {key, lvf_key}) == []
    # no reference set yet: listed, or it fails
    assert pending.constraint_problems([pin(bench, None, True)], set()) != []
    assert pending.constraint_problems([pin(bench, None, True)], {key}) == []
    # a failed nominal search always fails
    failed = pin(bench, None, True)
    failed["nominal"].loc[0, "failures"] = "search js_d_setup_rise_g00_qold failed: no bracket"
    assert pending.constraint_problems([failed], {key}) != []

"""Setup and hold decks: stimulus, criterion, one search per case, and the polarity each table takes."""

import itertools
from dataclasses import dataclass

import numpy as np
import pandas as pd
import sympy
from liberty.boolean_functions import parse_boolean_function

from ..config import load_config, nominal_seed
from .netlist import Deck
from .points import Point, interval_middle
from .search import Search, search_lines
from .testbench import Testbench

CHECKS = ("setup", "hold")
EDGES = ("rise", "fall")

# share of VPWR that a staying output may move; the pushout is the kit's violation_delay_degrade_pct
RAIL_SHARE = 0.1
REFERENCE_OFFSET = 2e-9

# stimulus times, s: a preset clock pulse stores the wanted value, then the side pins move
PRESET_RISE = 0.1e-9
PRESET_FALL = 0.5e-9
SIDE_MOVE = 0.6e-9
FAST_RAMP = 10e-12
SIDE_SETUP = 0.5e-9
# widest offset a search may try, the settling after the capturing edge, and the time step
MOST_OFFSET = 5e-9
SETTLE = 1.0e-9
STEP = 2.5e-12
# a clock gate's pulse stays high this long after its rising ramp
GATE_HIGH = 0.8e-9
# first bracket of a search without a nominal value, s
HALF_BRACKET = 200e-12


@dataclass
class ConstraintPoint:
    label: str
    related: float
    constrained: float


@dataclass
class Polarity:
    """Levels of the other data pins while the constrained pin moves, and which value the cell holds.

    stored "old" holds what the pin's old level stores, so hold is judged on a staying output; "inverse"
    holds the other value, so hold is judged on a moving one. None leaves the one deciding value.
    """
    name: str
    side: dict
    stored: str = None


@dataclass
class Case:
    """One search: check, edge of the constrained pin, polarity and point."""
    check: str
    edge: str
    polarity: Polarity
    point: ConstraintPoint

    @property
    def old(self):
        return 0 if self.edge == "rise" else 1

    @property
    def new(self):
        return 1 - self.old

    @property
    def acted(self):
        return self.new if self.check == "setup" else self.old


def lvf_axes(grid, added=()):
    """Axes of the LVF tables, the shipped ones with the added values, and the label of every point on them.

    A point of the shipped grid keeps its label g<i><j>; an added one is a<i><j> by its place on the LVF axes.
    """
    rows = sorted(set(grid["index_1"]) | set(added))
    columns = sorted(set(grid["index_2"]) | set(added))
    labels = {}
    for i, row in enumerate(rows):
        for j, column in enumerate(columns):
            if row in grid["index_1"] and column in grid["index_2"]:
                labels[(i, j)] = f"g{grid['index_1'].index(row)}{grid['index_2'].index(column)}"
            else:
                labels[(i, j)] = f"a{i}{j}"
    return rows, columns, labels


def constraint_points(grid, unseen, added=()):
    """The shipped grid, the points that added LVF values make, and the unseen points of the shipped grid."""
    rows, columns = grid["index_1"], grid["index_2"]
    points = [ConstraintPoint(f"g{i}{j}", rows[i], columns[j]) for i in range(len(rows)) for j in range(len(columns))]
    lvf_rows, lvf_columns, labels = lvf_axes(grid, added)
    points += [ConstraintPoint(label, lvf_rows[i], lvf_columns[j]) for (i, j), label in sorted(labels.items())
               if label.startswith("a")]
    for number, (i, j) in enumerate(unseen):
        points.append(ConstraintPoint(f"u{number}", interval_middle(rows, i), interval_middle(columns, j)))
    return points


class ConstraintBench:
    """A flip-flop first stores a value chosen so that the constrained pin decides the outcome, then the
    pin moves from its old to its new level near the capturing edge. Setup acts on the new level and
    hold on the old one, and the test passes while the output does what that level asks.
    """

    def __init__(self, key, kit, config=None):
        config = config or load_config("constraints.toml")
        if key not in config["pins"]:
            raise KeyError(f"constrained pin {key} is not in config/constraints.toml")
        self.key = key
        self.cell, self.pin = key.split("/")
        self.entry = config["pins"][key]
        self.bench = Testbench(self.cell, kit, load_config("cells.toml"))
        self.kit = kit
        self.vdd = kit["vdd"]
        self.facts = kit["cells"][self.cell]
        self.related = self.entry["related"]
        self.output = self.entry["output"]
        self.inputs = [p for p, e in self.facts["pins"].items() if e["direction"] == "input"]
        self.gate = "clock_gating_integrated_cell" in self.facts and bool(self.facts["clock_gating_integrated_cell"])
        self.polarities = [Polarity(p["name"], dict(p.get("side", {}))) for p in self.entry["polarities"]]
        for polarity in self.polarities:
            driven = {self.related, self.pin, *polarity.side}
            if driven != set(self.inputs):
                raise ValueError(f"{key}: polarity {polarity.name or 'default'} drives {sorted(driven)}, "
                                 f"the cell's inputs are {sorted(self.inputs)}")
        if not self.gate:
            self.next_state = parse_boolean_function(self.facts["storage"]["ff"]["attributes"]["next_state"])
            self.polarities = [variant for p in self.polarities for variant in self.stored_variants(p)]
        self.grid = self.facts["grids"][f"{self.related}->{self.pin}:{self.entry['setup']}:rise_constraint"]
        self.load = self.bench.grid["index_2"][0]
        self.added = [float(v) for v in self.entry.get("lvf_added", [])]
        for value in self.added:
            if not self.grid["index_1"][0] < value < self.grid["index_1"][-1] or value in self.grid["index_1"]:
                raise ValueError(f"{key}: added LVF value {value} ns is not inside the grid between its points")
        self.ramp_scale = self.bench.ramp_scale
        self.thresholds = kit["thresholds"]
        self.degrade_pct = kit["violation_delay_degrade_pct"]
        # the limit of a moving output, as a factor on its delay with the constrained edge far away
        self.pushout = f"{1 + self.degrade_pct / 100:.9g}"

    # logic of the stored value

    def next_of(self, levels, stored):
        values = {sympy.Symbol(pin): bool(level) for pin, level in levels.items()}
        values[sympy.Symbol("IQ")] = bool(stored)
        return int(bool(self.next_state.subs(values)))

    def levels(self, case, constrained):
        return {**case.polarity.side, self.pin: constrained}

    def deciding(self, case):
        """Stored values for which the old and new levels of the pin give different next states, and of those
        the ones that the old levels store."""
        old, new = self.levels(case, case.old), self.levels(case, case.new)
        deciding = [s for s in (0, 1) if self.next_of(old, s) != self.next_of(new, s)]
        if not deciding:
            raise ValueError(f"{self.key}: polarity {case.polarity.name} leaves the pin nothing to decide")
        return deciding, [s for s in deciding if self.next_of(old, s) == s]

    def stored_variants(self, polarity):
        """A polarity in which either stored value lets the pin decide becomes two, one for each value.

        Hold is then searched with the output staying and with it moving, and the table takes the larger.
        """
        both = True
        for edge in EDGES:
            deciding, natural = self.deciding(Case("setup", edge, polarity, None))
            both &= len(deciding) == 2 and len(natural) == 1
        if not both:
            return [polarity]
        prefix = f"{polarity.name}_" if polarity.name else ""
        return [Polarity(f"{prefix}qold", polarity.side, "old"), Polarity(f"{prefix}qinv", polarity.side, "inverse")]

    def stored(self, case):
        """The stored value of the case's polarity, the one the old levels store unless it asks for the inverse."""
        if self.gate:
            return 0
        deciding, natural = self.deciding(case)
        if case.polarity.stored == "inverse":
            return [s for s in deciding if s not in natural][0]
        return (natural or deciding)[0]

    def preset(self, case):
        """Input levels at the preset edge: those nearest the test levels that store the wanted value."""
        stored = self.stored(case)
        test = self.levels(case, case.old)
        pins = sorted(test)
        candidates = []
        for combination in itertools.product((0, 1), repeat=len(pins)):
            levels = dict(zip(pins, combination))
            results = {self.next_of(levels, s) for s in (0, 1)}
            if results == {stored}:
                candidates.append((sum(levels[p] != test[p] for p in pins), combination, levels))
        if not candidates:
            raise ValueError(f"{self.key}: no input levels store {stored}")
        return min(candidates)[2]

    def moves(self, case):
        """True where the output must move (or a clock gate must pass its pulse)."""
        if self.gate:
            return case.acted == 1
        stored = self.stored(case)
        return self.next_of(self.levels(case, case.acted), stored) != stored

    # stimulus times, s

    def ramps(self, point):
        return point.related * 1e-9 * self.ramp_scale, point.constrained * 1e-9 * self.ramp_scale

    def earliest(self, point):
        """Earliest middle of the capturing edge and of the constrained edge after the side pins move.

        Both edges start SIDE_SETUP after the move. The constrained pin also moves there, from its preset level
        to its old one, and a hold that is judged before the old level has settled finds a false boundary
        (sdfxtp_1 D rise hold at 0.01 and 0.5 ns came out 40 ps late with only 50 ps between the two edges).
        """
        related, constrained = self.ramps(point)
        settled = SIDE_MOVE + FAST_RAMP + SIDE_SETUP
        return settled + related / 2, settled + constrained / 2

    def tail(self, point):
        """Simulated time after the middle of the capturing edge."""
        related, _ = self.ramps(point)
        tail = related / 2 + SETTLE
        if self.gate:
            tail += related + GATE_HIGH
        return tail

    # control lines

    def stimulus_lines(self, case, offset):
        """Related and constrained sources for one transient with the constrained edge at offset (an expression).

        The capturing edge is placed as early as the offset allows, so that each transient simulates only
        the window around it. Its middle is kept in js_edge, and the window's ends in js_start and js_stop.
        """
        point = case.point
        related, ramp = self.ramps(point)
        vdd = self.vdd
        clock_first, data_first = self.earliest(point)
        sign = "-" if case.check == "setup" else "+"
        lines = [f"let js_edge = {data_first:.9g} {'+' if case.check == 'setup' else '-'} ({offset})",
                 f"if js_edge < {clock_first:.9g}", f"let js_edge = {clock_first:.9g}", "end"]
        clock = [0, 0, PRESET_RISE, 0, PRESET_RISE + FAST_RAMP, vdd, PRESET_FALL, vdd, PRESET_FALL + FAST_RAMP, 0,
                 f"js_edge - {related / 2:.9g}", 0, f"js_edge + {related / 2:.9g}", vdd]
        if self.gate:
            clock += [f"js_edge + {related / 2 + GATE_HIGH:.9g}", vdd, f"js_edge + {related * 1.5 + GATE_HIGH:.9g}", 0]
        clock += [1e-6, clock[-1]]
        lines += _vector_lines(f"v{self.related.lower()}", "pwl", clock)

        preset = self.preset(case).get(self.pin, case.old) if not self.gate else case.old
        middle = f"js_edge {sign} ({offset})"
        data = [0, preset * vdd, SIDE_MOVE, preset * vdd, SIDE_MOVE + FAST_RAMP, case.old * vdd,
                f"{middle} - {ramp / 2:.9g}", case.old * vdd, f"{middle} + {ramp / 2:.9g}", case.new * vdd,
                1e-6, case.new * vdd]
        lines += _vector_lines(f"v{self.pin.lower()}", "pwl", data)
        lines += ['set js_middle = "$&js_edge"', f"let js_t = js_edge - {related / 2:.9g}", 'set js_start = "$&js_t"',
                  f"let js_t = js_edge + {self.tail(point):.9g}", 'set js_stop = "$&js_t"']
        return lines

    def side_lines(self, case):
        lines = []
        preset = self.preset(case) if not self.gate else {}
        for pin, level in case.polarity.side.items():
            start = preset.get(pin, level)
            times = [0, start * self.vdd, SIDE_MOVE, start * self.vdd, SIDE_MOVE + FAST_RAMP, level * self.vdd,
                     1e-6, level * self.vdd]
            lines += _vector_lines(f"v{pin.lower()}", "pwl", times)
        return lines

    def output_level(self, case):
        """The output's rail before the capturing edge and the rail it must reach."""
        if self.gate:
            return 0, case.acted
        stored = self.stored(case)
        return stored, self.next_of(self.levels(case, case.acted), stored)

    def figure_lines(self, case, reference=False):
        """One transient and the criterion's figure in js_fig (reference: the delays in js_ref_rise, js_ref_fall)."""
        point = case.point
        related, _ = self.ramps(point)
        vdd = self.vdd
        output = self.output.lower()
        lines = [f"tran {STEP:.9g} $js_stop"]
        before, after = self.output_level(case)
        rail = RAIL_SHARE * vdd
        if not self.moves(case):
            kind = "max" if before == 0 else "min"
            lines += [f"meas tran sh_peak {kind} v({output}) from=$js_start to=$js_stop",
                      f"let js_t = abs(sh_peak - {before * vdd:.9g}) - {rail:.9g}", 'set js_fig = "$&js_t"']
            return lines

        # crossing times from the middle of each clock edge, or the window's end where the output never crosses
        direction = "rise" if after == 1 else "fall"
        edges = [("sh_rise", 0.0, direction)]
        if self.gate:
            edges.append(("sh_fall", related + GATE_HIGH, "fall"))
        for vector, delay, edge_direction in edges:
            level = vdd * self.thresholds[f"output_threshold_pct_{edge_direction}"]
            lines += [f"let js_t = ($js_start) + {delay:.9g}", 'set js_from = "$&js_t"', f"let {vector} = $js_stop",
                      f"meas tran {vector} when v({output})={level:.9g} {edge_direction}=1 td=$js_from",
                      f"let {vector} = {vector} - ($js_middle) - {delay:.9g}"]
        far = "max" if after == 1 else "min"
        lines += [f"meas tran sh_far {far} v({output}) from=$js_start to=$js_stop",
                  f"let sh_reach = abs(sh_far - {after * vdd:.9g})"]
        if self.gate:
            lines += [f"meas tran sh_end find v({output}) at=$js_stop",
                      "if abs(sh_end) > sh_reach", "let sh_reach = abs(sh_end)", "end"]
        if reference:
            lines += [f"if sh_reach > {rail:.9g}", "set js_ready = 0", "end", 'set js_ref_rise = "$&sh_rise"']
            if self.gate:
                lines.append('set js_ref_fall = "$&sh_fall"')
            return lines

        # pushout past the reference delay
        pushout = self.pushout
        lines.append(f"let js_t = sh_rise - {pushout} * ($js_ref_rise)")
        if self.gate:
            lines += [f"if sh_fall - {pushout} * ($js_ref_fall) > js_t", f"let js_t = sh_fall - {pushout} * ($js_ref_fall)",
                      "end"]
        lines += [f"if sh_reach > {rail:.9g}", f"let js_t = {self.tail(point):.9g} - {pushout} * ($js_ref_rise)", "end",
                  'set js_fig = "$&js_t"']
        return lines

    def measure_name(self, case, polarity=True):
        suffix = f"_{case.polarity.name}" if case.polarity.name and polarity else ""
        return f"js_{self.pin.lower()}_{case.check}_{case.edge}_{case.point.label}{suffix}"

    def search(self, case, centre=0.0, half=HALF_BRACKET, polarity=True):
        name = self.measure_name(case, polarity)
        evaluate = [f"if abs($js_x) > {MOST_OFFSET:.9g}",
                    f"echo search {name} failed: offset $js_x is outside the stimulus window",
                    "set js_failed = 1", "break", "end",
                    *self.stimulus_lines(case, "$js_x"), *self.figure_lines(case)]
        return Search(name, centre - half, centre + half, evaluate)

    def case_lines(self, case, centre=0.0, half=HALF_BRACKET, polarity=True):
        point = case.point
        title = (f"* {case.check} {self.pin} {case.edge}, {point.label}: related {point.related:g} ns, "
                 f"constrained {point.constrained:g} ns" + (f", polarity {case.polarity.name}" if case.polarity.name else ""))
        lines = [title, *self.side_lines(case)]
        search = self.search(case, centre, half, polarity)
        reference = []
        if self.moves(case):
            reference = [*self.stimulus_lines(case, f"{REFERENCE_OFFSET:.9g}"), *self.figure_lines(case, reference=True),
                         "destroy all", "if $js_ready eq 0",
                         f"echo search {search.name} failed: the output does not switch with the edge 2 ns away", "end"]
        return lines + search_lines(search, reference), search.measures()

    def cases(self, points, polarities=None):
        polarities = polarities or self.polarities
        return [Case(check, edge, polarity, point) for polarity in polarities for point in points
                for check in CHECKS for edge in EDGES]

    def sources(self):
        lines = []
        for pin in self.inputs:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1u 0)")
        return "\n".join(lines)

    def deck(self, name, cases, section, seed, purpose, centres=None, polarity_names=True):
        """One deck over the cases; centres (s, by measure name) place each first bracket, else about zero."""
        blocks = [f"alter cload = {self.load:.7g}p",
                  f"save v({self.output.lower()}) v({self.related.lower()}) v({self.pin.lower()})"]
        measures = []
        for case in cases:
            centre = 0.0
            if centres is not None:
                if self.measure_name(case, polarity_names) not in centres:
                    raise KeyError(f"{self.key}: no bracket centre for {self.measure_name(case, polarity_names)}")
                centre = centres[self.measure_name(case, polarity_names)]
            lines, names = self.case_lines(case, centre, polarity=polarity_names)
            blocks.append("\n".join(lines))
            measures += names
        text = self.bench.render(purpose, section, seed, "\n\n".join(blocks), self.sources())
        return Deck(name, self.cell, text, measures, self.bench.devices, seed)


def _vector_lines(source, parameter, values):
    lines = [f"let js_pwl = vector({len(values)})"]
    lines += [f"let js_pwl[{index}] = {value if isinstance(value, str) else format(value, '.9g')}"
              for index, value in enumerate(values)]
    lines.append(f"alter @{source}[{parameter}] = js_pwl")
    return lines


# Sets of one pin

def points(bench, samples):
    return constraint_points(bench.grid, samples["points"]["constraint_unseen"], bench.added)


def unseen_points(bench, samples):
    """The unseen points as the LVF check reads them: transition is the related pin's, load the constrained pin's."""
    return [Point(p.label, p.related, p.constrained) for p in points(bench, samples) if p.label.startswith("u")]


def nominal_decks(bench, samples):
    """Per polarity, one deck over the grid and one over the unseen points."""
    section = bench.kit["nominal_section"]
    seed = nominal_seed(samples)
    every = points(bench, samples)
    groups = {"grid": [p for p in every if p.label.startswith("g")], "added": [p for p in every if p.label.startswith("a")],
              "unseen": [p for p in every if p.label.startswith("u")]}
    groups = {group: chosen for group, chosen in groups.items() if chosen}
    result = []
    for polarity in bench.polarities:
        for group, chosen in groups.items():
            tag = ".".join(part for part in (bench.pin, "nominal", polarity.name, group) if part)
            result.append(bench.deck(f"{bench.cell}.{tag}", bench.cases(chosen, [polarity]), section, seed,
                                     f"{bench.pin} setup and hold, nominal, {group}"
                                     + (f", polarity {polarity.name}" if polarity.name else "")))
    return result


def measure(bench, check, edge, label):
    return f"{bench.pin.lower()}_{check}_{edge}_{label}"


def polarity_choice(bench, nominal):
    """Per check, edge and point, the polarity whose nominal value is the larger; the first wins a tie.

    A point where any polarity failed has no choice and stays out of the tables.
    """
    table = dict(zip(nominal["measure"], nominal["value"]))
    labels = sorted({name.split("_")[3] for name in table})
    choice = {}
    for check in CHECKS:
        for edge in EDGES:
            for label in labels:
                stem = measure(bench, check, edge, label)
                values = [table.get(f"{stem}_{p.name}" if p.name else stem, np.nan) for p in bench.polarities]
                if np.all(np.isfinite(values)):
                    choice[(check, edge, label)] = bench.polarities[max(range(len(values)), key=lambda k: (values[k], -k))]
    return choice


def chosen_nominal(bench, nominal):
    """The nominal rows of the written tables, each from the polarity the table takes."""
    table = nominal.set_index("measure")
    rows = []
    for (check, edge, label), polarity in sorted(polarity_choice(bench, nominal).items()):
        stem = measure(bench, check, edge, label)
        source = table.loc[f"{stem}_{polarity.name}" if polarity.name else stem]
        rows.append({"measure": stem, "value": source["value"], "polarity": polarity.name,
                     "transients": source["transients"]})
    return pd.DataFrame(rows, columns=["measure", "value", "polarity", "transients"])


def reference_deck(bench, samples, nominal, seed, cases=None):
    """One sample: every point, check and edge in the polarity its table takes, bracketed about nominal."""
    choice = polarity_choice(bench, nominal)
    chosen = chosen_nominal(bench, nominal)
    centres = dict(zip("js_" + chosen["measure"], chosen["value"] * 1e-9))
    wanted = []
    for point in points(bench, samples):
        for check in CHECKS:
            for edge in EDGES:
                key = (check, edge, point.label)
                if key not in choice:
                    raise ValueError(f"{bench.key}: no nominal value at {check} {edge} {point.label}")
                wanted.append(Case(check, edge, choice[key], point))
    if cases is not None:
        wanted = [case for case in wanted if (case.check, case.edge, case.point.label) in cases]
    return bench.deck(f"{bench.cell}.{bench.pin}.reference.{seed}", wanted, bench.kit["mismatch_section"], seed,
                      f"{bench.pin} setup and hold, reference sample, seed {seed}", centres=centres,
                      polarity_names=False)


def subset_cases(samples):
    """One search per table: setup and hold, rise and fall, at the CI point."""
    label = samples["ci"]["constraint_point"]
    return {(check, edge, label) for check in CHECKS for edge in EDGES}

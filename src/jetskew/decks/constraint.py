"""Setup and hold decks: stimulus, criterion, one search per case, and the polarity each table takes."""

import itertools
from dataclasses import dataclass
from string import Template

import numpy as np
import pandas as pd
import sympy
from liberty.boolean_functions import parse_boolean_function

from ..config import ROOT, load_config, nominal_seed
from .netlist import Deck
from .points import Point, interval_middle
from . import search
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
# Both edges start this long after the side pins and the constrained pin's old level have moved. Doubling it
# moves no nominal search by more than one lattice step, except 23 searches of sdfxtp_1 SCD and SCE that drift
# by 0.5 to 1 ps per doubling (reports/tt/settle.md).
SIDE_SETUP = 1.5e-9
# the settling after the capturing edge, and the time step
SETTLE = 1.0e-9
STEP = 2.5e-12
# a clock gate's pulse stays high this long after its rising ramp
GATE_HIGH = 0.8e-9
# A clock gate's boundary depends on what GATE did at the previous clock edge, so its decks run one earlier
# clock cycle at the case's ramp, with each phase this much longer than the ramp, and GATE reaches its old
# level this long after that cycle's rise (a one-cycle enable from a flip-flop on the same clock).
HISTORY_PHASE = 2e-9
HISTORY_MOVE = 0.3e-9
# the histories of a clock gate's GATE: held at the old level, or moved there after the previous rise
HISTORIES = ("held", "moved")
# suffix of a search's transient count
TRANSIENTS = "_transients"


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
    history, on a clock gate only, is "held" where GATE sat at its old level through the previous clock
    rise and "moved" where it sat at the other level and moved to the old one after that rise.
    """
    name: str
    side: dict
    stored: str = None
    history: str = None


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

    def __init__(self, key, kit, config=None, side_setup=None):
        config = config or load_config("constraints.toml")
        if key not in config["pins"]:
            raise KeyError(f"constrained pin {key} is not in config/constraints.toml")
        self.key = key
        self.config = config
        # the settle time of the decks, s; only the settle time study sets another than SIDE_SETUP
        self.side_setup = SIDE_SETUP if side_setup is None else side_setup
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
        if self.gate:
            self.polarities = [variant for p in self.polarities for variant in self.history_variants(p)]
        else:
            self.known_next = {}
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
        key = (tuple(sorted((pin, bool(level)) for pin, level in levels.items())), bool(stored))
        if key not in self.known_next:
            values = {sympy.Symbol(pin): level for pin, level in key[0]}
            values[sympy.Symbol("IQ")] = key[1]
            self.known_next[key] = int(bool(self.next_state.subs(values)))
        return self.known_next[key]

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

    @staticmethod
    def history_variants(polarity):
        """A clock gate's polarity becomes one per GATE history, and each table takes the larger value."""
        prefix = f"{polarity.name}_" if polarity.name else ""
        return [Polarity(f"{prefix}{history}", polarity.side, history=history) for history in HISTORIES]

    def stored(self, case):
        """The stored value of the case's polarity, the one the old levels store unless it asks for the inverse."""
        if self.gate:
            return 0
        deciding, natural = self.deciding(case)
        if case.polarity.stored == "inverse":
            return [s for s in deciding if s not in natural][0]
        return (natural or deciding)[0]

    def preset(self, case):
        """Input levels at the preset edge: those nearest the test levels that store the wanted value. On a
        clock gate, GATE's level through the earlier clock rise that its history names."""
        if self.gate:
            return {self.pin: case.new if case.polarity.history == "moved" else case.old}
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

    # the deck

    def output_level(self, case):
        """The output's rail before the capturing edge and the rail it must reach."""
        if self.gate:
            return 0, case.acted
        stored = self.stored(case)
        return stored, self.next_of(self.levels(case, case.acted), stored)

    def sides(self):
        return sorted({pin for polarity in self.polarities for pin in polarity.side})

    def columns(self, cases):
        """The deck's vector of each case column (see the cases section of templates/constraint.sp)."""
        columns = {name: [] for name in ("sense", "related", "ramp", "preset", "old", "new", "moves", "before", "after")}
        for pin in self.sides():
            columns[f"preset_{pin.lower()}"] = []
            columns[f"side_{pin.lower()}"] = []
        for case in cases:
            related, ramp = self.ramps(case.point)
            before, after = self.output_level(case)
            preset = self.preset(case)
            columns["sense"].append(1 if case.check == "setup" else -1)
            columns["related"].append(related)
            columns["ramp"].append(ramp)
            columns["preset"].append(preset.get(self.pin, case.old))
            columns["old"].append(case.old)
            columns["new"].append(case.new)
            columns["moves"].append(int(self.moves(case)))
            columns["before"].append(before)
            columns["after"].append(after)
            for pin in self.sides():
                level = case.polarity.side[pin]
                columns[f"preset_{pin.lower()}"].append(preset.get(pin, level))
                columns[f"side_{pin.lower()}"].append(level)
        return columns

    def in_search_order(self, cases):
        """Points in search order (a neighbour before each grid point), and per point setup and hold, rise and fall."""
        points = search.search_order(list({id(c.point): c.point for c in cases}.values()))
        rank = {id(p): n for n, p in enumerate(points)}
        polarity = {p.name: n for n, p in enumerate(self.polarities)}
        return sorted(cases, key=lambda c: (rank[id(c.point)], CHECKS.index(c.check), EDGES.index(c.edge),
                                            polarity.get(c.polarity.name, -1)))

    def deck(self, name, cases, section, seed, purpose, nominal=None, spread=None, polarity_names=True):
        """One deck over the cases in search order. nominal (s, by measure name) centres the first search of
        each figure, else zero; spread (std dev by measure name) scales a predicted deviation, else 1."""
        lattice, limits = search.limits(self.config)
        if len(cases) < 2:
            # compose makes a one-value list a scalar, which the loop cannot index
            raise ValueError(f"{self.key}: a search deck needs at least two cases, {name} has {len(cases)}")
        cases = self.in_search_order(cases)
        names = [self.measure_name(case, polarity_names) for case in cases]
        figure = lambda case: (case.check, case.edge, case.polarity.name)
        # a nominal deck has no nominal value to take a deviation from, so each of its searches is a first one
        previous = search.previous_cases(cases, figure) if nominal is not None else [-1] * len(cases)
        columns = self.columns(cases)
        if nominal is not None:
            missing = [n for n in names if n not in nominal]
            if missing:
                raise KeyError(f"{self.key}: no nominal value for {', '.join(missing)}")
        columns["nominal"] = [nominal[n] if nominal is not None else 0.0 for n in names]
        columns["previous"] = previous
        ratios = []
        for index, before in enumerate(previous):
            ratio = 1.0
            if spread is not None and before >= 0:
                ratio = spread[names[index]] / spread[names[before]]
                if not (np.isfinite(ratio) and ratio > 0):
                    raise ValueError(f"{self.key}: std dev ratio {ratio} of {names[index]} to {names[before]}")
            ratios.append(ratio)
        columns["ratio"] = ratios
        lines = [f"set cases = ( {' '.join(names)} )",
                 f"set sides = ( {' '.join(pin.lower() for pin in self.sides())} )".replace("(  )", "( )")]
        # compose reads a list of numbers as one expression, so a negative number stands in parentheses
        lines += [f"compose {column} values {' '.join(_number(v) if v >= 0 else f'({_number(v)})' for v in values)}"
                  for column, values in columns.items()]

        fields = dict(self.bench.fields(purpose, section, seed), pin=self.pin.lower(), related=self.related.lower(),
                      output=self.output.lower(), load=f"{self.load:.7g}", sources=self.sources(),
                      step=_number(STEP), preset_rise=_number(PRESET_RISE),
                      preset_fall=_number(PRESET_FALL), side_move=_number(SIDE_MOVE), fast_ramp=_number(FAST_RAMP),
                      settled=_number(SIDE_MOVE + FAST_RAMP + self.side_setup), settle=_number(SETTLE),
                      reference_offset=_number(REFERENCE_OFFSET), reference_ns=f"{REFERENCE_OFFSET * 1e9:g}",
                      rail=_number(RAIL_SHARE), pushout=self.pushout,
                      threshold_rise=_number(self.vdd * self.thresholds["output_threshold_pct_rise"]),
                      threshold_fall=_number(self.vdd * self.thresholds["output_threshold_pct_fall"]),
                      gate=int(self.gate), gate_high=_number(GATE_HIGH), clock_points=20 if self.gate else 16,
                      history_phase=_number(HISTORY_PHASE), history_phase_ns=f"{HISTORY_PHASE * 1e9:g}",
                      history_move=_number(HISTORY_MOVE), history_move_ns=f"{HISTORY_MOVE * 1e9:g}",
                      side_setup=_number(self.side_setup), count=len(cases), cases="\n".join(lines))
        criterion = _template("criterion.sp").substitute(fields)
        transient = _template("constraint_transient.sp").substitute(fields, criterion=criterion)
        case = _template("constraint_case.sp").substitute(fields)
        if self.gate:
            case += _template("gate_history.sp").substitute(fields)
        loop = search.loop(len(cases), lattice, limits, case, transient, fields["reference_ns"])
        text = _template("constraint.sp").substitute(fields, search=loop.rstrip("\n"))
        measures = [m for n in names for m in (n, n + TRANSIENTS)]
        return Deck(name, self.cell, text, measures, self.bench.devices, seed)

    def measure_name(self, case, polarity=True):
        suffix = f"_{case.polarity.name}" if case.polarity.name and polarity else ""
        return f"js_{self.pin.lower()}_{case.check}_{case.edge}_{case.point.label}{suffix}"

    def cases(self, points, polarities=None):
        polarities = polarities or self.polarities
        return [Case(check, edge, polarity, point) for polarity in polarities for point in points
                for check in CHECKS for edge in EDGES]

    def sources(self):
        lines = []
        for pin in self.inputs:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1u 0)")
        return "\n".join(lines)


def _number(value):
    return format(value, ".9g") if isinstance(value, float) else str(value)


def _template(name):
    return Template((ROOT / "templates" / name).read_text())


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
    """One sample: every point, check and edge in the polarity its table takes. The first search of each
    figure is bracketed about its nominal value, and the pin's bracket spread, where it has one, scales the
    predictions of the later ones."""
    choice = polarity_choice(bench, nominal)
    chosen = chosen_nominal(bench, nominal)
    centres = dict(zip("js_" + chosen["measure"], chosen["value"] * 1e-9))
    spread = bracket_spread(bench)
    if spread is not None:
        spread = {f"js_{name}": value for name, value in spread.items()}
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
                      f"{bench.pin} setup and hold, reference sample, seed {seed}", nominal=centres,
                      spread=spread, polarity_names=False)


def brackets_path(bench):
    return ROOT / "config" / "brackets" / bench.kit["corner"] / f"{bench.cell}.{bench.pin}.csv"


def bracket_spread(bench):
    """Std dev (ns) by measure that scales a predicted deviation, from config/brackets, or None where the pin
    has no earlier set. The file is frozen: the reference decks carry its ratios, so a new one changes them."""
    path = brackets_path(bench)
    if not path.exists():
        return None
    frame = pd.read_csv(path, comment="#")
    if list(frame.columns) != ["measure", "std_dev_ns"] or frame["measure"].duplicated().any():
        raise ValueError(f"{path}: expected one row per measure with columns measure, std_dev_ns")
    values = pd.to_numeric(frame["std_dev_ns"], errors="coerce")
    if not (np.isfinite(values) & (values > 0)).all():
        raise ValueError(f"{path}: std_dev_ns must be positive numbers")
    return dict(zip(frame["measure"], values))


def replay_cases(bench, samples, nominal):
    """Each check and edge at every grid point in the polarity its table takes, and the (check, edge, point)
    that take none because a committed search failed."""
    choice = polarity_choice(bench, nominal)
    cases, untaken = [], []
    for point in points(bench, samples):
        if not point.label.startswith("g"):
            continue
        for check in CHECKS:
            for edge in EDGES:
                polarity = choice.get((check, edge, point.label))
                if polarity is None:
                    untaken.append((check, edge, point.label))
                else:
                    cases.append(Case(check, edge, polarity, point))
    return cases, untaken


def nominal_replay_deck(bench, samples, cases):
    """One nominal deck over the given cases. Its measures keep the polarity suffix, so they name the
    committed rows of the polarity decks."""
    return bench.deck(f"{bench.cell}.{bench.pin}.nominal.replay", cases, bench.kit["nominal_section"],
                      nominal_seed(samples), f"{bench.pin} setup and hold, nominal, grid, "
                      "in the polarity each table takes")


def subset_cases(samples):
    """One search per table: setup and hold, rise and fall, at the CI point."""
    label = samples["ci"]["constraint_point"]
    return {(check, edge, label) for check in CHECKS for edge in EDGES}

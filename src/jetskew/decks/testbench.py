"""The clock to output testbench: capture 1, 0, 1 on three related-pin edges and time the last two."""

import copy
from dataclasses import dataclass
from pathlib import Path
from string import Template

from ..config import ROOT, ConfigError, load_config, nominal_seed, set_seeds
from .netlist import (READBACK, SUPPLY_NODES, Deck, netlist_path, offset_lines, parameter_sigma, read_netlist,
                      readback_block)
from .points import grid_points, set_points, training_grid, unseen_points

TEMPLATE = ROOT / "templates" / "testbench.sp"

# extra low phase of a latch's gate, ns
LATCH_LEAD = 4.0


def _ns(value):
    return f"{value:.6g}n"


@dataclass
class Window:
    """Related-pin pulse train of one point: first rise at start, then every period."""
    start: float
    ramp: float
    high: float
    period: float
    data_edge: float | None
    stop: float
    step: float

    @property
    def second(self):
        return self.start + self.period

    @property
    def third(self):
        return self.start + 2 * self.period


@dataclass
class State:
    """Levels of the side pins while one data pin carries the captured value."""
    name: str
    data: str
    side: dict


class Testbench:
    """A flip-flop's data moves while the clock is high, a latch's while its gate is low. A clock
    gate (stimulus "gate") holds its enable and passes two clock pulses; the second is timed.
    The transient step of every point is the window's step over step_divisor.
    """

    def __init__(self, cell, kit, cells_config, step_divisor=1):
        self.cell = cell
        self.step_divisor = checked_divisor(step_divisor, f"{cell}: step divisor")
        self.kit = kit
        self.config = cells_config["cells"][cell]
        self.facts = kit["cells"][cell]
        self.vdd = kit["vdd"]
        self.kind = self.config.get("stimulus", "capture")
        if self.kind not in ("capture", "latch", "gate"):
            raise ValueError(f"{cell}: unknown stimulus {self.kind}")
        thresholds = kit["thresholds"]
        self.ramp_scale = 1.0 / (
            (thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"])
            / kit["slew_derate_from_library"]
        )
        self.thresholds = thresholds
        output = self.facts["pins"][self.config["output"]]
        # settle time per pF from the pin's own limits, with a factor of 3 in hand
        self.settle_per_pf = 3.0 * float(output["max_transition"]) / float(output["max_capacitance"])
        self.ports, self.devices = read_netlist(cell)
        arc = self.config["arc"]
        self.grid = self.facts["grids"][f"{self.config['related']}->{self.config['output']}:{self.config['timing_type']}:cell_rise"]
        self.arc = arc
        self.states = self._states()
        self.arcs = [self.arc_of(state) for state in self.states]

    def _states(self):
        entries = self.config.get("states") or [{"name": "", "data": self.config.get("data"),
                                                  "side": self.config.get("side", {})}]
        states = [State(e["name"], e.get("data"), dict(e.get("side", {}))) for e in entries]
        inputs = [p for p, e in self.facts["pins"].items() if e["direction"] == "input"]
        related = self.config["related"]
        for state in states:
            driven = {related, *state.side} | ({state.data} if state.data else set())
            unknown = driven - set(inputs)
            if unknown:
                raise ValueError(f"{self.cell}: state {state.name or 'default'} names pins that are no inputs: {sorted(unknown)}")
            if len(states) > 1 and driven != set(inputs):
                raise ValueError(f"{self.cell}: state {state.name} leaves {sorted(set(inputs) - driven)} undriven")
            if (state.data is None) != (self.kind == "gate"):
                raise ValueError(f"{self.cell}: stimulus {self.kind} and state {state.name or 'default'} data pin disagree")
        if len({s.name for s in states}) != len(states):
            raise ValueError(f"{self.cell}: state names repeat")
        return states

    def stepped(self, divisor):
        """A copy of the testbench whose transient step is the window's over divisor."""
        result = copy.copy(self)
        result.step_divisor = checked_divisor(divisor, f"{self.cell}: step divisor")
        return result

    def arc_of(self, state):
        return f"{self.arc}_{state.name}" if state.name else self.arc

    def nodes(self):
        nodes = {}
        for port in self.ports:
            nodes[port] = SUPPLY_NODES.get(port, port.lower())
        return nodes

    def fields(self, purpose, section, seed, readback=True):
        """What every deck of the cell states: title, models, netlist, seed, temperature, supply and read-back."""
        nodes = self.nodes()
        return dict(
            cell=self.cell,
            purpose=purpose,
            models="$PDK_ROOT/" + str(Path(self.kit["paths"]["models"]).relative_to(Path(self.kit["paths"]["pdk"]).parent)),
            section=section,
            netlist=netlist_path(self.cell),
            seed=seed,
            temp=f"{self.kit['temperature']:g}",
            vdd=f"{self.vdd:g}",
            connections=" ".join(nodes[p] for p in self.ports),
            readback=readback_block(self.devices) if readback else "",
        )

    def render(self, purpose, section, seed, points_text, sources, readback=True):
        return Template(TEMPLATE.read_text()).substitute(
            self.fields(purpose, section, seed, readback), sources=sources,
            output_node=self.nodes()[self.config["output"]], points=points_text)

    def level(self, logic):
        if logic not in (0, 1):
            raise ValueError(f"{self.cell}: side level {logic!r} is not 0 or 1")
        return self.vdd * logic

    def sources(self):
        related = self.config["related"]
        first = self.states[0]
        lines = [f"v{related.lower()} {related.lower()} 0 pulse(0 {self.vdd:g} 1n 10p 10p 1n 2n)"]
        for pin, entry in self.facts["pins"].items():
            if entry["direction"] != "input" or pin == related:
                continue
            name = pin.lower()
            if pin == first.data:
                lines.append(f"v{name} {name} 0 pulse({self.vdd:g} 0 1n 10p 10p 2n 100n)")
            else:
                level = self.level(first.side.get(pin, 0))
                lines.append(f"v{name} {name} 0 pulse({level:g} {level:g} 1n 10p 10p 1n 100n)")
        return "\n".join(lines)

    def measure_names(self, point, state=None):
        stem = f"js_{self.arc_of(state or self.states[0])}"
        return [f"{stem}_{quantity}_{edge}_{point.label}" for quantity in ("delay", "slew") for edge in ("fall", "rise")]

    def side_lines(self, state):
        lines = []
        for pin, logic in state.side.items():
            level = self.level(logic)
            lines.append(f"alter @v{pin.lower()}[pulse] = [ {level:g} {level:g} 1n 10p 10p 1n 100n ]")
        return lines

    def window(self, point):
        """Edge times of one point's transient, in ns."""
        ramp = point.transition * self.ramp_scale
        settle = 0.5 + self.settle_per_pf * point.load
        high = ramp + settle
        period = 2 * high
        start = 0.5
        output_estimate = 0.02 + point.load * self.settle_per_pf / 3
        step = min(max(min(ramp, output_estimate) / 20, 0.001), 0.02) / self.step_divisor
        if self.kind == "gate":
            return Window(start, ramp, high, period, None, start + 2 * period, step)
        if self.kind == "latch":
            # A latch is open while its gate is high, so the data moves in the low phase. The low phase
            # is stretched to keep D well ahead of the next GATE rise: with D only 0.25 ns ahead, GATE
            # to Q rise came out 0.45 ps faster at g00 than with D 2.25 ns ahead.
            period += LATCH_LEAD
            data_edge = start + high + ramp + settle / 2
        else:
            data_edge = start + ramp + settle / 2
        return Window(start, ramp, high, period, data_edge, start + 2 * period + ramp + settle, step)

    def point_block(self, point, state=None):
        state = state or self.states[0]
        related = self.config["related"].lower()
        output = self.nodes()[self.config["output"]]
        vdd = self.vdd
        window = self.window(point)
        ramp, period = window.ramp, window.period
        title = f"* {point.label}: transition {point.transition:g} ns, load {point.load:g} pF"
        if state.name:
            title += f", state {state.name}"
        lines = [
            title,
            f"alter cload = {point.load:.7g}p",
            *self.side_lines(state),
            f"alter @v{related}[pulse] = [ 0 {vdd:g} {_ns(window.start)} {_ns(ramp)} {_ns(ramp)} {_ns(window.high - ramp)} {_ns(period)} ]",
        ]

        # a clock gate follows both clock edges of the second pulse
        if self.kind == "gate":
            lines.append(f"tran {_ns(window.step)} {_ns(window.stop)}")
            return "\n".join(lines + self.measures(point, state, related, output, window.second, window.second, "fall"))

        data_ramp = 0.01 * self.ramp_scale
        lines += [
            f"alter @v{state.data.lower()}[pulse] = [ {vdd:g} 0 {_ns(window.data_edge)} {_ns(data_ramp)} {_ns(data_ramp)} {_ns(period - data_ramp)} {_ns(10 * window.stop)} ]",
            f"tran {_ns(window.step)} {_ns(window.stop)}",
        ]
        return "\n".join(lines + self.measures(point, state, related, output, window.second, window.third, "rise"))

    def measures(self, point, state, related, output, fall_from, rise_from, fall_trigger):
        """Output fall timed after fall_from from the related pin's fall_trigger edge, output rise after rise_from."""
        vdd = self.vdd
        thresholds = self.thresholds
        trigger_level = vdd * thresholds[f"input_threshold_pct_{fall_trigger}"]
        rise_in = vdd * thresholds["input_threshold_pct_rise"]
        fall_level = vdd * thresholds["output_threshold_pct_fall"]
        rise_level = vdd * thresholds["output_threshold_pct_rise"]
        low_fall, high_fall = vdd * thresholds["slew_lower_threshold_pct_fall"], vdd * thresholds["slew_upper_threshold_pct_fall"]
        low_rise, high_rise = vdd * thresholds["slew_lower_threshold_pct_rise"], vdd * thresholds["slew_upper_threshold_pct_rise"]
        delay_fall, delay_rise, slew_fall, slew_rise = self.measure_names(point, state)
        fall_td, rise_td = _ns(fall_from), _ns(rise_from)
        return [
            f"meas tran {delay_fall} trig v({related}) val={trigger_level:g} td={fall_td} {fall_trigger}=1 targ v({output}) val={fall_level:g} td={fall_td} fall=1",
            f"meas tran {delay_rise} trig v({related}) val={rise_in:g} td={rise_td} rise=1 targ v({output}) val={rise_level:g} td={rise_td} rise=1",
            f"meas tran {slew_fall} trig v({output}) val={high_fall:g} td={fall_td} fall=1 targ v({output}) val={low_fall:g} td={fall_td} fall=1",
            f"meas tran {slew_rise} trig v({output}) val={low_rise:g} td={rise_td} rise=1 targ v({output}) val={high_rise:g} td={rise_td} rise=1",
        ]

    def deck(self, name, points, section, seed, purpose, prelude=""):
        """One deck over the points in every state; prelude lines run once before the first point."""
        blocks = [self.point_block(p, s) for s in self.states for p in points]
        if prelude:
            blocks.insert(0, prelude)
        text = self.render(purpose, section, seed, "\n\n".join(blocks), self.sources())
        measures = [m for s in self.states for p in points for m in self.measure_names(p, s)]
        return Deck(name, self.cell, text, measures, self.devices, seed)

    def capacitance_deck(self, transition, seed):
        """Charge over swing on each input pin, one transient per pin, the others at their side levels."""
        vdd = self.vdd
        ramp = transition * self.ramp_scale
        blocks = []
        measures = []
        side = self.states[0].side
        pins = [p.lower() for p in self.config["capacitance_pins"]]
        for pin in pins:
            start, width = 1.0, 2.0
            fall_start = start + ramp + width
            block = [f"* {pin} charge over swing, transition {transition:g} ns"]
            for other in self.config["capacitance_pins"]:
                if other.lower() == pin:
                    block.append(f"alter @v{pin}[pulse] = [ 0 {vdd:g} {_ns(start)} {_ns(ramp)} {_ns(ramp)} {_ns(width)} {_ns(20 + 4 * ramp)} ]")
                else:
                    level = self.level(side.get(other, 0))
                    block.append(f"alter @v{other.lower()}[pulse] = [ {level:g} {level:g} {_ns(start)} 10p 10p 1n 100n ]")
            stop = fall_start + ramp + 1.0
            block.append(f"tran {_ns(min(ramp / 20, 0.005))} {_ns(stop)}")
            block.append(f"meas tran js_charge_{pin}_rise integ i(v{pin}) from={_ns(start)} to={_ns(start + ramp + 0.5)}")
            block.append(f"meas tran js_charge_{pin}_fall integ i(v{pin}) from={_ns(fall_start)} to={_ns(fall_start + ramp + 0.5)}")
            measures += [f"js_charge_{pin}_rise", f"js_charge_{pin}_fall"]
            blocks.append("\n".join(block))
        text = self.render("input capacitance, nominal", self.kit["nominal_section"], seed, "\n\n".join(blocks),
                           self.sources())
        return Deck(f"{self.cell}.capacitance", self.cell, text, measures, self.devices, seed)


def checked_divisor(value, where):
    # bool is an int in Python, and True would pass for 1
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ConfigError(f"{where} must be a positive integer, not {value!r}")
    return value


def sensitivity_step_divisor(samples_config):
    """The step divisor of the one-sigma decks, [sensitivity] step_divisor of samples.toml, 1 if absent."""
    value = samples_config.get("sensitivity", {}).get("step_divisor", 1)
    return checked_divisor(value, "sensitivity.step_divisor in samples.toml")


def cell_testbench(cell, kit):
    cells = load_config("cells.toml")
    if cell not in cells["cells"]:
        raise KeyError(f"cell {cell} is not in config/cells.toml")
    return Testbench(cell, kit, cells)


def nominal_decks(testbench, samples_config):
    """The full shipped grid, one deck per input transition, plus the unseen points, the pin charges and the
    training points off the grid."""
    section = testbench.kit["nominal_section"]
    seed = nominal_seed(samples_config)
    decks = []
    rows = testbench.grid["index_1"]
    for i in range(len(rows)):
        points = [p for p in grid_points(testbench.grid) if p.label.startswith(f"g{i}")]
        decks.append(testbench.deck(f"{testbench.cell}.nominal.row{i}", points, section, seed, f"nominal grid row {i}"))
    points = unseen_points(testbench.grid, samples_config["points"]["unseen"])
    decks.append(testbench.deck(f"{testbench.cell}.nominal.unseen", points, section, seed, "nominal unseen points"))
    decks.append(testbench.capacitance_deck(rows[len(rows) // 2], seed))
    # the fit subtracts the nominal value at each training point, also where a training value is off the grid
    off_grid = [p for p in training_grid(testbench, samples_config).points() if not p.label.startswith("g")]
    if off_grid:
        decks.append(testbench.deck(f"{testbench.cell}.nominal.training", off_grid, section, seed,
                                    "nominal training points off the grid"))
    return decks


def sample_deck(testbench, samples_config, set_name, seed):
    points = set_points(testbench, samples_config, set_name)
    section = testbench.kit["mismatch_section"]
    return testbench.deck(f"{testbench.cell}.{set_name}.{seed}", points, section, seed, f"{set_name} sample, seed {seed}")


def sample_decks(testbench, samples_config, set_name, seeds=None):
    seeds = set_seeds(samples_config, set_name) if seeds is None else seeds
    return [sample_deck(testbench, samples_config, set_name, seed) for seed in seeds]


def offset_decks(testbench, device, parameter, points, seed, nominal_readback):
    """A nominal deck over the points with one parameter of one device one sigma up, and one with it down.

    nominal_readback holds the value that the nominal deck reads back. The read-back after the offset
    lets the table check the z of each deck.
    """
    constants = testbench.kit["mismatch_constants"]
    section = testbench.kit["nominal_section"]
    key = f"{device.instance}.{parameter}"
    result = []
    for sign, tag in ((1, "up"), (-1, "down")):
        value = nominal_readback[key] + sign * parameter_sigma(device, parameter, constants)
        prelude = "* offset " + f"{key} by {sign:+d} sigma\n" + "\n".join(offset_lines(device, parameter, value))
        deck = testbench.deck(f"{testbench.cell}.sensitivity.{key}.{tag}", points, section, seed,
                              f"nominal, {key} {sign:+d} sigma", prelude=prelude)
        deck.parameter, deck.offset = key, sign
        result.append(deck)
    return result


def sensitivity_decks(testbench, samples_config, nominal_readback):
    """Per mismatch parameter, the up and down one-sigma decks over the fit's training points."""
    bench = testbench.stepped(sensitivity_step_divisor(samples_config))
    points = training_grid(bench, samples_config).points()
    seed = nominal_seed(samples_config)
    return [deck for device in bench.devices for parameter in READBACK[device.model][1]
            for deck in offset_decks(bench, device, parameter, points, seed, nominal_readback)]

"""Each arc timed in every mode with each group of each library copy perturbed in turn."""

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, NamedTuple

from .design import INSTANCE, TOP, launch_of, netlist, side_levels
from .formulas import CHECK_SIDES, FORMULAS, MATCH_TOLERANCE_NS, base_of, matching, own_figure, predictions
from .library import (SCALE, Arc, StaReadError, constraint_lvf, opensta_spelling, perturb, read, sigma_only,
                      single_cell, table_groups, timing_of, write)
from .opensta import (CHECK_PATHS, CHECK_SCRIPT, EDGES, MODES, MOVE_TOLERANCE_NS, SCRIPT, SIDES, moved,
                      parse_check_report, parse_report, run_sta)
from .tables import default_check_point, default_point, tables_of, zero_tables

COPIES = {
    "written": "as written",
    "sigma_only": "sigma-only",
}
# timed once in each mode and never perturbed, to tell a group OpenSTA does not read from one the design cannot see
CONTROLS = {
    "written_opensta": "as written, OpenSTA's spelling",
    "sigma_only_opensta": "sigma-only, OpenSTA's spelling",
}


class WrittenGroup(NamedTuple):
    cell: str
    arc: str
    group: str
    sigma_type: str


class Design(NamedTuple):
    launch: str
    settings: dict
    script: Path
    parse: Callable


@dataclass
class ArcRead:
    arc: Arc
    point: tuple
    levels: dict
    launch: str
    baselines: dict
    rows: list
    formulas: list
    warnings: dict
    held: dict
    vanished: dict = field(default_factory=dict)

    def used(self):
        """(group, sigma_type) -> set of (copy, mode) in which perturbing the group moved a figure."""
        use = {}
        for row in self.rows:
            key = (row["group"], row["sigma_type"])
            use.setdefault(key, set())
            if row["moved"]:
                use[key].add((row["copy"], row["mode"]))
        return use

    def warned(self):
        """(group, sigma_type) -> warnings that name the group or went away with it."""
        found = {}
        every = sorted({warning for copy in COPIES for warning in self.warnings.get(copy, [])})
        for key in self.used():
            pattern = re.compile(rf"(?<!\w){re.escape(key[0])}(?!\w)")
            hits = {warning for warning in every if pattern.search(warning)} | set(self.vanished.get(key, ()))
            if hits:
                found[key] = sorted(hits)
        return found

    def sides(self, sigma_type):
        if self.arc.check:
            return [CHECK_SIDES[self.arc.check]]
        return [sigma_type] if sigma_type else list(SIDES)

    def explained(self, key, copy, mode):
        """Formulas that give the group's own figure in the copy, both as timed and with the group doubled."""
        group, sigma_type = key
        quantity, edge = own_figure(group)
        if quantity is None:
            return []
        doubled = [row for row in self.rows if (row["copy"], row["group"], row["sigma_type"], row["mode"],
                                                row["perturbation"]) == (copy, group, sigma_type, mode, "x2")]
        common = None
        for side in self.sides(sigma_type):
            timed = [row for row in self.formulas if (row["copy"], row["mode"], row["side"], row["edge"],
                                                      row["quantity"]) == (copy, mode, side, edge, quantity)]
            column = f"{side}_{edge}_{quantity}_matches"
            if len(timed) != 1 or len(doubled) != 1 or column not in doubled[0]:
                return []
            names = set(timed[0]["matches"].split()) & set(doubled[0][column].split())
            common = names if common is None else common & names
        return [name for name in FORMULAS if name in common]


# Designs

def _delay_design(library, arc, folder, point, edges, quantile):
    settings = {"NETLIST": folder / "design.v", "TOP": TOP, "INSTANCE": INSTANCE, "RELATED": arc.related,
                "OUTPUT": arc.output, "LAUNCH": launch_of(library, arc), "TRANSITION": repr(point[0]),
                "LOAD": repr(point[1]), "EDGES": " ".join(edges), "QUANTILE": repr(quantile)}
    return Design(settings["LAUNCH"], settings, SCRIPT,
                  lambda text: parse_report(text, arc.related, arc.output, edges))


def _check_design(arc, folder, point, edges, quantile):
    settings = {"NETLIST": folder / "design.v", "TOP": TOP, "INSTANCE": INSTANCE, "RELATED": arc.related,
                "PIN": arc.output, "RELATED_TRANSITION": repr(point[0]), "PIN_TRANSITION": repr(point[1]),
                "EDGES": " ".join(edges), "CHECK": arc.check, "PATH_DELAY": CHECK_PATHS[arc.check],
                "QUANTILE": repr(quantile)}

    def parse(text):
        reading = parse_check_report(text, arc.related, arc.output, arc.check, edges)
        check_point_is_seen(reading, point)
        return reading

    return Design("clock", settings, CHECK_SCRIPT, parse)


def check_point_is_seen(reading, point):
    """The clock and data pins must see the point's transitions, or the design times another point."""
    for (check, edge), path in reading.paths.items():
        for name, seen, wanted in (("clock", path.clock_slew, point[0]), ("data", path.data_slew, point[1])):
            if abs(seen - wanted) > MATCH_TOLERANCE_NS:
                raise StaReadError(f"{check} {edge}: the {name} pin sees a transition of {seen} ns, not {wanted} ns")


def quantity_of(arc):
    return "constraint" if arc.check else "delay"


def figure_of(reading, arc, quantity, side, edge):
    if arc.check:
        return reading.paths[(arc.check, edge)].time
    return getattr(reading.paths[(side, edge)], quantity)


def quantities_of(arc):
    return ("constraint",) if arc.check else ("delay", "slew")


# One arc

def read_arc(library, arc, folder, point=None, quantile=3.0, modes=MODES):
    library = single_cell(library, arc.cell)
    tables = tables_of(library, arc)
    point = tuple(point or (default_check_point(tables) if arc.check else default_point(tables)))
    zero = zero_tables(tables, point, MOVE_TOLERANCE_NS)
    if zero:
        names = ", ".join(f"{name} {sigma_type}".strip() for name, sigma_type in zero)
        raise StaReadError(f"{arc.cell} {arc.name}: at {point} these tables are zero, so that their use cannot be "
                           f"decided there: {names}. Time another point.")
    quantity = quantity_of(arc)
    edges = [edge for edge in EDGES if (base_of(quantity, edge), "") in tables]
    if not edges:
        raise StaReadError(f"{arc.cell} {arc.name}: no {base_of(quantity, 'rise')} or {base_of(quantity, 'fall')} "
                           "table")
    levels = side_levels(library, arc)
    folder = Path(folder)
    (folder / "libraries").mkdir(parents=True, exist_ok=True)
    (folder / "design.v").write_text(netlist(library, arc, levels))
    if arc.check:
        design = _check_design(arc, folder, point, edges, quantile)
    else:
        design = _delay_design(library, arc, folder, point, edges, quantile)
    warnings = {copy: set() for copy in (*COPIES, *CONTROLS)}

    def time(copy, variant, tree):
        """Readings by mode, and the tables read back from the same text that OpenSTA reads."""
        text = write(tree)
        path = folder / "libraries" / f"{copy}.{variant}.lib"
        path.write_text(text)
        readings = {}
        for mode in modes:
            output = run_sta(dict(design.settings, LIBERTY=path, MODE=mode),
                             folder / "logs" / f"{copy}.{variant}.{mode}.log", design.script)
            reading = design.parse(output)
            if reading.mode != mode or abs(reading.quantile - quantile) > 1e-12:
                raise StaReadError(f"{copy} {variant}: OpenSTA ran mode {reading.mode} quantile {reading.quantile}, "
                                   f"not {mode} {quantile}")
            warnings[copy].update(reading.warnings)
            readings[mode] = reading
        return readings, tables_of(read(text), arc)

    baselines, formulas, rows, held, vanished = {}, [], [], {}, {}
    copies = {"written": library, "sigma_only": sigma_only(library, arc.cell)}
    for copy, tree in copies.items():
        baseline, copy_tables = time(copy, "timed", tree)
        baselines[copy] = baseline
        formulas += _formula_rows(copy, arc, baseline, copy_tables, quantile, point)
        held[copy] = table_groups(timing_of(tree, arc))
        for key in held[copy]:
            if copy == "sigma_only" and not key[0].startswith("ocv_sigma_"):
                continue
            for how in ("scale", "remove") if key[0].startswith("ocv_") else ("scale",):
                variant = f"{key[0]}{'_' + key[1] if key[1] else ''}.{how}"
                readings, variant_tables = time(copy, variant, perturb(tree, arc, key, how))
                rows += _use_rows(copy, arc, key, how, baseline, readings, variant_tables, quantile, point)
                if how == "remove":
                    gone = _vanished(baseline, readings)
                    if gone:
                        vanished.setdefault(key, set()).update(gone)

    if arc.check and constraint_lvf(timing_of(library, arc)):
        for control, tree in zip(CONTROLS, copies.values()):
            baseline, _ = time(control, "timed", opensta_spelling(tree, arc))
            baselines[control] = baseline
            # predicted from the tables under their written names, which hold the same values
            formulas += _formula_rows(control, arc, baseline, tables_of(tree, arc), quantile, point)

    result = ArcRead(arc, point, levels, design.launch, baselines, rows, formulas,
                     {copy: sorted(warnings[copy]) for copy in baselines}, held,
                     {key: sorted(found) for key, found in vanished.items()})
    check_nominal_is_seen(result, edges)
    check_copies_agree(result)
    return result


def normalized(warning):
    """A warning without its library path and line number, which differ between the copies."""
    return re.sub(r"line \d+", "line <n>", re.sub(r"\S+\.lib\b", "<library>", warning))


def _vanished(baseline, readings):
    """Warnings of the copy as timed that a removal took away."""
    gone = set()
    for mode, reading in readings.items():
        after = {normalized(warning) for warning in reading.warnings}
        gone |= {warning for warning in baseline[mode].warnings if normalized(warning) not in after}
    return gone


def _formula_rows(copy, arc, readings, tables, quantile, point):
    rows = []
    for mode, reading in readings.items():
        for (side_or_check, edge), path in reading.paths.items():
            side = CHECK_SIDES[side_or_check] if arc.check else side_or_check
            for quantity in quantities_of(arc):
                reported = figure_of(reading, arc, quantity, side, edge)
                predicted = predictions(tables, quantity, edge, side, quantile, *point)
                row = {"copy": copy, "cell": arc.cell, "arc": arc.name, "mode": mode, "side": side,
                       "edge": edge, "quantity": quantity, "reported_ns": reported}
                if arc.check:
                    key = f"rise clock {side} {edge}"
                    row.update(required_ns=path.required, slack_ns=path.slack,
                               required_moments=" ".join(f"{v:.9f}" for v in reading.required.get(key, [])[1:]))
                row["matches"] = " ".join(matching(reported, predicted))
                row.update({f"{name}_ns": predicted.get(name, "") for name in FORMULAS})
                rows.append(row)
    return rows


def _use_rows(copy, arc, key, how, baseline, readings, tables, quantile, point):
    rows = []
    for mode, reading in readings.items():
        names = moved(baseline[mode], reading)
        row = {"copy": copy, "cell": arc.cell, "arc": arc.name, "group": key[0], "sigma_type": key[1],
               "mode": mode, "perturbation": "x2" if how == "scale" else "removed", "moved": bool(names),
               "moved_figures": "; ".join(names)}
        for (side_or_check, edge), path in reading.paths.items():
            side = CHECK_SIDES[side_or_check] if arc.check else side_or_check
            if arc.check:
                row[f"{side}_{edge}_required_ns"] = path.required
                row[f"{side}_{edge}_slack_ns"] = path.slack
            for quantity in quantities_of(arc):
                reported = figure_of(reading, arc, quantity, side, edge)
                predicted = predictions(tables, quantity, edge, side, quantile, *point)
                row[f"{side}_{edge}_{quantity}_ns"] = reported
                row[f"{side}_{edge}_{quantity}_matches"] = " ".join(matching(reported, predicted))
        rows.append(row)
    return rows


def check_nominal_is_seen(result, edges):
    """Doubling cell_rise or rise_constraint must double the scalar figure.

    Otherwise the design does not time the written table.
    """
    base = result.baselines["written"].get("scalar")
    if base is None:
        return
    arc = result.arc
    quantity = quantity_of(arc)
    for edge in edges:
        group = base_of(quantity, edge)
        rows = [row for row in result.rows if (row["copy"], row["group"], row["mode"]) == ("written", group, "scalar")]
        for side in result.sides(""):
            expected = SCALE * figure_of(base, arc, quantity, side, edge)
            column = f"{side}_{edge}_{quantity}_ns"
            if len(rows) != 1 or abs(rows[0][column] - expected) > MATCH_TOLERANCE_NS:
                got = rows[0][column] if len(rows) == 1 else "no run"
                raise StaReadError(f"{arc.cell} {arc.name}: doubling {group} gave a {side} {quantity} of {got} ns, "
                                   f"not {expected} ns")


def check_copies_agree(result):
    """The copies differ only in LVF groups, so scalar mode must time them alike."""
    written = result.baselines["written"].get("scalar")
    if written is None:
        return
    for copy in (*list(COPIES)[1:], *CONTROLS):
        other = result.baselines.get(copy, {}).get("scalar")
        if other is None:
            continue
        names = moved(written, other)
        if names:
            label = COPIES.get(copy) or CONTROLS[copy]
            raise StaReadError(f"{result.arc.cell} {result.arc.name}: the {label} copy times differently in scalar "
                               f"mode: {'; '.join(names)}")


# Groups and signoff/pending

def unused_groups(reads):
    """Written groups that OpenSTA used in no copy and no mode, or warned about, by cell and arc."""
    unused = set()
    for result in reads:
        warned = result.warned()
        for (group, sigma_type), places in result.used().items():
            if not places or (group, sigma_type) in warned:
                unused.add(WrittenGroup(result.arc.cell, result.arc.name, group, sigma_type))
    return unused


def pending_problems(unused, pending):
    """Each unused group must stand in signoff/pending as scope:json:<group>, and only those."""
    wanted = {f"scope:json:{g.group}" for g in unused}
    listed = {key for key in pending if key.startswith("scope:json:")}
    problems = [f"{key} is used by OpenSTA in no copy and no mode, or warned about, and not in signoff/pending"
                for key in sorted(wanted - listed)]
    problems += [f"{key} stands in signoff/pending but OpenSTA uses that group" for key in sorted(listed - wanted)]
    return problems

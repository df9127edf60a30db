"""Each arc timed in every mode with each group of each library copy perturbed in turn."""

from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from .design import INSTANCE, TOP, launch_of, netlist, side_levels
from .formulas import FORMULAS, MATCH_TOLERANCE_NS, matching, own_figure, predictions
from .library import SCALE, Arc, StaReadError, perturb, read, sigma_only, single_cell, table_groups, timing_of, write
from .opensta import EDGES, MODES, SIDES, moved, parse_report, run_sta
from .tables import default_point, tables_of

COPIES = {
    "written": "as written",
    "sigma_only": "sigma-only",
}


class WrittenGroup(NamedTuple):
    cell: str
    arc: str
    group: str
    sigma_type: str


@dataclass
class ArcRead:
    arc: Arc
    transition: float
    load: float
    levels: dict
    launch: str
    baselines: dict
    rows: list
    formulas: list
    warnings: dict
    held: dict

    def used(self):
        """(group, sigma_type) -> set of (copy, mode) in which perturbing the group moved a figure."""
        use = {}
        for row in self.rows:
            key = (row["group"], row["sigma_type"])
            use.setdefault(key, set())
            if row["moved"]:
                use[key].add((row["copy"], row["mode"]))
        return use

    def explained(self, key, copy, mode):
        """Formulas that give the group's own delay or slew in the copy, both as timed and with the group doubled."""
        group, sigma_type = key
        quantity, edge = own_figure(group)
        if quantity is None:
            return []
        doubled = [row for row in self.rows if (row["copy"], row["group"], row["sigma_type"], row["mode"],
                                                row["perturbation"]) == (copy, group, sigma_type, mode, "x2")]
        common = None
        for side in [sigma_type] if sigma_type else SIDES:
            timed = [row for row in self.formulas if (row["copy"], row["mode"], row["side"], row["edge"],
                                                      row["quantity"]) == (copy, mode, side, edge, quantity)]
            column = f"{side}_{edge}_{quantity}_matches"
            if len(timed) != 1 or len(doubled) != 1 or column not in doubled[0]:
                return []
            names = set(timed[0]["matches"].split()) & set(doubled[0][column].split())
            common = names if common is None else common & names
        return [name for name in FORMULAS if name in common]


def read_arc(library, arc, folder, point=None, quantile=3.0, modes=MODES):
    library = single_cell(library, arc.cell)
    tables = tables_of(library, arc)
    transition, load = point or default_point(tables)
    for table in tables.values():
        table.at(transition, load)
    edges = [edge for edge in EDGES if (f"cell_{edge}", "") in tables]
    if not edges:
        raise StaReadError(f"{arc.cell} {arc.name}: no cell_rise or cell_fall table")
    levels = side_levels(library, arc)
    launch = launch_of(library, arc)
    folder = Path(folder)
    (folder / "libraries").mkdir(parents=True, exist_ok=True)
    (folder / "design.v").write_text(netlist(library, arc, levels))
    settings = {"NETLIST": folder / "design.v", "TOP": TOP, "INSTANCE": INSTANCE, "RELATED": arc.related,
                "OUTPUT": arc.output, "LAUNCH": launch, "TRANSITION": repr(transition), "LOAD": repr(load),
                "EDGES": " ".join(edges), "QUANTILE": repr(quantile)}
    warnings = {copy: set() for copy in COPIES}

    def time(copy, variant, tree):
        """Readings by mode, and the tables read back from the same text that OpenSTA reads."""
        text = write(tree)
        path = folder / "libraries" / f"{copy}.{variant}.lib"
        path.write_text(text)
        readings = {}
        for mode in modes:
            output = run_sta(dict(settings, LIBERTY=path, MODE=mode), folder / "logs" / f"{copy}.{variant}.{mode}.log")
            reading = parse_report(output, arc.related, arc.output, edges)
            if reading.mode != mode or abs(reading.quantile - quantile) > 1e-12:
                raise StaReadError(f"{copy} {variant}: OpenSTA ran mode {reading.mode} quantile {reading.quantile}, "
                                   f"not {mode} {quantile}")
            warnings[copy].update(reading.warnings)
            readings[mode] = reading
        return readings, tables_of(read(text), arc)

    baselines, formulas, rows, held = {}, [], [], {}
    point = (transition, load)
    for copy, tree in (("written", library), ("sigma_only", sigma_only(library, arc.cell))):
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
    result = ArcRead(arc, transition, load, levels, launch, baselines, rows, formulas,
                     {copy: sorted(found) for copy, found in warnings.items()}, held)
    check_nominal_is_seen(result, edges)
    check_copies_agree(result)
    return result


def _formula_rows(copy, arc, readings, tables, quantile, point):
    rows = []
    for mode, reading in readings.items():
        for (side, edge), path in reading.paths.items():
            for quantity in ("delay", "slew"):
                reported = getattr(path, quantity)
                predicted = predictions(tables, quantity, edge, side, quantile, *point)
                rows.append({"copy": copy, "cell": arc.cell, "arc": arc.name, "mode": mode, "side": side,
                             "edge": edge, "quantity": quantity, "reported_ns": reported,
                             "matches": " ".join(matching(reported, predicted)),
                             **{f"{name}_ns": predicted.get(name, "") for name in FORMULAS}})
    return rows


def _use_rows(copy, arc, key, how, baseline, readings, tables, quantile, point):
    rows = []
    for mode, reading in readings.items():
        names = moved(baseline[mode], reading)
        row = {"copy": copy, "cell": arc.cell, "arc": arc.name, "group": key[0], "sigma_type": key[1],
               "mode": mode, "perturbation": "x2" if how == "scale" else "removed", "moved": bool(names),
               "moved_figures": "; ".join(names)}
        for (side, edge), path in reading.paths.items():
            row[f"{side}_{edge}_delay_ns"] = path.delay
            row[f"{side}_{edge}_slew_ns"] = path.slew
            for quantity in ("delay", "slew"):
                predicted = predictions(tables, quantity, edge, side, quantile, *point)
                row[f"{side}_{edge}_{quantity}_matches"] = " ".join(matching(getattr(path, quantity), predicted))
        rows.append(row)
    return rows


def check_nominal_is_seen(result, edges):
    """Doubling cell_rise must double the scalar delay; otherwise the design does not time the written table."""
    base = result.baselines["written"].get("scalar")
    if base is None:
        return
    for edge in edges:
        rows = [row for row in result.rows
                if (row["copy"], row["group"], row["mode"]) == ("written", f"cell_{edge}", "scalar")]
        for side in SIDES:
            expected = SCALE * base.paths[(side, edge)].delay
            if len(rows) != 1 or abs(rows[0][f"{side}_{edge}_delay_ns"] - expected) > MATCH_TOLERANCE_NS:
                got = rows[0][f"{side}_{edge}_delay_ns"] if len(rows) == 1 else "no run"
                raise StaReadError(f"{result.arc.cell} {result.arc.name}: doubling cell_{edge} gave a {side} delay "
                                   f"of {got} ns, not {expected} ns")


def check_copies_agree(result):
    """The copies differ only in LVF groups, so scalar mode must time them alike."""
    written, reduced = result.baselines["written"].get("scalar"), result.baselines["sigma_only"].get("scalar")
    if written is None or reduced is None:
        return
    names = moved(written, reduced)
    if names:
        raise StaReadError(f"{result.arc.cell} {result.arc.name}: the sigma-only copy times differently in scalar "
                           f"mode: {'; '.join(names)}")


# Groups and signoff/pending

def unused_groups(reads):
    """Written groups that OpenSTA used in no copy and no mode, by cell and arc."""
    unused = set()
    for result in reads:
        for (group, sigma_type), places in result.used().items():
            if not places:
                unused.add(WrittenGroup(result.arc.cell, result.arc.name, group, sigma_type))
    return unused


def pending_problems(unused, pending):
    """Each group used in no copy and no mode must stand in signoff/pending as scope:json:<group>, and only those."""
    wanted = {f"scope:json:{g.group}" for g in unused}
    listed = {key for key in pending if key.startswith("scope:json:")}
    problems = [f"{key} is used by OpenSTA in no copy and no mode and not in signoff/pending"
                for key in sorted(wanted - listed)]
    problems += [f"{key} stands in signoff/pending but OpenSTA uses that group" for key in sorted(listed - wanted)]
    return problems


def pending_keys(path):
    if not Path(path).exists():
        raise StaReadError(f"{path} is missing")
    return {line.split()[0] for line in Path(path).read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")}

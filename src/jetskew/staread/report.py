"""The study's tables and its Markdown report."""

import csv

from .formulas import FORMULAS, MATCH_TOLERANCE_NS, own_figure
from .library import StaReadError
from .opensta import MODES, MOVE_TOLERANCE_NS
from .study import COPIES

INTRODUCTION = (
    "Each arc was timed alone: one instance of the cell, the related pin driven from a port with a clock "
    "(or an input delay), the output on a port with a load, at one point of the LVF slice. "
    "Every mode ran in its own `sta` process. The arc was timed on two copies of its cell's library, both written "
    "back by liberty-parser. The copy as written holds every group that jetskew writes. The sigma-only copy is the "
    "same library with every `ocv_std_dev_*`, `ocv_mean_shift_*` and `ocv_skewness_*` group taken out of each timing "
    "group of the cell, so that an arc keeps only its NLDM tables and its early and late `ocv_sigma_*` tables. "
    "In the copy as written each table group was doubled, and each LVF group removed, and the arc was timed again. "
    "In the sigma-only copy the same was done to each `ocv_sigma_*` group. A group counts as used in a copy and mode "
    "when either change moved a delay, slew or arrival moment that OpenSTA reports for the output "
    f"(by more than {MOVE_TOLERANCE_NS * 1e6:g} fs). Only a group used in no copy and no mode is listed as unused."
)


def write_csv(path, rows, fields=None):
    if not rows and not fields:
        raise StaReadError(f"nothing to write to {path}")
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields or list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def _ps(value):
    return f"{value * 1e3:.3f}"


def _places(read):
    return [(copy, mode) for copy in COPIES for mode in MODES if mode in read.baselines.get(copy, {})]


def use_table(read):
    places = _places(read)
    perturbed = {copy: {(row["group"], row["sigma_type"]) for row in read.rows if row["copy"] == copy}
                 for copy in COPIES}
    lines = ["| group | sigma type | " + " | ".join(f"{COPIES[copy]} {mode}" for copy, mode in places) + " |",
             "|---|---|" + "---|" * len(places)]
    for key, used in read.used().items():
        cells = []
        for copy, mode in places:
            if key not in read.held.get(copy, ()):
                cells.append("absent")
            elif key not in perturbed[copy]:
                cells.append("not perturbed")
            elif (copy, mode) not in used:
                cells.append("no")
            else:
                cells.append(" ".join(read.explained(key, copy, mode)) or "used")
        lines.append(f"| {key[0]} | {key[1]} | {' | '.join(cells)} |")
    return lines


def formula_tables(read):
    lines = ["| copy | mode | quantity | side | edge | reported | formulas that give it |",
             "|---|---|---|---|---|---|---|"]
    order = {(copy, mode): n for n, (copy, mode) in enumerate(_places(read))}
    for row in sorted(read.formulas, key=lambda r: (order[(r["copy"], r["mode"])], r["quantity"])):
        lines.append(f"| {COPIES[row['copy']]} | {row['mode']} | {row['quantity']} | {row['side']} | {row['edge']} "
                     f"| {_ps(row['reported_ns'])} | {row['matches'] or 'none'} |")
    lines += ["", "| copy | mode | formulas that give every delay and slew above that has LVF groups |",
              "|---|---|---|"]
    for copy, mode in order:
        common = None
        for row in read.formulas:
            if (row["copy"], row["mode"]) == (copy, mode) and any(
                    row[f"{name}_ns"] != "" for name in FORMULAS if name != "nominal"):
                names = set(row["matches"].split())
                common = names if common is None else common & names
        found = " ".join(name for name in FORMULAS if name in (common or ()))
        lines.append(f"| {COPIES[copy]} | {mode} | {found or 'none'} |")
    return lines


def removed_table(read):
    lines = []
    for row in read.rows:
        if row["perturbation"] != "removed" or not row["moved"]:
            continue
        quantity, edge = own_figure(row["group"])
        if quantity is None or f"late_{edge}_{quantity}_matches" not in row:
            continue
        late = row[f"late_{edge}_{quantity}_matches"] or "none"
        early = row[f"early_{edge}_{quantity}_matches"] or "none"
        lines.append(f"| {COPIES[row['copy']]} | {row['group']} | {row['sigma_type']} | {row['mode']} "
                     f"| {late} | {early} |")
    if not lines:
        return []
    return ["", "Removing one group moved these results. The formulas are those that give the group's own "
            "delay or slew from the remaining groups:", "",
            "| copy | removed group | sigma type | mode | late | early |", "|---|---|---|---|---|---|", *lines]


def arc_section(read):
    arc = read.arc
    side = ", ".join(f"{pin} = {level}" for pin, level in sorted(read.levels.items())) or "none"
    lines = [f"## {arc.cell} {arc.related} to {arc.output} ({arc.timing_type})", "",
             f"Point: input transition {read.transition:g} ns, load {read.load:g} pF. "
             f"Side pins held: {side}. Related pin launched by "
             f"{'a clock' if read.launch == 'clock' else 'an input delay'}.", "",
             "Where each group was used, with the formulas that give its own delay or slew both as timed and with "
             "the group doubled. A group marked used moved a result that no formula gives. Absent means that the "
             "copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.", ""]
    lines += use_table(read)
    lines += ["", "Delays and output slews that OpenSTA reported on each copy, in ps, "
              f"and the formulas that give them within {MATCH_TOLERANCE_NS * 1e6:g} fs:", ""]
    lines += formula_tables(read)
    lines += removed_table(read)
    lines += ["", "| copy | OpenSTA warnings in its runs |", "|---|---|"]
    lines += [f"| {COPIES[copy]} | {'; '.join(read.warnings.get(copy, [])) or 'none'} |" for copy in COPIES]
    return lines + [""]


def report(reads, unused, command, version, quantile, folder):
    lines = ["# OpenSTA read of the written Liberty groups", "",
             f"Made by `{command}` with OpenSTA {version}, quantile {quantile:g}. "
             f"The tables behind it are in `{folder}`.", "", INTRODUCTION, ""]
    for read in reads:
        lines += arc_section(read)
    lines += ["## Formulas", "", "q is the quantile, the sign is + for late and - for early.", "",
              "| name | formula |", "|---|---|"]
    lines += [f"| {name} | {text} |" for name, text in FORMULAS.items()]
    lines += ["", "## Groups used in no copy and no mode", ""]
    if unused:
        lines += ["| cell | arc | group | sigma type |", "|---|---|---|---|"]
        lines += [f"| {g.cell} | {g.arc} | {g.group} | {g.sigma_type} |" for g in sorted(unused)]
    else:
        lines.append("Every written group moved a result in at least one copy and mode.")
    lines += ["", "Constraint arcs were not timed. Only the one point above was timed for each arc.", ""]
    return "\n".join(lines)

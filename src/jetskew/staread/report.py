"""The study's tables and its Markdown report."""

import csv

from .formulas import CHECK_SIDES, FORMULAS, MATCH_TOLERANCE_NS, own_figure
from .library import OPENSTA_CONSTRAINT, StaReadError
from .opensta import MODES, MOVE_TOLERANCE_NS, SIDES
from .study import CONTROLS, COPIES

LABELS = {**COPIES, **CONTROLS}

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
    f"(by more than {MOVE_TOLERANCE_NS * 1e6:g} fs). A group used in no copy and no mode is listed as unused, and "
    "so is a group that OpenSTA warns about, by name or by a warning that goes away when the group is removed. "
    "The study stops on a table that is zero at the point, as neither change could show its use there."
)

CHECK_INTRODUCTION = (
    "Each setup and hold check was timed alone in the same way: one instance of the cell, the related pin on a port "
    "with a 2 ns clock, the constrained pin driven from a port with an input delay of 0 on that clock, and the "
    "outputs left open. Unless a point is given, it lies halfway between grid points, so that a table written as "
    "zero at a grid point still shows when doubled. A setup check is the max path and a hold check the min path to the constrained pin, "
    "read from its library setup or hold time line together with the required time and the slack, and "
    "`report_required -report_variance` gave the figures that OpenSTA keeps for the required time. The same two "
    "copies were made and perturbed, and a group counts as used when a change moved a setup or hold time, a required "
    "time, a slack or one of those figures. Where a check holds `ocv_*_constraint` groups, both copies were also "
    f"timed unperturbed with those groups renamed to `ocv_*{OPENSTA_CONSTRAINT}`, the name under which OpenSTA "
    "3.1.0 looks them up. These controls show whether the design sees a constraint LVF group that OpenSTA reads. "
    "They decide no group."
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


def _places(read, copies=COPIES):
    return [(copy, mode) for copy in copies for mode in MODES if mode in read.baselines.get(copy, {})]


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
    return lines + ["", "| copy | mode | formulas that give every delay and slew above that has LVF groups |",
                    "|---|---|---|"] + formula_summary(read, order)


def _moments(text):
    return f"[{', '.join(text.split())}]" if text else "none"


def check_tables(read):
    check = read.arc.check
    lines = [f"| copy | mode | edge | {check} time | required | slack | in brackets after the required time | "
             "formulas that give it |", "|---|---|---|---|---|---|---|---|"]
    order = {(copy, mode): n for n, (copy, mode) in enumerate(_places(read, LABELS))}
    for row in sorted(read.formulas, key=lambda r: order[(r["copy"], r["mode"])]):
        lines.append(f"| {LABELS[row['copy']]} | {row['mode']} | {row['edge']} | {_ps(row['reported_ns'])} "
                     f"| {_ps(row['required_ns'])} | {_ps(row['slack_ns'])} | {_moments(row['required_moments'])} "
                     f"| {row['matches'] or 'none'} |")
    return lines + ["", f"| copy | mode | formulas that give every {check} time above that has LVF groups |",
                    "|---|---|---|"] + formula_summary(read, order)


def formula_summary(read, order):
    lines = []
    for copy, mode in order:
        common = None
        for row in read.formulas:
            if (row["copy"], row["mode"]) == (copy, mode) and any(
                    row[f"{name}_ns"] != "" for name in FORMULAS if name != "nominal"):
                names = set(row["matches"].split())
                common = names if common is None else common & names
        if common is None:
            found = "no LVF group"
        else:
            found = " ".join(name for name in FORMULAS if name in common) or "none"
        lines.append(f"| {LABELS[copy]} | {mode} | {found} |")
    return lines


def removed_table(read):
    lines = []
    for row in read.rows:
        if row["perturbation"] != "removed" or not row["moved"]:
            continue
        quantity, edge = own_figure(row["group"])
        columns = [f"{side}_{edge}_{quantity}_matches" for side in SIDES]
        if quantity is None or not any(column in row for column in columns):
            continue
        late, early = ((row[column] or "none") if column in row else "" for column in columns)
        lines.append(f"| {COPIES[row['copy']]} | {row['group']} | {row['sigma_type']} | {row['mode']} "
                     f"| {late} | {early} |")
    if not lines:
        return []
    figure = f"{read.arc.check} time" if read.arc.check else "delay or slew"
    return ["", "Removing one group moved these results. The formulas are those that give the group's own "
            f"{figure} from the remaining groups:", "",
            "| copy | removed group | sigma type | mode | late | early |", "|---|---|---|---|---|---|", *lines]


def arc_section(read):
    arc = read.arc
    side = ", ".join(f"{pin} = {level}" for pin, level in sorted(read.levels.items())) or "none"
    first, second = read.point
    if arc.check:
        lines = [f"## {arc.cell} {arc.output} {arc.check} to {arc.related} ({arc.timing_type})", "",
                 f"Point: {arc.related} transition {first:g} ns, {arc.output} transition {second:g} ns. "
                 f"Side pins held: {side}.", ""]
        figure = f"{arc.check} time"
    else:
        lines = [f"## {arc.cell} {arc.related} to {arc.output} ({arc.timing_type})", "",
                 f"Point: input transition {first:g} ns, load {second:g} pF. "
                 f"Side pins held: {side}. Related pin launched by "
                 f"{'a clock' if read.launch == 'clock' else 'an input delay'}.", ""]
        figure = "delay or slew"
    lines += [f"Where each group was used, with the formulas that give its own {figure} both as timed and with "
              "the group doubled. A group marked used moved a result that no formula gives. Absent means that the "
              "copy does not hold the group, and the sigma-only copy perturbs only its `ocv_sigma_*` groups.", ""]
    lines += use_table(read)
    if arc.check:
        lines += ["", f"{arc.check.capitalize()} times, required times and slacks that OpenSTA reported on each copy, "
                  "in ps, with the figures that it printed in brackets after the required time, and the formulas "
                  f"that give the {arc.check} time within {MATCH_TOLERANCE_NS * 1e6:g} fs:", ""]
        lines += check_tables(read)
    else:
        lines += ["", "Delays and output slews that OpenSTA reported on each copy, in ps, "
                  f"and the formulas that give them within {MATCH_TOLERANCE_NS * 1e6:g} fs:", ""]
        lines += formula_tables(read)
    lines += removed_table(read)
    lines += ["", "| copy | OpenSTA warnings in its runs |", "|---|---|"]
    lines += [f"| {LABELS[copy]} | {'; '.join(read.warnings.get(copy, [])) or 'none'} |"
              for copy in LABELS if copy in read.warnings]
    return lines + [""]


def report(reads, unused, command, version, quantile, folder):
    lines = ["# OpenSTA read of the written Liberty groups", "",
             f"Made by `{command}` with OpenSTA {version}, quantile {quantile:g}. "
             f"The tables behind it are in `{folder}`.", "", INTRODUCTION, ""]
    if any(read.arc.check for read in reads):
        lines += [CHECK_INTRODUCTION, ""]
    for read in reads:
        lines += arc_section(read)
    sides = " and ".join(f"the {side} sigma for {check}" for check, side in CHECK_SIDES.items())
    lines += ["## Formulas", "", "q is the quantile, the sign is + for late and - for early. A setup or hold time "
              f"takes the + sign on both sides, with {sides}.", "", "| name | formula |", "|---|---|"]
    lines += [f"| {name} | {text} |" for name, text in FORMULAS.items()]
    lines += ["", "## Groups used in no copy and no mode", ""]
    if unused:
        warned = {(read.arc.cell, read.arc.name): read.warned() for read in reads}
        lines += ["| cell | arc | group | sigma type | why |", "|---|---|---|---|---|"]
        for g in sorted(unused):
            why = warned.get((g.cell, g.arc), {}).get((g.group, g.sigma_type))
            lines.append(f"| {g.cell} | {g.arc} | {g.group} | {g.sigma_type} | "
                         f"{'OpenSTA warns: ' + '; '.join(why) if why else 'moved nothing'} |")
    else:
        lines.append("Every written group moved a result in at least one copy and mode, and OpenSTA warned about "
                     "none.")
    lines += ["", "Only the one point above was timed for each arc and check.", ""]
    return "\n".join(lines)

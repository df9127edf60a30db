"""The study's tables, one Markdown file per arc and the report that sums them up."""

import csv

from .formulas import CHECK_SIDES, FORMULA_KINDS, FORMULAS, MATCH_TOLERANCE_NS, kind_of, own_figure
from .library import OPENSTA_CONSTRAINT, StaReadError
from .opensta import MODES, MOVE_TOLERANCE_NS, SIDES
from .study import CONTROLS, COPIES

LABELS = {**COPIES, **CONTROLS}

INTRODUCTION = (
    "Each arc was timed alone, one `sta` process per mode, on one instance of the cell with the related pin driven "
    "from a port by a clock or an input delay and the output on a port with a load. Two copies of the cell's library "
    "were timed, both written back by liberty-parser. The copy as written holds every group that jetskew writes. The "
    "sigma-only copy leaves out every `ocv_std_dev_*`, `ocv_mean_shift_*` and `ocv_skewness_*` group, so that an arc "
    "keeps only its NLDM tables and its early and late `ocv_sigma_*` tables. In the copy as written each table group "
    "was doubled and each LVF group removed in turn, and the arc was timed again. The sigma-only copy had the same "
    "done to its `ocv_sigma_*` groups. A group counts as used in a copy and mode when either change moved a delay, "
    "slew or arrival moment that OpenSTA reports for the output by more than "
    f"{MOVE_TOLERANCE_NS * 1e6:g} fs. A group that OpenSTA warns about, by name or with a warning that goes away "
    "when the group is removed, counts as unused. The study stops on a table that is zero at the point, because "
    "neither change could show its use there."
)

CHECK_INTRODUCTION = (
    "Each setup and hold check was timed the same way, with the related pin on a clock port, the constrained pin "
    "driven from a port with an input delay of 0 on that clock, and the outputs left open. Unless a point is given, "
    "it lies halfway between grid points, so that a table written as zero at a grid point still moves when doubled. "
    "A setup check is the max path and a hold check the min path to the constrained pin. A group counts as used when "
    "a change moved a setup or hold time, a required time, a slack or a figure that "
    "`report_required -report_variance` prints for the required time. Where a check holds `ocv_*_constraint` groups, "
    "both copies were also timed unperturbed with those groups renamed to "
    f"`ocv_*{OPENSTA_CONSTRAINT}`, the spelling that the OpenSTA binary looks up. These controls show whether the "
    "design would see a constraint LVF group that OpenSTA reads, and they decide no group."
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


def _names(found):
    return " ".join(name for name in FORMULAS if name in found)


def has_lvf(read):
    return any(kind_of(group) for group, _ in read.used())


def readings(read, lvf_only=None):
    """(copy, mode) -> the formulas that give every figure with LVF groups there, or None where no figure has any.

    An arc that holds no LVF group is judged on every figure instead.
    """
    if lvf_only is None:
        lvf_only = has_lvf(read)
    found = {}
    for place in _places(read, LABELS):
        common = None
        for row in read.formulas:
            lvf = any(row[f"{name}_ns"] != "" for name in FORMULAS if name != "nominal")
            if (row["copy"], row["mode"]) == place and (lvf or not lvf_only):
                names = set(row["matches"].split())
                common = names if common is None else common & names
        found[place] = common
    return found


def formula_summary(read, order):
    found = readings(read, lvf_only=True)
    lines = []
    for copy, mode in order:
        common = found.get((copy, mode))
        text = "no LVF group" if common is None else _names(common) or "none"
        lines.append(f"| {LABELS[copy]} | {mode} | {text} |")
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
        lines = [f"# {arc.cell} {arc.output} {arc.check} to {arc.related} ({arc.timing_type})", "",
                 f"Point: {arc.related} transition {first:g} ns, {arc.output} transition {second:g} ns. "
                 f"Side pins held: {side}.", ""]
        figure = f"{arc.check} time"
    else:
        lines = [f"# {arc.cell} {arc.related} to {arc.output} ({arc.timing_type})", "",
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
    return lines


def formulas_section():
    sides = " and ".join(f"the {side} sigma for {check}" for check, side in CHECK_SIDES.items())
    lines = ["## Formulas", "", "q is the quantile, and the sign is + for late and - for early. A setup or hold time "
             f"takes the + sign on both sides, with {sides}.", "", "| name | formula |", "|---|---|"]
    return lines + [f"| {name} | {text} |" for name, text in FORMULAS.items()]


def arc_file(read):
    return "\n".join(arc_section(read) + [""] + formulas_section() + [""])


# Copy by mode

# row order: delay arcs before checks, those with LVF groups first
CLASSES = ((False, True), (False, False), (True, True), (True, False))


def _count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def _class_label(number, check, lvf):
    return f"{_count(number, 'check' if check else 'delay arc')} {'with' if lvf else 'without'} LVF groups"


def classes(reads):
    grouped = {}
    for read in reads:
        grouped.setdefault((bool(read.arc.check), has_lvf(read)), []).append(read)
    return [(key, grouped[key]) for key in CLASSES if key in grouped]


def common_readings(members):
    """(copy, mode) -> the formula sets of every arc of the class that has figures to judge there."""
    found = {}
    for read in members:
        for place, names in readings(read).items():
            found.setdefault(place, [])
            if names is not None:
                found[place].append(names)
    return found


def _entry(sets):
    if not sets:
        return "no LVF group"
    common = set.intersection(*sets)
    if common:
        return " or ".join(FORMULAS[name] for name in FORMULAS if name in common)
    return "differs by arc" if any(sets) else "none of the formulas"


def copy_by_mode(reads):
    lines = ["| arcs | copy | " + " | ".join(MODES) + " |", "|---|---|" + "---|" * len(MODES)]
    for (check, lvf), members in classes(reads):
        found = common_readings(members)
        for copy in LABELS:
            holding = [read for read in members if copy in read.baselines]
            if not holding:
                continue
            entries = [_entry(found[(copy, mode)]) if (copy, mode) in found else "not timed" for mode in MODES]
            lines.append(f"| {_class_label(len(holding), check, lvf)} | {LABELS[copy]} | {' | '.join(entries)} |")
    return lines


# Groups used nowhere

def control_places(read, key):
    """Controls and modes whose every figure of the group's edge is given only by formulas that read its kind."""
    group, sigma_type = key
    kind = kind_of(group)
    quantity, edge = own_figure(group)
    if kind is None or quantity is None:
        return ""
    found = {}
    for control, copy in zip(CONTROLS, COPIES):
        for mode in MODES:
            rows = [row for row in read.formulas
                    if (row["copy"], row["mode"], row["edge"], row["quantity"]) == (control, mode, edge, quantity)
                    and sigma_type in ("", row["side"])]
            if rows and all(row["matches"] and all(kind in FORMULA_KINDS[name] for name in row["matches"].split())
                            for row in rows):
                found.setdefault(COPIES[copy], []).append(mode)
    return ", ".join(f"{label} {' and '.join(modes)}" for label, modes in found.items())


def why_unused(read, key):
    warned = read.warned().get(key) if read else None
    if warned:
        return "OpenSTA warns: " + "; ".join(warned)
    places = control_places(read, key) if read else ""
    if places:
        respelt = key[0].removesuffix("_constraint") + OPENSTA_CONSTRAINT
        return f"moved nothing, read when renamed to `{respelt}` ({places})"
    return "moved nothing"


def unused_table(reads, unused):
    by_arc = {(read.arc.cell, read.arc.name): read for read in reads}
    grouped = {}
    for found in sorted(unused):
        why = why_unused(by_arc.get((found.cell, found.arc)), (found.group, found.sigma_type))
        grouped.setdefault((found.cell, found.group, found.sigma_type, why), []).append(found.arc)
    lines = ["| cell | group | sigma type | arcs | why |", "|---|---|---|---|---|"]
    for (cell, group, sigma_type, why), names in sorted(grouped.items()):
        lines.append(f"| {cell} | {group} | {sigma_type} | {', '.join(names)} | {why} |")
    return lines


# One line per arc

def _point(read):
    first, second = read.point
    if read.arc.check:
        return f"{read.arc.related} {first:g} ns, {read.arc.output} {second:g} ns"
    return f"{first:g} ns, {second:g} pF"


def verdict(read, unused, tabled):
    total = len(read.used())
    left = sum(1 for found in unused if (found.cell, found.arc) == (read.arc.cell, read.arc.name))
    differ = []
    for place, names in readings(read).items():
        sets = tabled.get(place, [])
        if names is not None and sets and names != set.intersection(*sets):
            differ.append(f"{_names(names) or 'none'} in {LABELS[place[0]]} {place[1]}")
    warnings = {warning for found in read.warnings.values() for warning in found}
    return ", ".join([f"{total - left} of {total} groups used",
                      "readings as in copy by mode" if not differ else "readings " + " and ".join(differ),
                      _count(len(warnings), "OpenSTA warning") if warnings else "no warning"])


def arc_lines(reads, unused):
    lines = ["| cell | arc | timing type | point | side pins held | verdict |", "|---|---|---|---|---|---|"]
    tabled = {}
    for _, members in classes(reads):
        found = common_readings(members)
        tabled.update({(read.arc.cell, read.arc.name): found for read in members})
    for read in reads:
        side = ", ".join(f"{pin} = {level}" for pin, level in sorted(read.levels.items())) or "none"
        lines.append(f"| {read.arc.cell} | {read.arc.name} | {read.arc.timing_type} | {_point(read)} | {side} "
                     f"| {verdict(read, unused, tabled[(read.arc.cell, read.arc.name)])} |")
    return lines


def report(reads, unused, command, version, quantile, folder):
    checks = sum(1 for read in reads if read.arc.check)
    cells = len({read.arc.cell for read in reads})
    lines = ["# OpenSTA read of the written Liberty groups", "",
             f"`{command}` timed {_count(len(reads) - checks, 'delay arc')} and "
             f"{_count(checks, 'setup and hold check')} of {_count(cells, 'cell')} in OpenSTA {version} at a "
             f"quantile of {quantile:g}. The tables of each arc are in `{folder}/<cell>.<arc>.md`, next to its CSV "
             "files.", "",
             "## Copy by mode", "",
             "Each entry names the formulas (listed under Formulas) that give, within "
             f"{MATCH_TOLERANCE_NS * 1e6:g} fs, all the delays, slews and setup or hold times with LVF groups on "
             "the arcs of its row. Arcs without LVF groups are judged on all their figures.", "",
             *copy_by_mode(reads), ""]
    if any(control in read.baselines for read in reads for control in CONTROLS):
        lines += [f"The copies with OpenSTA's spelling are controls, timed with the `ocv_*_constraint` groups renamed "
                  f"to `ocv_*{OPENSTA_CONSTRAINT}`. They decide no group.", ""]
    lines += ["## Groups used in no copy and no mode", ""]
    if unused:
        lines += ["The study fails unless each of these groups stands in `signoff/pending` as "
                  "`scope:json:<group>`, and no other group does.", "", *unused_table(reads, unused)]
    else:
        lines.append("Every written group moved a result in at least one copy and mode, and OpenSTA warned about "
                     "none.")
    lines += ["", "## Arcs", "",
              "Each arc was timed at one point, given as the input transition and load of a delay arc or the "
              "related and constrained pin transitions of a check.", "", *arc_lines(reads, unused), ""]
    lines += formulas_section()
    lines += ["", "## Method", "", INTRODUCTION, ""]
    if checks:
        lines += [CHECK_INTRODUCTION, ""]
    return "\n".join(lines)

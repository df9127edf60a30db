"""Per-cell reports of the moments, the fit and setup and hold, the histograms, and the README's figures."""

import json
from pathlib import Path

import numpy as np
import pandas as pd

from ..checks.between_points import BOUND_PCT, BOUND_PS
from ..config import BUILD, ROOT
from ..checks.fit import BOUNDS, DRAWS_SHARE, INTERPOLATION_SHARE, NOISE_SHARE
from ..config import load_config
from ..decks import search
from ..decks.constraint import HISTORY_MOVE, chosen_nominal, polarity_choice
from ..runs.dataset import TRANSIENTS, data_path
from ..stats.moments import BOOTSTRAP_RESAMPLES, BOOTSTRAP_SEED, finite_array, sample_moments

SHARES = {0.25: "a quarter", 0.2: "a fifth", 1 / 3: "a third", 0.5: "half"}


def _ps(value):
    return f"{value * 1e3:.2f}"


def _se(value, error, scale=1e3, digits=2):
    return f"{value * scale:.{digits}f} ± {error * scale:.{digits}f}"


def _bound():
    return f"{BOUND_PCT:g}% or {BOUND_PS:g} ps"


def cell_report(cell, corner, moments, off_grid, reference, moment_list, capacitances, sections, states=(),
                lvf_errors=None, cell_fit=None, fit_origin=None, draws=None):
    failed = int((reference["failures"] != "").sum())
    lines = [
        f"# {cell} at {corner}: clock to output moments",
        "",
        f"From {len(reference)} reference samples in `{data_path(corner, 'reference', cell).relative_to(ROOT)}` (seeds "
        f"{int(reference['seed'].min())} to {int(reference['seed'].max())}), {failed} failed.",
        f"Nominal values come from the `{sections[0]}` section and samples from `{sections[1]}` of the kit's combined "
        "model library.",
        "Times are in ps. Skewness is G1. A figure written as x ± e carries its standard error e: s / sqrt(n) for "
        f"the mean shift, and for the others the bootstrap's ({BOOTSTRAP_RESAMPLES} resamples, numpy seed "
        f"{BOOTSTRAP_SEED}).",
        "",
        *(["## Side states", "", *(f"- {line}" for line in states), "", "## Moments", ""] if states else []),
        "| arc | quantity | edge | point | transition (ns) | load (pF) | nominal | mean | mean shift | std dev | skewness | early sigma | late sigma |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in moments.itertuples():
        if row.failed:
            lines.append(f"| {row.arc} | {row.quantity} | {row.edge} | {row.point} | {row.transition:g} | {row.load:g} "
                         f"| {row.failed} samples failed | | | | | | |")
            continue
        early = _se(row.early_sigma, row.early_sigma_se) if row.early_sigma == row.early_sigma else "refused"
        late = _se(row.late_sigma, row.late_sigma_se) if row.late_sigma == row.late_sigma else "refused"
        lines.append(f"| {row.arc} | {row.quantity} | {row.edge} | {row.point} | {row.transition:g} | {row.load:g} "
                     f"| {_ps(row.nominal)} | {_ps(row.mean)} | {_se(row.mean_shift, row.mean_shift_se)} "
                     f"| {_se(row.std_dev, row.std_dev_se)} | {_se(row.skewness, row.skewness_se, 1, 3)} "
                     f"| {early} | {late} |")
    lines += ["", "## Off-grid check", "",
              "Nominal tables interpolated bilinearly at points that no table holds, against direct nominal runs there.",
              f"The bound is {_bound()}, whichever is larger.", "",
              "| point | transition (ns) | load (pF) | quantity | edge | direct | table | error (ps) | error (%) | result |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for row in off_grid.to_dict("records"):
        lines.append(f"| {row['point']} | {row['transition']:g} | {row['load']:g} | {row['quantity']} | {row['edge']} "
                     f"| {_ps(row['direct_ns'])} | {_ps(row['table_ns'])} | {row['error_ps']:+.2f} "
                     f"| {row['error_pct']:+.2f} | {'pass' if row['pass'] else 'miss'} |")
    if lvf_errors is not None:
        lines += ["", "## LVF between grid points", "",
                  "The LVF tables hold the slice points only. Interpolated bilinearly at the unseen points, they are "
                  f"compared with the moments of the same {len(reference)} samples measured there. The bound is "
                  f"{_bound()}, whichever is larger. Skewness has no time bound and is shown without a result.", "",
                  "| point | quantity | edge | figure | direct | table | error (ps) | error (%) | result |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for row in lvf_errors.to_dict("records"):
            if row["gated"]:
                lines.append(f"| {row['point']} | {row['quantity']} | {row['edge']} | {row['figure']} "
                             f"| {_se(row['direct'], row['direct_se'])} | {_ps(row['table'])} | {row['error_ps']:+.2f} "
                             f"| {row['error_pct']:+.1f} | {'pass' if row['pass'] else 'miss'} |")
            else:
                lines.append(f"| {row['point']} | {row['quantity']} | {row['edge']} | {row['figure']} "
                             f"| {_se(row['direct'], row['direct_se'], 1, 3)} | {row['table']:.3f} | | | |")
    if cell_fit is not None:
        lines += fit_section(cell_fit, fit_origin, len(reference), draws)
    lines += ["", "## Input capacitance", "", "| pin | rise (pF) | fall (pF) |", "|---|---|---|"]
    for pin, (rise, fall) in capacitances.items():
        lines.append(f"| {pin} | {rise:.6f} | {fall:.6f} |")
    return "\n".join(lines) + "\n"


def _figure(value, figure):
    return f"{value:.3f}" if figure == "skewness" else f"{value:.2f}"


def _crossval_cell(choice, figure):
    digits = 3 if figure == "skewness" else 2
    return f"{choice[f'cv_{figure}']:+.{digits}f} at {choice[f'cv_{figure}_point']}"


def fit_section(cell_fit, origin, reference_count, draws_count):
    """Choice of the interpolation, sizing and the two gates of the sensitivity fit (use case 2)."""
    drawn = f"{draws_count:,}"
    choice, crossval, sizing = cell_fit.choice, cell_fit.crossval, cell_fit.sizing
    limits = {f: BOUNDS[f] * INTERPOLATION_SHARE * (1 if f == "skewness" else 1e3) for f in BOUNDS}
    lines = ["", "## Sensitivity fit", "", origin, "",
             "### Choice of the interpolation", "",
             "Leave-one-position-out cross-validation on the training points alone: each inner training row and "
             "column is left out in turn, the fits at the other training points are carried to it, and its "
             "moments are compared with those of its own fit. Every candidate (what is carried, the surface and "
             "the axes' scale) is scored and the one with the least worst share of its limit is taken. The limit is "
             f"{SHARES[INTERPOLATION_SHARE]} of the bound ({limits['std_dev']:.1f} ps on mean shift and std dev, "
             f"{limits['skewness']:.1f} on skewness), and the fit's noise, the residual over the square root of the "
             f"training count, may take {SHARES[NOISE_SHARE]} (design review U2). The gates below ran after the choice. "
             "The worst left-out point of each figure:", "",
             "| arc | quantity | edge | chosen | mean shift (ps) | std dev (ps) | skewness | noise (ps) | result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in choice.to_dict("records"):
        key = (row["arc"], row["quantity"], row["edge"])
        reason = cell_fit.excluded.get(key, "")
        split = "miss" if reason.startswith(("cross-validation", "fit noise")) else "pass"
        lines.append(f"| {row['arc']} | {row['quantity']} | {row['edge']} | {row['anchor']}, {row['surface']}, "
                     f"{row['axes']} axes | {_crossval_cell(row, 'mean_shift')} | {_crossval_cell(row, 'std_dev')} "
                     f"| {_crossval_cell(row, 'skewness')} | {row['noise_ps']:.3f} at {row['noise_point']} | {split} |")
    shares = crossval.assign(share=crossval["error"].abs() / crossval["limit"])
    worst = shares.groupby(["anchor", "surface", "axes", "arc", "quantity", "edge"], sort=False)["share"].max()
    per_candidate = worst.groupby(level=[0, 1, 2], sort=False).agg(["max", lambda v: int((v <= 1).sum()), "size"])
    lines += ["", "Every candidate over the cell's arcs, as the worst share of the limit (1 is the limit):", "",
              "| carried | surface | axes | arcs within the limit | worst share |", "|---|---|---|---|---|"]
    for (anchor, surface, axes), row in per_candidate.iterrows():
        lines.append(f"| {anchor} | {surface} | {axes} | {int(row.iloc[1])} of {int(row.iloc[2])} | {row.iloc[0]:.2f} |")
    lines += ["", "`linear` carries the linear terms of the one-sigma decks at the training points plus the fitted "
              "corrections, and `none` the fitted coefficients alone.", "",
              "### Fits at the training points", "",
              "Per arc, the fits of the chosen model: the kept quadratic parameters are the fewest that keep the "
              f"leave-one-out residual over the square root of the training count within {SHARES[NOISE_SHARE]} of the "
              f"{BOUNDS['std_dev'] * 1e3:g} ps bound (residual at most {sizing['limit_ps'].iloc[0]:.2f} ps).", "",
              "| arc | quantity | edge | points | rule met | largest residual (ps) | quadratic parameters there |",
              "|---|---|---|---|---|---|---|"]
    for row in choice.to_dict("records"):
        own = sizing[(sizing["arc"] == row["arc"]) & (sizing["quantity"] == row["quantity"])
                     & (sizing["edge"] == row["edge"]) & (sizing["anchor"] == row["anchor"])]
        largest = own.loc[own["cv_residual_ps"].idxmax()]
        lines.append(f"| {row['arc']} | {row['quantity']} | {row['edge']} | {len(own)} | {int(own['rule_met'].sum())} "
                     f"| {largest['cv_residual_ps']:.3f} at {largest['point']} | {largest['quadratic']} |")
    lines += ["", "### Paired gate", "",
              f"The fit at each reference sample's own z, with the residual variance added, against the {reference_count} direct "
              "values at the points that no training sample measured. Direct figures carry their standard error. "
              f"The {drawn}-draw prediction is shown beside and is not gated against the direct figure.", "",
              f"| arc | quantity | edge | point | figure | direct | fitted (paired) | {drawn} draws | error | bound | result |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in cell_fit.paired.to_dict("records"):
        digits = 3 if row["figure"] == "skewness" else 2
        lines.append(f"| {row['arc']} | {row['quantity']} | {row['edge']} | {row['point']} | {row['figure']} "
                     f"| {row['reference']:.{digits}f} ± {row['direct_se']:.{digits}f} | {_figure(row['value'], row['figure'])} "
                     f"| {_figure(row['draws'], row['figure'])} | {row['error']:+.{digits + 1}f} "
                     f"| {_figure(row['bound'], row['figure'])} | {'pass' if row['pass'] else 'miss'} |")
    draws = cell_fit.draws
    ratio = draws["error"].abs() / draws["bound"]
    worst = draws.loc[ratio.groupby([draws["arc"], draws["quantity"], draws["edge"]]).idxmax().to_numpy()]
    lines += ["", "### Draws gate", "",
              f"The {drawn}-draw mean shift, std dev and skewness against the fitted quadratic's exact moments, at every "
              f"point of the full grid and the unseen points, within {SHARES[DRAWS_SHARE]} of the bound. {int(draws['pass'].sum())} "
              f"of {len(draws)} comparisons pass; the worst per arc, quantity and edge:", "",
              f"| arc | quantity | edge | point | figure | exact | {drawn} draws | error | bound | result |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for row in worst.to_dict("records"):
        lines.append(f"| {row['arc']} | {row['quantity']} | {row['edge']} | {row['point']} | {row['figure']} "
                     f"| {_figure(row['reference'], row['figure'])} | {_figure(row['value'], row['figure'])} "
                     f"| {row['error']:+.4f} | {row['bound']:.3f} | {'pass' if row['pass'] else 'miss'} |")
    if cell_fit.excluded:
        lines += ["", "Arcs whose fit misses are left out of the fitted table and stand in `signoff/pending`:", ""]
        lines += [f"- {arc} {quantity} {edge}: {reason}" for (arc, quantity, edge), reason in sorted(cell_fit.excluded.items())]
    return lines


def fit_grid_report(cell, corner, table, origin, quantities=("delay",)):
    """The fitted moments on the full grid as 7 by 7 tables, transitions down and loads across."""
    lines = [f"# {cell} at {corner}: fitted moments on the full grid", "", origin, "",
             "Rows are the clock transition (ns) and columns the output load (pF).", ""]
    for (arc, quantity, edge), rows in table.groupby(["arc", "quantity", "edge"], sort=True):
        if quantity not in quantities:
            continue
        grid = rows[rows["point"].str.startswith("g")]
        transitions = sorted(grid["transition"].unique())
        loads = sorted(grid["load"].unique())
        for column, title, digits in (("mean_shift_ps", "mean shift", 2), ("std_dev_ps", "std dev", 2),
                                      ("skewness", "skewness", 3)):
            lines += [f"## {arc} {quantity} {edge}: {title}", "",
                      "| transition \\ load | " + " | ".join(f"{c:g}" for c in loads) + " |",
                      "|---" * (len(loads) + 1) + "|"]
            for transition in transitions:
                values = grid[grid["transition"] == transition].sort_values("load")[column]
                lines.append(f"| {transition:g} | " + " | ".join(f"{v:.{digits}f}" for v in values) + " |")
            lines.append("")
    return "\n".join(lines)


CONSTRAINT_GOAL = "kit_median_error_tt_constraints_pct"


def figures_table(cells, corner, build, data_frames, signoff_report):
    """README rows per cell: samples, failed runs, worst nominal and LVF error between points, and the kit median."""
    lines = ["| cell | arc | samples | failed runs | LVF points | nominal between points, worst | "
             "LVF between points, worst | LVF tables left out |",
             "|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        reference = data_frames[cell]
        failed = int((reference["failures"] != "").sum())
        off_grid = pd.read_csv(build / "moments" / corner / f"{cell}.off_grid.csv")
        lvf = pd.read_csv(build / "moments" / corner / f"{cell}.lvf_off_grid.csv")
        moments = pd.read_csv(build / "moments" / corner / f"{cell}.csv")
        worst = off_grid.loc[(off_grid["error_ps"].abs() / off_grid["bound_ps"]).idxmax()]
        gated = lvf[lvf["gated"].astype(bool)]
        closest = gated.loc[(gated["error_ps"].abs() / gated["bound_ps"]).idxmax()]
        misses = gated[~gated["pass"].astype(bool)]
        left_out = sorted({f"{r.quantity} {r.edge}" for r in misses.itertuples()})
        points = moments[(moments.quantity == "delay") & (moments.edge == "rise")]
        shape = f"{points['transition'].nunique()} by {points['load'].nunique()}"
        lines.append(
            f"| {cell.split('__')[-1]} | {moments['arc'].iloc[0]} | {len(reference)} | {failed} | {shape} "
            f"| {worst['error_ps']:+.2f} ps ({worst['error_pct']:+.2f}%) at {worst['point']}, "
            f"{worst['quantity']} {worst['edge']}, bound {worst['bound_ps']:.2f} ps "
            f"| {closest['error_ps']:+.2f} ps at {closest['point']}, {closest['quantity']} {closest['edge']} "
            f"{closest['figure']}, bound {closest['bound_ps']:.2f} ps | {', '.join(left_out) or 'none'} |")
    report = json.loads(Path(signoff_report).read_text())
    item = report["checks"]["reference"]["items"][0]
    goal = [g for g in report["checks"]["goals"]["items"] if g["name"] == CONSTRAINT_GOAL]
    if len(goal) != 1:
        raise KeyError(f"{signoff_report}: no goal {CONSTRAINT_GOAL}")
    lines += ["", f"Kit median error from `signoff run` ({report['name']}, {report['verdict']}): {item['text']}. "
              f"The constraint tables against the kit's, a goal of the same run: {goal[0]['text']} "
              f"({goal[0]['status']})."]
    return "\n".join(lines)


def fit_figures_table(cells, corner, build):
    """README rows per arc: the chosen interpolation and its cross-validation, the worst paired error of each
    figure, and the worst draws error against its bound."""
    lines = ["| cell | arc | quantity | edge | chosen | cross-validation, worst share of half the bound "
             "| mean shift, worst (ps) | std dev, worst (ps) | skewness, worst | draws, worst share of bound | result |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        paired = pd.read_csv(build / "fit" / corner / f"{cell}.paired.csv")
        draws = pd.read_csv(build / "fit" / corner / f"{cell}.draws.csv")
        choice = pd.read_csv(build / "fit" / corner / f"{cell}.choice.csv")
        for (arc, quantity, edge), rows in paired.groupby(["arc", "quantity", "edge"], sort=True):
            chosen = choice[(choice["arc"] == arc) & (choice["quantity"] == quantity) & (choice["edge"] == edge)]
            if len(chosen) != 1:
                raise KeyError(f"{cell}: {len(chosen)} choice rows for {arc} {quantity} {edge}")
            chosen = chosen.iloc[0]
            cells_text = []
            for figure, digits in (("mean_shift", 2), ("std_dev", 2), ("skewness", 3)):
                own = rows[rows["figure"] == figure]
                worst = own.loc[own["error"].abs().idxmax()]
                cells_text.append(f"{worst['error']:+.{digits}f} at {worst['point']}")
            mine = draws[(draws["arc"] == arc) & (draws["quantity"] == quantity) & (draws["edge"] == edge)]
            share = (mine["error"].abs() / mine["bound"]).max()
            split = chosen["share"] <= 1 and chosen["noise_ps"] <= chosen["noise_limit_ps"]
            result = "pass" if split and rows["pass"].all() and mine["pass"].all() else "miss"
            lines.append(f"| {cell.split('__')[-1]} | {arc} | {quantity} | {edge} | {chosen['anchor']}, "
                         f"{chosen['surface']}, {chosen['axes']} | {chosen['share']:.2f} | " + " | ".join(cells_text)
                         + f" | {share:.2f} | {result} |")
    return "\n".join(lines)


def budget(reference):
    """Transients per search and core-seconds per sample of a reference set."""
    counts = reference[[c for c in reference.columns if c.endswith(TRANSIENTS)]].to_numpy(float)
    seconds = reference["core_seconds"].to_numpy(float)
    return {"samples": len(reference), "searches": int(np.isfinite(counts).sum()),
            "transients_mean": float(np.nanmean(counts)), "transients_worst": int(np.nanmax(counts)),
            "transients_p99": float(np.nanpercentile(counts, 99)),
            "core_seconds_mean": float(seconds.mean()), "core_seconds_total": float(seconds.sum())}


STORED = {"old": "what the old level stores", "inverse": "the inverse of what the old level stores",
          None: "the one value the pin decides"}
HISTORY = {"held": "GATE at its old level through the earlier clock cycle",
           "moved": f"GATE at the other level through the earlier clock rise and at its old level from "
                    f"{HISTORY_MOVE * 1e9:g} ns after it"}
LVF_FIGURES = (("std_dev", "Std dev (ps)"), ("mean_shift", "Mean shift (ps)"), ("skewness", "Skewness"),
               ("early_sigma", "Early sigma (ps)"), ("late_sigma", "Late sigma (ps)"))
NO_REFERENCE = "No reference set yet, so no moments and no LVF tables are written for this pin."


def constraint_report(cell, corner, pins):
    """The committed setup and hold report: per pin the nominal tables and, where sampled, one table per LVF figure."""
    detail = BUILD / "reports" / corner / f"{cell}.constraints.md"
    lines = [f"# {cell} at {corner}: setup and hold", "", *_opening(pins), "", _definition(), "",
             f"Every point's moments, both polarities at every point and every LVF comparison between points are in "
             f"`{detail.relative_to(ROOT)}`, written by the views and not committed."]
    for pin in pins:
        lines += _pin_nominal(cell, corner, pin)
        if pin["reference"] is None:
            lines += [NO_REFERENCE, ""]
            continue
        lines += [_reference_line(cell, corner, pin), "", *_lvf_summary(pin), *_lvf_figures(pin),
                  _search_cost(pin["reference"]), ""]
    return "\n".join(lines).rstrip() + "\n"


def constraint_detail(cell, corner, pins):
    """The long form under build/: every point's moments, both polarities at every point and every LVF row."""
    committed = Path("reports") / corner / f"{cell}.constraints.md"
    lines = [f"Detail of `{committed}`, written with the views under build/ and not committed.", "",
             f"# {cell} at {corner}: setup and hold", "", _definition()]
    for pin in pins:
        lines += _pin_nominal(cell, corner, pin)
        lines += _both_polarities(pin["bench"], pin["nominal"])
        if pin["reference"] is None:
            lines += [NO_REFERENCE, ""]
            continue
        lines += [_reference_line(cell, corner, pin), "", *_moment_rows(pin), *_lvf_rows(pin["lvf_errors"]), "",
                  f"LVF tables left out: {', '.join(_left_out(pin)) or 'none'}.", "",
                  _search_cost(pin["reference"]), ""]
    return "\n".join(lines).rstrip() + "\n"


def _definition():
    lattice, _ = search.limits(load_config("constraints.toml"))
    return ("From the committed nominal searches and reference samples named below. A setup or "
            "hold time is the least offset of the constrained pin's 50% crossing from the related clock's at which the "
            "cell still does what the value it acts on asks, by the criterion of the README (Setup and hold), as the least "
            f"passing multiple of {lattice * 1e12:g} ps. Times are in ps, rows are the related pin's transition and columns "
            "the constrained pin's, in ns. Where a pin has more than one polarity (levels of its side pins, the value "
            "the output holds, or a clock gate's GATE history), each table takes the larger value.")


def _tables(pin):
    return [(arc.check, edge, table) for arc in pin["arcs"] for edge, table in arc.moments.items()]


def _left_out(pin):
    return [f"{check} {edge}" for check, edge, table in _tables(pin) if not table.complete]


def worst_lvf(errors, check=None, edge=None):
    """The gated LVF row with the largest error against its bound, of one check and edge or of the whole pin."""
    rows = errors[errors["gated"].astype(bool)]
    if check is not None:
        rows = rows[(rows["quantity"] == check) & (rows["edge"] == edge)]
    if rows.empty:
        return None
    return rows.loc[(rows["error_ps"].abs() / rows["bound_ps"]).idxmax()].to_dict()


def _worst_text(row):
    if row is None:
        return "none checked"
    return (f"{row['quantity']} {row['edge']} {row['figure'].replace('_', ' ')} at {row['point']}, "
            f"{row['error_ps']:+.2f} ps against {row['bound_ps']:.2f} ps, {'pass' if row['pass'] else 'miss'}")


def _opening(pins):
    lines = [f"LVF tables of each constrained pin, and the worst LVF figure between points against its bound of {_bound()}:",
             "", "| pin | reference | LVF tables written | LVF tables left out | worst LVF figure between points |",
             "|---|---|---|---|---|"]
    for pin in pins:
        reference = pin["reference"]
        if reference is None:
            lines.append(f"| {pin['bench'].pin} | nominal only, no reference set yet | | | |")
            continue
        failed = int((reference["failures"] != "").sum())
        left_out = _left_out(pin)
        written = [f"{check} {edge}" for check, edge, _ in _tables(pin) if f"{check} {edge}" not in left_out]
        lines.append(f"| {pin['bench'].pin} | {len(reference)} samples, {failed} failed | {', '.join(written) or 'none'} "
                     f"| {', '.join(left_out) or 'none'} | {_worst_text(worst_lvf(pin['lvf_errors']))} |")
    return lines


def _pin_nominal(cell, corner, pin):
    """The nominal line, the polarities and the four nominal tables with the polarity of each point."""
    bench, nominal = pin["bench"], pin["nominal"]
    grid = bench.grid
    failed = int((nominal["failures"] != "").sum())
    counts = nominal["transients"].to_numpy(float)
    lines = ["", f"## {bench.pin}, related {bench.related}", "",
             f"Nominal: {len(nominal)} searches in data/{corner}/nominal/{cell}.{bench.pin}.csv, {failed} failed, "
             f"{counts.mean():.1f} transients per search on average and {int(counts.max())} at most.", ""]
    if bench.polarities[0].name:
        described = []
        for polarity in bench.polarities:
            parts = [f"{k} {'high' if v else 'low'}" for k, v in polarity.side.items()]
            if polarity.stored:
                parts.append(f"the output holds {STORED[polarity.stored]}")
            if polarity.history:
                parts.append(HISTORY[polarity.history])
            described.append(f"{polarity.name}: {', '.join(parts)}")
        lines += ["Polarities: " + "; ".join(described) + ".", ""]
    header = " | ".join(f"{v:g}" for v in grid["index_2"])
    for arc in pin["arcs"]:
        for edge in ("rise", "fall"):
            lines += [f"{arc.check} ({arc.timing_type}), {bench.pin} {edge}:", "",
                      f"| related \\ constrained | {header} |", "|---|" + "---|" * len(grid["index_2"])]
            for i, related in enumerate(grid["index_1"]):
                cells = []
                for j in range(len(grid["index_2"])):
                    value = f"{arc.nominal[edge][i, j] * 1e3:.2f}"
                    polarity = arc.polarity.get((edge, f"g{i}{j}"))
                    cells.append(f"{value} ({polarity})" if polarity else value)
                lines.append(f"| {related:g} | " + " | ".join(cells) + " |")
            lines.append("")
    return lines


def _both_polarities(bench, nominal):
    if not (bench.polarities[0].name and len(bench.polarities) > 1):
        return []
    table = dict(zip(nominal["measure"], nominal["value"]))
    names = [p.name for p in bench.polarities]
    lines = ["Both polarities at every point, the larger taken:", "",
             f"| check | edge | point | {' | '.join(names)} | taken | difference |", "|---|---|---|" + "---|" * (len(names) + 2)]
    for (check, edge, label), polarity in sorted(polarity_choice(bench, nominal).items()):
        stem = f"{bench.pin.lower()}_{check}_{edge}_{label}"
        values = [table[f"{stem}_{n}"] * 1e3 for n in names]
        lines.append(f"| {check} | {edge} | {label} | " + " | ".join(f"{v:.2f}" for v in values)
                     + f" | {polarity.name} | {max(values) - min(values):.2f} |")
    return lines + [""]


def _reference_line(cell, corner, pin):
    lattice, limits = search.limits(load_config("constraints.toml"))
    reference = pin["reference"]
    failed = int((reference["failures"] != "").sum())
    return (f"Reference: {len(reference)} samples (seeds {int(reference['seed'].min())} to "
            f"{int(reference['seed'].max())}) in data/{corner}/reference/{cell}.{pin['bench'].pin}.csv.gz, {failed} failed. "
            f"Each sample's deck searched every point in the polarity its table takes. The first search of each "
            f"figure started at its nominal value plus and minus {limits['first_half'] * lattice * 1e12:g} ps, a later "
            f"one at its nominal value plus the deviation found at the previous point, scaled by the pin's bracket "
            f"spread where it has one, plus and minus {limits['predicted_half'] * lattice * 1e12:g} ps. "
            "A figure written as x ± e carries its standard error e.")


def _moment_rows(pin):
    lines = ["| check | edge | point | related (ns) | constrained (ns) | nominal | mean | mean shift | std dev | skewness | early sigma | late sigma |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for check, edge, table in _tables(pin):
        for row in table.frame.itertuples():
            if row.failed:
                lines.append(f"| {check} | {edge} | {row.point} | {row.transition:g} | {row.load:g} "
                             f"| {row.failed} samples failed | | | | | | |")
                continue
            lines.append(f"| {check} | {edge} | {row.point} | {row.transition:g} | {row.load:g} "
                         f"| {_ps(row.nominal)} | {_ps(row.mean)} | {_se(row.mean_shift, row.mean_shift_se)} "
                         f"| {_se(row.std_dev, row.std_dev_se)} | {_se(row.skewness, row.skewness_se, 1, 3)} "
                         f"| {_se(row.early_sigma, row.early_sigma_se)} | {_se(row.late_sigma, row.late_sigma_se)} |")
    return lines


def _lvf_rows(errors):
    lines = ["", "LVF tables interpolated at the four unseen points against the moments of the same samples "
             f"there, bound {_bound()}:", "",
             "| point | check | edge | figure | direct | table | error (ps) | bound (ps) | result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in errors[errors["gated"]].to_dict("records"):
        lines.append(f"| {row['point']} | {row['quantity']} | {row['edge']} | {row['figure']} "
                     f"| {_se(row['direct'], row['direct_se'])} | {_ps(row['table'])} | {row['error_ps']:+.2f} "
                     f"| {row['bound_ps']:.2f} | {'pass' if row['pass'] else 'miss'} |")
    return lines


def _polarity_counts(arc, edge, table):
    """Points of the LVF grid and unseen points per polarity taken, the most used first."""
    labels = list(table.labels) + sorted(label for (e, label) in arc.polarity if e == edge and label.startswith("u"))
    counts = {}
    for label in labels:
        name = arc.polarity.get((edge, label))
        counts[name] = counts.get(name, 0) + 1
    return sorted(counts.items(), key=lambda item: (-item[1], item[0] or ""))


def _stored_text(bench, counts):
    stored = {p.name: p.stored for p in bench.polarities}
    texts = {}
    for name, count in counts:
        key = STORED[stored.get(name)]
        texts[key] = texts.get(key, 0) + count
    if len(texts) == 1:
        return next(iter(texts))
    return ", ".join(f"{text} at {count}" for text, count in texts.items())


def _exclusion(table):
    if table.complete:
        return "written"
    reasons = list(table.excluded.values())
    failed = sum("samples failed" in reason for reason in reasons)
    missed = sum(reason.startswith("LVF") for reason in reasons)
    refused = len(reasons) - failed - missed
    parts = []
    if failed:
        parts.append(f"samples failed at {_points(failed)}")
    if missed:
        parts.append(f"misses the bound at {missed} of the unseen points")
    if refused:
        parts.append(f"no early or late sigma at {_points(refused)}")
    return "left out, " + ", ".join(parts)


def _points(count):
    return f"{count} point" if count == 1 else f"{count} points"


def _lvf_summary(pin):
    """Per LVF table the polarity taken, the stored value it names and the worst figure between points."""
    bench, errors = pin["bench"], pin["lvf_errors"]
    lines = [f"LVF tables of {bench.pin}. The polarity is counted over the points of the LVF grid and the unseen "
             f"points, and the worst figure is the largest error between points against its bound of {_bound()}.", "",
             "| check | edge | polarity taken | output holds | worst figure | point | error (ps) | bound (ps) | result | table |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for arc in pin["arcs"]:
        for edge, table in arc.moments.items():
            counts = _polarity_counts(arc, edge, table)
            taken = ", ".join(f"{name or 'default'} {count}" for name, count in counts)
            row = worst_lvf(errors, arc.check, edge)
            worst = "not checked | | | | |"
            if row is not None:
                worst = (f"{row['figure'].replace('_', ' ')} | {row['point']} | {row['error_ps']:+.2f} "
                         f"| {row['bound_ps']:.2f} | {'pass' if row['pass'] else 'miss'} |")
            lines.append(f"| {arc.check} | {edge} | {taken} | {_stored_text(bench, counts)} | {worst} {_exclusion(table)} |")
    return lines + [""]


def _figure_cell(table, label, figure):
    row = table.frame.set_index("point").loc[label]
    if row["failed"]:
        return f"{int(row['failed'])} failed"
    if row.get(figure) != row.get(figure):
        return "refused"
    if figure == "skewness":
        return _se(row[figure], row[f"{figure}_se"], 1, 3)
    return _se(row[figure], row[f"{figure}_se"])


def _point_table(title, tables, value):
    """Rows the points of the LVF grid, columns the four tables, each cell value(check, edge, table, label)."""
    first = tables[0][2]
    if any(list(table.labels) != list(first.labels) for _, _, table in tables):
        raise ValueError("the LVF tables of one pin do not share their points")
    points = first.frame.set_index("point")
    lines = [f"{title}:", "",
             "| related (ns) | constrained (ns) | " + " | ".join(f"{check} {edge}" for check, edge, _ in tables) + " |",
             "|---|---|" + "---|" * len(tables)]
    for label in first.labels:
        cells = [value(check, edge, table, label) for check, edge, table in tables]
        lines.append(f"| {points.loc[label, 'transition']:g} | {points.loc[label, 'load']:g} | "
                     + " | ".join(cells) + " |")
    return lines + [""]


def _lvf_figures(pin):
    """One table per LVF figure over the points of the LVF grid."""
    tables = _tables(pin)
    lines = []
    for figure, title in LVF_FIGURES:
        lines += _point_table(title, tables, lambda check, edge, table, label: _figure_cell(table, label, figure))
    return lines


def _search_cost(reference):
    spent = budget(reference)
    return (f"Search cost: {spent['searches']} searches, {spent['transients_mean']:.2f} transients per search on "
            f"average, {spent['transients_p99']:g} at the 99th percentile and {spent['transients_worst']} at most, "
            f"besides one reference transient per search whose output moves; {spent['core_seconds_mean']:.1f} core-seconds per "
            f"sample, {spent['core_seconds_total']:.0f} for the set.")


def histogram(values, nominal, path, title):
    """Samples in ps with the nominal and the mean as two lines, and the std dev and skewness stated."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    # plot
    values = finite_array(values, "values")
    moments = sample_moments(values, nominal)
    figure = Figure(figsize=(6, 4))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.hist(values, bins="auto", color="0.7", edgecolor="0.4")
    axes.axvline(nominal, color="tab:blue", label=f"nominal {nominal:.2f}")
    axes.axvline(moments["mean"], color="tab:red", linestyle="--", label=f"mean {moments['mean']:.2f}")
    axes.text(0.98, 0.80, f"std dev {moments['std_dev']:.2f}\nskewness {moments['skewness']:+.3f}\n"
              f"{moments['n']} samples", transform=axes.transAxes, ha="right", va="top")
    axes.set_title(title)
    axes.set_xlabel("value (ps)")
    axes.set_ylabel("samples")
    axes.legend(loc="upper right")

    # write
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, bbox_inches="tight")

"""Short per-cell report of the moments, committed beside the data."""

from pathlib import Path


def _ps(value):
    return f"{value * 1e3:.2f}"


def cell_report(cell, corner, moments, off_grid, reference, moment_list, capacitances, run_name, states=(),
                lvf_errors=None):
    failed = int((reference["failures"] != "").sum())
    lines = [
        f"# {cell} at {corner}: clock to output moments",
        "",
        f"Made by `{run_name}` from {len(reference)} reference samples (seeds "
        f"{int(reference['seed'].min())} to {int(reference['seed'].max())}), {failed} failed.",
        "Nominal values come from the `tt` section and samples from `tt_mm` of the kit's combined model library.",
        "Times are in ps. Skewness is G1.",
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
        early = _ps(row.early_sigma) if row.early_sigma == row.early_sigma else "refused"
        late = _ps(row.late_sigma) if row.late_sigma == row.late_sigma else "refused"
        lines.append(f"| {row.arc} | {row.quantity} | {row.edge} | {row.point} | {row.transition:g} | {row.load:g} "
                     f"| {_ps(row.nominal)} | {_ps(row.mean)} | {_ps(row.mean_shift)} | {_ps(row.std_dev)} "
                     f"| {row.skewness:.3f} | {early} | {late} |")
    lines += ["", "## Off-grid check", "",
              "Nominal tables interpolated bilinearly at points that no table holds, against direct nominal runs there.",
              "The bound is 5% or 2 ps, whichever is larger.", "",
              "| point | transition (ns) | load (pF) | quantity | edge | direct | table | error (ps) | error (%) | result |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for row in off_grid.to_dict("records"):
        lines.append(f"| {row['point']} | {row['transition']:g} | {row['load']:g} | {row['quantity']} | {row['edge']} "
                     f"| {_ps(row['direct_ns'])} | {_ps(row['table_ns'])} | {row['error_ps']:+.2f} "
                     f"| {row['error_pct']:+.2f} | {'pass' if row['pass'] else 'miss'} |")
    if lvf_errors is not None:
        lines += ["", "## LVF between grid points", "",
                  "The LVF tables hold the slice points only. Interpolated bilinearly at the unseen points, they are "
                  "compared with the moments of the same 200 samples measured there. The bound is 5% or 2 ps, "
                  "whichever is larger. Skewness has no time bound and is shown without a result.", "",
                  "| point | quantity | edge | figure | direct | table | error (ps) | error (%) | result |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for row in lvf_errors.to_dict("records"):
            if row["gated"]:
                lines.append(f"| {row['point']} | {row['quantity']} | {row['edge']} | {row['figure']} "
                             f"| {_ps(row['direct'])} | {_ps(row['table'])} | {row['error_ps']:+.2f} "
                             f"| {row['error_pct']:+.1f} | {'pass' if row['pass'] else 'miss'} |")
            else:
                lines.append(f"| {row['point']} | {row['quantity']} | {row['edge']} | {row['figure']} "
                             f"| {row['direct']:.3f} | {row['table']:.3f} | | | |")
    lines += ["", "## Input capacitance", "", "| pin | rise (pF) | fall (pF) |", "|---|---|---|"]
    for pin, (rise, fall) in capacitances.items():
        lines.append(f"| {pin} | {rise:.6f} | {fall:.6f} |")
    return "\n".join(lines) + "\n"


def figures_table(cells, corner, build, data_frames, signoff_report):
    """README rows per cell: samples, failed runs, worst nominal and LVF error between points, and the kit median."""
    import json

    import pandas as pd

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
    lines += ["", f"Kit median error from `signoff run` ({report['name']}, {report['verdict']}): {item['text']}."]
    return "\n".join(lines)

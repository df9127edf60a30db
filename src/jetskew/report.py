"""Short per-cell report of the moments, committed beside the data."""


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
                  "The LVF tables hold the 3 by 3 slice only. Interpolated bilinearly at the unseen points, they are "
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

"""What each reading of the written groups predicts for a delay, slew, or setup or hold time."""

import re

# OpenSTA keeps table values in single precision; 1 fs stays far below any group's effect here.
MATCH_TOLERANCE_NS = 1e-6

FORMULAS = {
    "nominal": "nominal",
    "nominal_std_dev": "nominal ± q std dev",
    "nominal_sigma": "nominal ± q sigma of the side",
    "shift": "nominal + mean shift",
    "shift_std_dev": "nominal + mean shift ± q std dev",
    "shift_sigma": "nominal + mean shift ± q sigma of the side",
    "skew_symmetric": "nominal + mean shift ± std dev (q + (q² - 1) G1 / 6)",
    "skew_cornish_fisher": "nominal + mean shift + std dev (±q + (q² - 1) G1 / 6)",
}

# LVF kinds that each formula reads
FORMULA_KINDS = {
    "nominal": (),
    "nominal_std_dev": ("std_dev",),
    "nominal_sigma": ("sigma",),
    "shift": ("mean_shift",),
    "shift_std_dev": ("mean_shift", "std_dev"),
    "shift_sigma": ("mean_shift", "sigma"),
    "skew_symmetric": ("mean_shift", "std_dev", "skewness"),
    "skew_cornish_fisher": ("mean_shift", "std_dev", "skewness"),
}

# OpenSTA times a setup check on the late side and a hold check on the early side
CHECK_SIDES = {"setup": "late", "hold": "early"}


def base_of(quantity, edge):
    return {"delay": f"cell_{edge}", "slew": f"{edge}_transition", "constraint": f"{edge}_constraint"}[quantity]


def own_figure(group):
    """The quantity and edge that a delay, slew or constraint group gives, or (None, None) for any other group."""
    match = re.search(r"(?:cell_(rise|fall)|(rise|fall)_transition|(rise|fall)_constraint)$", group)
    if not match:
        return None, None
    delay, slew, constraint = match.groups()
    return ("delay", delay) if delay else ("slew", slew) if slew else ("constraint", constraint)


def kind_of(group):
    """std_dev, mean_shift, skewness or sigma for an LVF group, None for any other group."""
    match = re.match(r"ocv_(std_dev|mean_shift|skewness|sigma)_", group)
    return match.group(1) if match else None


def predictions(tables, quantity, edge, side, quantile, first, second):
    """What each formula gives from the written groups at the point.

    The point is (transition, load) of a delay arc or (related, constrained transition) of a check. A setup or hold
    time takes the sigma of its side and the + sign on both sides, as the larger check is the pessimistic one.
    A formula whose std dev or sigma is not written is left out.
    """
    base = base_of(quantity, edge)
    nominal_table = tables.get((base, ""))
    if nominal_table is None:
        return {}
    value = {}
    for kind in ("std_dev", "mean_shift", "skewness"):
        table = tables.get((f"ocv_{kind}_{base}", ""))
        if table is not None:
            value[kind] = table.at(first, second)
    sigma = tables.get((f"ocv_sigma_{base}", side)) or tables.get((f"ocv_sigma_{base}", ""))
    if sigma is not None:
        value["sigma"] = sigma.at(first, second)
    nominal = nominal_table.at(first, second)
    sign = 1 if side == "late" or quantity == "constraint" else -1
    q = quantile
    result = {"nominal": nominal}
    if "std_dev" in value:
        result["nominal_std_dev"] = nominal + sign * q * value["std_dev"]
    if "sigma" in value:
        result["nominal_sigma"] = nominal + sign * q * value["sigma"]
    shifted = nominal + value.get("mean_shift", 0.0)
    if "mean_shift" in value:
        result["shift"] = shifted
        if "std_dev" in value:
            result["shift_std_dev"] = shifted + sign * q * value["std_dev"]
        if "sigma" in value:
            result["shift_sigma"] = shifted + sign * q * value["sigma"]
    # an absent shift or skewness counts as zero here, so that a removed group still leaves a prediction
    if "std_dev" in value and ("mean_shift" in value or "skewness" in value):
        bend = (q * q - 1) * value.get("skewness", 0.0) / 6
        result["skew_symmetric"] = shifted + sign * value["std_dev"] * (q + bend)
        result["skew_cornish_fisher"] = shifted + value["std_dev"] * (sign * q + bend)
    return result


def matching(reported, predicted, tolerance=MATCH_TOLERANCE_NS):
    return [name for name, value in predicted.items() if abs(value - reported) <= tolerance]

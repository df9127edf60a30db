"""One-sigma sensitivities of every mismatch parameter at the training points."""

import numpy as np


class SensitivityError(ValueError):
    pass


def sensitivities(frame, nominal_table, measure):
    """Linear sensitivity a and curvature b of every parameter for one measure, in ns per sigma."""
    if frame is None or frame.empty:
        raise SensitivityError("no sensitivity rows")
    if measure not in frame:
        raise SensitivityError(f"sensitivity column {measure} missing")
    if measure not in nominal_table:
        raise SensitivityError(f"nominal value of {measure} missing")
    up = frame[frame["offset"] == 1].set_index("parameter")
    down = frame[frame["offset"] == -1].set_index("parameter")
    parameters = sorted(set(frame["parameter"]))
    lacking = [p for p in parameters if p not in up.index or p not in down.index]
    if lacking:
        raise SensitivityError(f"parameters without both offsets: {lacking}")
    for side in (up, down):
        if side.index.duplicated().any():
            raise SensitivityError(f"parameters offset twice: {sorted(set(side.index[side.index.duplicated()]))}")
    plus = up.loc[parameters, measure].to_numpy(float)
    minus = down.loc[parameters, measure].to_numpy(float)
    z_plus = up.loc[parameters, "z"].to_numpy(float)
    z_minus = down.loc[parameters, "z"].to_numpy(float)
    bad = [p for p, u, d in zip(parameters, plus, minus) if not (np.isfinite(u) and np.isfinite(d))]
    if bad:
        raise SensitivityError(f"{measure}: the one-sigma value of {bad[0]} is not finite")
    moved = [p for p, u, d in zip(parameters, z_plus, z_minus) if not (abs(u - 1) <= 1e-3 and abs(d + 1) <= 1e-3)]
    if moved:
        raise SensitivityError(f"the one-sigma deck of {moved[0]} read back an offset other than one sigma")
    nominal = float(nominal_table[measure])
    return parameters, (plus - minus) / 2, (plus + minus - 2 * nominal) / 2

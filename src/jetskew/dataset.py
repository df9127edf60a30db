"""Committed per-sample tables: measured values in ns and pF, mismatch z values and deck hashes."""

from pathlib import Path

import numpy as np
import pandas as pd

from .decks import READBACK, ROOT
from .kit import mismatch_sigma

GZIP = {"method": "gzip", "mtime": 0}


def data_path(corner, set_name, cell):
    suffix = "csv" if set_name == "nominal" else "csv.gz"
    return ROOT / "data" / corner / set_name / f"{cell}.{suffix}"


def column(measure):
    return measure.removeprefix("js_")


def to_library_units(measure, value, vdd):
    """Seconds to ns; charges to pF by charge over swing."""
    if measure.startswith("js_charge_"):
        return abs(value) / vdd * 1e12
    return value * 1e9


def z_values(readback, nominal_readback, devices, constants):
    z = {}
    for device in devices:
        short, parameters = READBACK[device.model]
        for parameter in parameters:
            key = f"{device.instance}.{parameter}"
            sigma = mismatch_sigma(short, parameter, device.width, device.length, constants)
            z[f"z:{key}"] = (readback[key] - nominal_readback[key]) / sigma
    return z


def nominal_frame(results, vdd):
    rows = []
    for result in results:
        if result["failures"]:
            raise RuntimeError(f"nominal deck {result['name']} failed: {result['failures']}")
        for measure, value in result["values"].items():
            rows.append({"measure": column(measure), "value": to_library_units(measure, value, vdd),
                         "deck": result["name"], "deck_hash": result["hash"]})
    return pd.DataFrame(rows)


def nominal_readback(results):
    readback = {}
    for result in results:
        readback.update(result["readback"])
    return readback


def sample_frame(results, nominal_readback, devices, constants, vdd):
    rows = []
    for result in results:
        row = {"seed": result["seed"], "deck_hash": result["hash"]}
        for measure, value in result["values"].items():
            row[column(measure)] = to_library_units(measure, value, vdd)
        for name in result["failures"]:
            if name.startswith("js_"):
                row[column(name)] = np.nan
        row["failures"] = "; ".join(f"{k}: {v}" for k, v in sorted(result["failures"].items()))
        if not any(k.startswith("readback:") or k in ("parse", "ngspice") for k in result["failures"]):
            row.update(z_values(result["readback"], nominal_readback, devices, constants))
        rows.append(row)
    frame = pd.DataFrame(rows).sort_values("seed").reset_index(drop=True)
    return frame


def sensitivity_frame(decks, results, nominal_readback, devices, constants, vdd):
    """One row per sensitivity deck: the offset parameter, its sign, the z read back after the offset, values."""
    rows = []
    for deck, result in zip(decks, results):
        if result["failures"]:
            raise RuntimeError(f"sensitivity deck {deck.name} failed: {result['failures']}")
        z = z_values(result["readback"], nominal_readback, devices, constants)
        moved = {k: v for k, v in z.items() if v != 0.0}
        if set(moved) != {f"z:{deck.parameter}"}:
            raise RuntimeError(f"sensitivity deck {deck.name} moved {sorted(moved)}, not {deck.parameter} alone")
        row = {"parameter": deck.parameter, "offset": deck.offset, "z": moved[f"z:{deck.parameter}"],
               "deck": deck.name, "deck_hash": result["hash"]}
        for measure, value in result["values"].items():
            row[column(measure)] = to_library_units(measure, value, vdd)
        rows.append(row)
    return pd.DataFrame(rows)


def write_frame(frame, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    if path.suffix == ".gz":
        frame.to_csv(temporary, index=False, float_format="%.9g", compression=GZIP)
    else:
        frame.to_csv(temporary, index=False, float_format="%.9g")
    temporary.replace(path)


def read_frame(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"committed data missing: {path}")
    frame = pd.read_csv(path, keep_default_na=True)
    if "failures" in frame:
        frame["failures"] = frame["failures"].astype(object).where(frame["failures"].notna(), "")
    return frame


def merge_samples(committed, fresh):
    """Fresh rows replace committed rows of the same seed."""
    if committed is None or committed.empty:
        return fresh
    kept = committed[~committed["seed"].isin(fresh["seed"])]
    return pd.concat([kept, fresh], ignore_index=True).sort_values("seed").reset_index(drop=True)


# Setup and hold searches print their offset and the transients they took

TRANSIENTS = "_transients"


def search_rows(result):
    """Offset in ns, transient count and failure of every search of one constraint deck."""
    rows = {}
    for measure, value in result["values"].items():
        if measure.endswith(TRANSIENTS):
            rows.setdefault(measure.removesuffix(TRANSIENTS), {})["transients"] = int(round(value))
        else:
            rows.setdefault(measure, {})["value"] = value * 1e9
    for measure, reason in result["failures"].items():
        if measure.startswith("js_") and not measure.endswith(TRANSIENTS):
            rows.setdefault(measure, {})["failure"] = reason
    for row in rows.values():
        row.setdefault("transients", np.nan)
        row.setdefault("value", np.nan)
        row.setdefault("failure", "")
    return {column(measure): row for measure, row in rows.items()}


def constraint_nominal_frame(results):
    rows = []
    for result in results:
        deck_failures = {k: v for k, v in result["failures"].items() if not k.startswith("js_")}
        if deck_failures:
            raise RuntimeError(f"nominal deck {result['name']} failed: {deck_failures}")
        for measure, row in search_rows(result).items():
            rows.append({"measure": measure, "value": row["value"], "transients": row["transients"],
                         "failures": row["failure"], "deck": result["name"], "deck_hash": result["hash"]})
    return pd.DataFrame(rows)


def constraint_sample_frame(results, nominal_readback, devices, constants):
    """One row per sample: offsets in ns, transient counts, z values, failures and the deck's core-seconds."""
    rows = []
    for result in results:
        row = {"seed": result["seed"], "deck_hash": result["hash"], "core_seconds": round(result["core_seconds"], 2)}
        for measure, search in search_rows(result).items():
            row[measure] = search["value"]
            row[measure + TRANSIENTS] = search["transients"]
        row["failures"] = "; ".join(f"{k}: {v}" for k, v in sorted(result["failures"].items()))
        if not any(k.startswith("readback:") or k in ("parse", "ngspice") for k in result["failures"]):
            row.update(z_values(result["readback"], nominal_readback, devices, constants))
        rows.append(row)
    return pd.DataFrame(rows).sort_values("seed").reset_index(drop=True)

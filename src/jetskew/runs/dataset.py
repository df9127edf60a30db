"""Committed per-sample tables: measured values in ns and pF, mismatch z values and deck hashes."""

import gzip
import zlib
from pathlib import Path

import numpy as np
import pandas as pd

from ..config import ROOT
from ..decks.netlist import READBACK, parameter_sigma

GZIP = {"method": "gzip", "mtime": 0}
# the columns that hold words; every other column holds numbers, empty where a run failed
TEXT_COLUMNS = ("deck_hash", "failures", "deck", "parameter", "measure", "polarity")


class DataError(ValueError):
    """A committed table that cannot be read, or holds a value of the wrong kind."""


def data_path(corner, set_name, cell):
    suffix = "csv" if set_name == "nominal" else "csv.gz"
    return ROOT / "data" / corner / set_name / f"{cell}.{suffix}"


def pin_data_path(corner, set_name, key):
    """The table of a constrained pin, named <cell>.<pin>."""
    cell, pin = key.split("/")
    return data_path(corner, set_name, f"{cell}.{pin}")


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
        for parameter in READBACK[device.model][1]:
            key = f"{device.instance}.{parameter}"
            z[f"z:{key}"] = (readback[key] - nominal_readback[key]) / parameter_sigma(device, parameter, constants)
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
    """A committed table, every number column checked; an error names the file, the row and the column."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"committed data missing: {path}")
    try:
        frame = pd.read_csv(path, keep_default_na=True, dtype={name: object for name in TEXT_COLUMNS})
    except (EOFError, gzip.BadGzipFile, zlib.error, UnicodeDecodeError, pd.errors.ParserError,
            pd.errors.EmptyDataError) as error:
        raise DataError(f"{path}: cannot be read ({type(error).__name__}: {error})") from None
    if frame.empty:
        raise DataError(f"{path}: no rows")
    for name in frame.columns:
        if name in TEXT_COLUMNS:
            continue
        values = pd.to_numeric(frame[name], errors="coerce")
        bad = values.isna() & frame[name].notna()
        if bad.any():
            row = int(np.argmax(bad.to_numpy()))
            raise DataError(f"{path}: {row_name(frame, row)}, column {name}: {frame[name].iloc[row]!r} is not a number")
        frame[name] = values
    # a row cut short loses its last columns, the deck hash among them
    if "deck_hash" in frame and frame["deck_hash"].isna().any():
        row = int(np.argmax(frame["deck_hash"].isna().to_numpy()))
        raise DataError(f"{path}: {row_name(frame, row)}, column deck_hash: empty, so the row was cut short or "
                        "never made by a deck")
    if "seed" in frame:
        seeds = frame["seed"].to_numpy(float)
        whole = np.isfinite(seeds) & (seeds == np.round(seeds))
        if not whole.all():
            row = int(np.argmax(~whole))
            raise DataError(f"{path}: line {row + 2}, column seed: {seeds[row]:g} is not a whole number")
        frame["seed"] = frame["seed"].astype(int)
    if "failures" in frame:
        frame["failures"] = frame["failures"].astype(object).where(frame["failures"].notna(), "")
    return frame


def row_name(frame, row):
    """A row by its seed, measure or deck where the table has one, else by its line in the file."""
    for key in ("seed", "measure", "deck"):
        if key in frame and pd.notna(frame[key].iloc[row]):
            return f"{key} {frame[key].iloc[row]}"
    return f"line {row + 2}"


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

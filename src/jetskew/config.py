"""Roots of the checkout and the configuration files under config/."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"

# keys each configuration file may hold; "*" stands for any name, None for a value of any shape
STATE_KEYS = {"name": None, "data": None, "side": None}
CELL_KEYS = {"stimulus": None, "arc": None, "related": None, "output": None, "data": None,
             "side": None, "timing_type": None, "timing_sense": None, "capacitance_pins": None,
             "lvf_transitions": None, "lvf_loads": None, "states": [STATE_KEYS]}
POLARITY_KEYS = {"name": None, "side": None}
PIN_KEYS = {"related": None, "output": None, "setup": None, "hold": None, "reference": None, "lvf_added": None,
            "polarities": [POLARITY_KEYS]}
SEARCH_KEYS = {"lattice_ps": None, "first_half": None, "first_doublings": None, "predicted_half": None,
               "predicted_doublings": None, "most_transients": None}
SET_KEYS = {"first_seed": None, "count": None}
CONFIG_KEYS = {
    "cells.toml": {"cells": {"*": CELL_KEYS}},
    "constraints.toml": {"search": SEARCH_KEYS, "pins": {"*": PIN_KEYS}},
    "samples.toml": {"sets": {"nominal": SET_KEYS, "reference": SET_KEYS, "training": SET_KEYS},
                     "fit": {"draws": None, "numpy_seed": None},
                     "points": {"slice": None, "unseen": None, "training": None, "constraint_unseen": None,
                                "training_added": None},
                     "ci": {"reference_samples": None, "training_samples": None, "tolerance_ps": None,
                            "constraint_seed": None, "constraint_point": None},
                     "sensitivity": {"step_divisor": None}},
}


class ConfigError(ValueError):
    pass


def check_keys(table, allowed, where):
    """Refuse any key the schema does not name, so that a misspelt key cannot fall back to a default."""
    if allowed is None:
        return
    if isinstance(allowed, list):
        if not isinstance(table, list):
            raise ConfigError(f"{where} must be an array of tables")
        for number, entry in enumerate(table):
            check_keys(entry, allowed[0], f"{where}[{number}]")
        return
    if not isinstance(table, dict):
        raise ConfigError(f"{where} must be a table")
    for key, value in table.items():
        if key not in allowed and "*" not in allowed:
            raise ConfigError(f"unknown key '{key}' in {where}")
        check_keys(value, allowed.get(key, allowed.get("*")), f"{where}.{key}")


def load_config(name, folder=None):
    path = Path(folder or ROOT / "config") / name
    if name not in CONFIG_KEYS:
        raise ConfigError(f"no schema for configuration file {name}")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    check_keys(config, CONFIG_KEYS[name], name)
    return config


def set_seeds(samples_config, set_name):
    entry = samples_config["sets"][set_name]
    return list(range(entry["first_seed"], entry["first_seed"] + entry["count"]))


def nominal_seed(samples_config):
    """The seed of every nominal deck. The nominal section draws no mismatch, so it only fills the deck's option."""
    seeds = set_seeds(samples_config, "nominal")
    if len(seeds) != 1:
        raise ConfigError(f"sets.nominal must hold one seed, not {len(seeds)}")
    return seeds[0]


def pin_keys(config=None):
    config = config or load_config("constraints.toml")
    return list(config["pins"])


def refuse_unknown(cells=(), pins=(), corner=None, corners=()):
    """Names that no configuration file knows, refused before any work with the known ones listed."""
    known_cells = list(load_config("cells.toml")["cells"])
    known_pins = pin_keys()
    problems = []
    for kind, given, known in (("cell", cells, known_cells), ("pin", pins, known_pins)):
        unknown = [name for name in given if name not in known]
        if unknown:
            problems.append(f"unknown {kind} {', '.join(unknown)}; known: {', '.join(known)}")
    if corner is not None and corner not in corners:
        problems.append(f"unknown corner {corner}; known: {', '.join(corners)}")
    if problems:
        raise ConfigError("; ".join(problems))

import tomllib
from pathlib import Path

import pytest

from jetskew import decks

CASES = Path(__file__).resolve().parent / "cases"


def test_project_configuration_is_accepted():
    assert len(decks.load_config("cells.toml")["cells"]) == 6
    assert decks.load_config("samples.toml")["sets"]["reference"]["count"] == 200


@pytest.mark.parametrize("case, name, key", [
    ("config_misspelt_cell_key", "cells.toml", "lvf_transitons"),
    ("config_misspelt_state_key", "cells.toml", "sides"),
    ("config_misspelt_samples_key", "samples.toml", "frist_seed"),
])
def test_misspelt_key_is_refused_by_name(case, name, key):
    with pytest.raises(decks.ConfigError, match=f"unknown key '{key}'"):
        decks.load_config(name, CASES / case)


def test_states_must_be_an_array():
    with pytest.raises(decks.ConfigError, match="array"):
        decks.check_keys({"cells": {"x": {"states": {"name": "a"}}}}, decks.CONFIG_KEYS["cells.toml"], "cells.toml")


def test_garbled_missing_and_unknown_files_fail():
    with pytest.raises(tomllib.TOMLDecodeError):
        decks.load_config("samples.toml", CASES / "config_garbled")
    with pytest.raises(FileNotFoundError):
        decks.load_config("cells.toml", CASES / "config_garbled")
    with pytest.raises(decks.ConfigError, match="no schema"):
        decks.load_config("corners.toml")

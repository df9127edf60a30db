import tomllib
from pathlib import Path

import pytest

from jetskew import config

CASES = Path(__file__).resolve().parent / "cases"


def test_project_configuration_is_accepted():
    assert len(config.load_config("cells.toml")["cells"]) == 6
    assert config.load_config("samples.toml")["sets"]["reference"]["count"] == 200


@pytest.mark.parametrize("case, name, key", [
    ("config_misspelt_cell_key", "cells.toml", "lvf_transitons"),
    ("config_misspelt_state_key", "cells.toml", "sides"),
    ("config_misspelt_samples_key", "samples.toml", "frist_seed"),
])
def test_misspelt_key_is_refused_by_name(case, name, key):
    with pytest.raises(config.ConfigError, match=f"unknown key '{key}'"):
        config.load_config(name, CASES / case)


def test_states_must_be_an_array():
    with pytest.raises(config.ConfigError, match="array"):
        config.check_keys({"cells": {"x": {"states": {"name": "a"}}}}, config.CONFIG_KEYS["cells.toml"], "cells.toml")


def test_garbled_missing_and_unknown_files_fail():
    with pytest.raises(tomllib.TOMLDecodeError):
        config.load_config("samples.toml", CASES / "config_garbled")
    with pytest.raises(FileNotFoundError):
        config.load_config("cells.toml", CASES / "config_garbled")
    with pytest.raises(config.ConfigError, match="no schema"):
        config.load_config("corners.toml")


def test_nominal_set_holds_one_seed():
    assert config.nominal_seed({"sets": {"nominal": {"first_seed": 1, "count": 1}}}) == 1
    with pytest.raises(config.ConfigError, match="one seed"):
        config.nominal_seed({"sets": {"nominal": {"first_seed": 1, "count": 2}}})
    with pytest.raises(config.ConfigError, match="one seed"):
        config.nominal_seed({"sets": {"nominal": {"first_seed": 1, "count": 0}}})


def test_unknown_names_are_refused_with_the_known_ones():
    config.refuse_unknown(["sky130_fd_sc_hd__dfxtp_4"], ["sky130_fd_sc_hd__dfxtp_4/D"], "tt", ["tt"])
    with pytest.raises(config.ConfigError, match="unknown cell sky130_fd_sc_hd__dfxtp_9; known: .*dfxtp_4"):
        config.refuse_unknown(["sky130_fd_sc_hd__dfxtp_9"])
    with pytest.raises(config.ConfigError, match="unknown pin sky130_fd_sc_hd__dfxtp_4/Q; known: .*dfxtp_4/D"):
        config.refuse_unknown(pins=["sky130_fd_sc_hd__dfxtp_4/Q"])
    with pytest.raises(config.ConfigError, match="unknown corner xx; known: tt"):
        config.refuse_unknown(corner="xx", corners=["tt"])

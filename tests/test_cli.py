import os
import subprocess
import sys

import pytest

from jetskew.config import ROOT, ConfigError, load_config, pin_keys, refuse_unknown
from jetskew.kit import CORNERS

KNOWN_CELLS = list(load_config("cells.toml")["cells"])
KNOWN_PINS = pin_keys()
UNKNOWN_CELL = "sky130_fd_sc_hd__dfxtp_9"
# an output, so no setup or hold is configured for it
UNKNOWN_PIN = "sky130_fd_sc_hd__dfxtp_4/Q"
UNKNOWN_CORNER = "xx"
# the tools a run would start
TOOLS = ("ngspice", "signoff", "magic")


@pytest.fixture
def stubbed(tmp_path):
    """An environment whose simulator and extractor only note that they were started, then fail."""
    folder = tmp_path / "bin"
    folder.mkdir()
    started = tmp_path / "started"
    for tool in TOOLS:
        stub = folder / tool
        stub.write_text(f"#!/bin/sh\necho {tool} >> '{started}'\nexit 1\n")
        stub.chmod(0o755)
    env = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}", PYTHONPATH=str(ROOT / "src"))
    return env, started


def run(arguments, env):
    return subprocess.run([sys.executable, "-m", "jetskew.cli", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def listed(message, kind):
    """The names after 'unknown <kind>' and after its 'known:'."""
    part = message.split(f"unknown {kind} ", 1)[1]
    unknown, known = part.split("; known: ", 1)
    known = known.split("; unknown ", 1)[0].strip()
    return unknown.split(", "), known.split(", ")


def assert_refused_before_work(result, started):
    assert result.returncode == 2, result.stderr
    assert "Traceback" not in result.stdout + result.stderr
    assert result.stdout == ""
    assert not started.exists(), f"started {started.read_text().split()} before refusing"


@pytest.mark.parametrize("arguments, kind, name, known", [
    (["--cells", UNKNOWN_CELL], "cell", UNKNOWN_CELL, KNOWN_CELLS),
    (["--pins", UNKNOWN_PIN], "pin", UNKNOWN_PIN, KNOWN_PINS),
    (["--corner", UNKNOWN_CORNER], "corner", UNKNOWN_CORNER, list(CORNERS)),
], ids=["cell", "pin", "corner"])
def test_unknown_name_is_refused_before_any_work(stubbed, arguments, kind, name, known):
    env, started = stubbed
    result = run(["constraints", *arguments], env)
    assert_refused_before_work(result, started)
    assert listed(result.stderr, kind) == ([name], known)


@pytest.mark.parametrize("cells", [["sky130_fd_sc_hd__dfxtp_4", UNKNOWN_CELL], [UNKNOWN_CELL, "sky130_fd_sc_hd__dfxtp_4"]],
                         ids=["known first", "unknown first"])
def test_only_the_unknown_cell_is_named_in_either_order(stubbed, cells):
    env, started = stubbed
    result = run(["constraints", "--cells", *cells], env)
    assert_refused_before_work(result, started)
    assert listed(result.stderr, "cell") == ([UNKNOWN_CELL], KNOWN_CELLS)


def test_every_unknown_name_is_named_at_once(stubbed):
    env, started = stubbed
    result = run(["constraints", "--cells", UNKNOWN_CELL, "--pins", UNKNOWN_PIN, "--corner", UNKNOWN_CORNER], env)
    assert_refused_before_work(result, started)
    assert listed(result.stderr, "cell")[0] == [UNKNOWN_CELL]
    assert listed(result.stderr, "pin")[0] == [UNKNOWN_PIN]
    assert listed(result.stderr, "corner")[0] == [UNKNOWN_CORNER]


def test_known_names_pass():
    refuse_unknown(KNOWN_CELLS, KNOWN_PINS, "tt", list(CORNERS))


@pytest.mark.parametrize("cells, pins, corner", [
    ([KNOWN_CELLS[0].upper()], [], "tt"),
    ([], [KNOWN_PINS[0].lower()], "tt"),
    ([], [], "TT"),
    ([""], [], "tt"),
], ids=["cell case", "pin case", "corner case", "empty cell"])
def test_a_near_miss_is_unknown(cells, pins, corner):
    with pytest.raises(ConfigError, match="unknown"):
        refuse_unknown(cells, pins, corner, list(CORNERS))


def test_a_failed_run_exits_one_with_its_message(monkeypatch, capsys):
    from jetskew import cli

    def failing(*arguments, **keywords):
        raise RuntimeError("2 sensitivity decks failed, first x0.delvto.up")

    monkeypatch.setattr(cli.sets, "clock_output_sets", failing)
    assert cli.main(["training", "--cells", "sky130_fd_sc_hd__dfxtp_4"]) == 1
    assert "FAIL jetskew training: 2 sensitivity decks failed" in capsys.readouterr().err


def test_training_leaves_the_nominal_tables_alone(monkeypatch):
    from jetskew import cli

    calls = []
    monkeypatch.setattr(cli.sets, "clock_output_sets", lambda *arguments, **keywords: calls.append(keywords) or 0)
    assert cli.main(["training", "--cells", "sky130_fd_sc_hd__dfxtp_4"]) == 0
    assert calls == [{"write_nominal": False}]

import os
import re
import shutil
import subprocess
import sys

import pytest

from jetskew.config import ROOT, load_config

CORNER = "tt"
CELLS = list(load_config("cells.toml")["cells"])
MERGED = f"build/lib/{CORNER}/merged/jetskew__{CORNER}.lib"


def checkout_files():
    """The tracked and new files of this checkout as they stand in the working tree, deletions left out."""
    listing = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                             capture_output=True, text=True)
    if listing.returncode:
        pytest.skip(f"{ROOT} is not a git work tree: {listing.stderr.strip()}")
    return [name for name in listing.stdout.split("\0") if name and (ROOT / name).is_file()]


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    target = tmp_path_factory.mktemp("second") / "jetskew"
    for name in checkout_files():
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target / name)
    return target


@pytest.fixture
def second(copy):
    """The copy with a fresh build/ holding the committed Liberty samples as its per-cell libraries."""
    shutil.rmtree(copy / "build", ignore_errors=True)
    cells = copy / "build" / "lib" / CORNER / "cells"
    cells.mkdir(parents=True)
    for path in sorted((copy / "lib" / CORNER).glob("*.lib")):
        shutil.copy2(path, cells / path.name)
    return copy


def state(path):
    return (path.stat().st_mtime_ns, path.read_bytes()) if path.exists() else None


def environment(pythonpath):
    env = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    if pythonpath:
        env["PYTHONPATH"] = pythonpath
    return env


def make(folder, env, *arguments):
    return subprocess.run(["make", "-C", str(folder), *arguments], env=env, capture_output=True, text=True,
                          timeout=300)


def exported_pythonpath(folder, env):
    """PYTHONPATH as the copy's Makefile sets it, read from make's database; -n runs no recipe."""
    database = make(folder, env, "-p", "-n", "merge").stdout
    found = re.findall(r"^PYTHONPATH :?= (.*)$", database, re.M)
    assert len(found) == 1, found
    return found[0]


# The installed checkout's sources on PYTHONPATH are the harder case: the copy's must still come first.
@pytest.mark.parametrize("pythonpath", [None, str(ROOT / "src")], ids=["unset", "this checkout first"])
def test_make_in_a_second_checkout_runs_and_writes_there(second, pythonpath):
    ours = ROOT / MERGED
    before = state(ours)
    env = environment(pythonpath)

    result = make(second, env, "merge", f"CORNER={CORNER}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Traceback" not in result.stderr
    merged = second / MERGED
    assert merged.is_file()
    assert sorted(re.findall(r'^\s*cell \("(\w+)"\)', merged.read_text(), re.M)) == sorted(CELLS)
    assert state(ours) == before, f"{ours} changed"

    # the code that ran is the copy's
    path = exported_pythonpath(second, env)
    assert path.split(os.pathsep)[0] == str(second / "src")
    root = subprocess.run([sys.executable, "-c", "import jetskew.config; print(jetskew.config.ROOT)"],
                          env=dict(env, PYTHONPATH=path), cwd=second.parent, capture_output=True, text=True)
    assert root.returncode == 0, root.stderr
    assert root.stdout.strip() == str(second)


def test_a_missing_cell_library_stops_the_merge(second):
    ours = ROOT / MERGED
    before = state(ours)
    missing = sorted((second / "build" / "lib" / CORNER / "cells").glob("*.lib"))[-1]
    missing.unlink()

    result = make(second, environment(None), "merge", f"CORNER={CORNER}")
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert f"no cell library for {missing.stem}" in result.stdout
    assert not (second / MERGED).exists()
    assert state(ours) == before

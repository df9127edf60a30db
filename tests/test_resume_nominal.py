import pytest

from jetskew.config import load_config
from jetskew.decks import constraint
from jetskew.decks.netlist import parameters_of
from jetskew.runs import dataset, runner, sets

CELL = "sky130_fd_sc_hd__dfxtp_4"
KEY = "sky130_fd_sc_hd__dfxtp_4/D"
# every search lands here, s, a whole number of 0.5 ps steps
OFFSET = 72.5e-12


class FakePool:
    """Answers every deck with canned values and keeps the deck names of each run."""
    batch = 8

    def __init__(self):
        self.runs = []

    def run(self, decks, progress=True):
        self.runs.append([deck.name for deck in decks])
        return [canned(deck) for deck in decks]


def canned(deck, offset=OFFSET):
    values = {m: 12.0 if m.endswith(dataset.TRANSIENTS) else offset for m in deck.measures}
    readback = {f"{d.instance}.{p}": 0.0 for d in deck.devices for p in parameters_of(d)}
    return {"name": deck.name, "hash": runner.cache_key(deck.text), "seed": deck.seed, "values": values,
            "failures": {}, "readback": readback, "core_seconds": 1.0}


@pytest.fixture
def data(monkeypatch, tmp_path):
    """Tables under a scratch folder, and deck hashes that need no ngspice."""
    monkeypatch.setattr(dataset, "ROOT", tmp_path)
    monkeypatch.setattr(runner, "ngspice_version", lambda: "ngspice-45")
    return tmp_path


@pytest.fixture(scope="module")
def deck_names():
    benches, samples = sets.constraint_benches([CELL], "tt", [KEY])
    return [deck.name for deck in constraint.nominal_decks(benches[KEY], samples)]


def run(wanted=("nominal",)):
    pool = FakePool()
    assert sets.constraints([CELL], "tt", pool, list(wanted), [KEY]) == 0
    return pool.runs


def nominal_path():
    return dataset.pin_data_path("tt", "nominal", KEY)


def test_a_resume_with_every_hash_matching_runs_nothing(data, deck_names):
    assert run() == [deck_names]
    full = nominal_path().read_bytes()
    assert run() == []
    assert nominal_path().read_bytes() == full


@pytest.mark.parametrize("change", ["hash", "rows", "one row"])
def test_only_the_changed_deck_runs_and_the_table_reads_as_a_full_run(data, deck_names, change):
    run()
    full = nominal_path().read_bytes()
    changed = deck_names[2]
    frame = dataset.read_frame(nominal_path())
    rows = frame["deck"] == changed
    if change == "hash":
        frame.loc[rows, "deck_hash"] = "0" * 64
    elif change == "rows":
        frame = frame[~rows]
    else:
        frame = frame.drop(frame.index[rows][-1])
    dataset.write_frame(frame, nominal_path())

    assert run() == [[changed]]
    assert nominal_path().read_bytes() == full


def test_every_committed_table_writes_back_unchanged(tmp_path):
    benches, samples = sets.constraint_benches(list(load_config("cells.toml")["cells"]), "tt")
    for key, bench in benches.items():
        committed = dataset.pin_data_path("tt", "nominal", key).read_bytes()
        copy = tmp_path / "committed.csv"
        copy.write_bytes(committed)
        merged = sets.merged_nominal(constraint.nominal_decks(bench, samples), dataset.read_frame(copy), None)
        dataset.write_frame(merged, tmp_path / "written.csv")
        assert (tmp_path / "written.csv").read_bytes() == committed, key


def test_the_read_back_comes_from_a_nominal_deck_that_ran(data, deck_names, monkeypatch):
    monkeypatch.setattr(sets, "set_seeds", lambda samples, set_name: [1, 2])
    samples = [f"{CELL}.D.reference.{seed}" for seed in (1, 2)]
    assert run(["nominal", "reference"]) == [deck_names, samples]
    reference = dataset.read_frame(dataset.pin_data_path("tt", "reference", KEY))
    z = [c for c in reference.columns if c.startswith("z:")]
    assert z and (reference[z] == 0).all().all()
    assert run(["nominal", "reference"]) == []


def test_with_no_nominal_deck_run_one_runs_for_the_read_back(data, deck_names, monkeypatch):
    monkeypatch.setattr(sets, "set_seeds", lambda samples, set_name: [1, 2])
    run(["nominal", "reference"])
    dataset.pin_data_path("tt", "reference", KEY).unlink()
    smallest = f"{CELL}.D.nominal.qold.unseen"
    assert run(["nominal", "reference"]) == [[smallest], [f"{CELL}.D.reference.{seed}" for seed in (1, 2)]]

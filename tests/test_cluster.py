"""A Dask cluster's executor gives the same numbers as the process pool."""

import pytest
from dask.distributed import Client, LocalCluster

from jetskew.decks.points import grid_points, unseen_points
from jetskew.decks.testbench import cell_testbench
from jetskew.runs import runner, sets

CELL = "sky130_fd_sc_hd__dfxtp_4"
COMPARED = ("name", "hash", "values", "readback", "failures")


@pytest.fixture(scope="module")
def small_decks():
    kit, samples = sets.setup([CELL], "tt")
    testbench = cell_testbench(CELL, kit)
    points = [grid_points(testbench.grid)[0], unseen_points(testbench.grid, samples["points"]["unseen"])[0]]
    section = kit["nominal_section"]
    return [testbench.deck(f"{CELL}.cluster.{p.label}", [p], section, 1, f"cluster test, {p.label}") for p in points]


def run_fresh(deck_list, executor=None):
    # Workers read the shared cache folder, so a monkeypatched cache_folder would not reach them.
    # Drop the entries instead; an entry that exists after the run was written by ngspice.
    runner.forget(deck_list)
    results = runner.run_decks(deck_list, executor, workers=2, progress=False)
    for deck in deck_list:
        assert (runner.cache_folder() / f"{runner.cache_key(deck.text)}.json").exists()
    return [{key: result[key] for key in COMPARED} for result in results]


def test_dask_executor_matches_process_pool(small_decks):
    try:
        # Run the process pool first: forking after the cluster has started threads here can hang.
        pooled = run_fresh(small_decks)
        with LocalCluster(host="127.0.0.1", n_workers=2, threads_per_worker=1, processes=True,
                          dashboard_address=None) as cluster, Client(cluster) as client:
            clustered = run_fresh(small_decks, client.get_executor())
    finally:
        runner.forget(small_decks)
    assert all(result["failures"] == {} for result in pooled)
    assert all(result["values"] for result in pooled)
    assert clustered == pooled

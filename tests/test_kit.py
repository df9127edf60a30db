import pytest

from jetskew import kit


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_paths("nokit", "tt")


def test_unknown_corner_is_refused():
    with pytest.raises(kit.KitError):
        kit.kit_paths("sky130hd", "nocorner")


def test_mismatch_sigma_by_hand():
    constants = {"nfet_01v8.vth0": 3.356e-3, "pfet_01v8_hvt.vth0": 5.5e-3,
                 "special_nfet_01v8.vth0": 3.356e-3, "special_nfet_01v8.toxe": 3.443e-3,
                 "special_nfet_01v8.voff": 7e-3}
    # 5.5 mV / sqrt(1 * 0.15) = 14.201 mV
    assert kit.mismatch_sigma("pfet_01v8_hvt", "delvto", 1.0, 0.15, constants) == pytest.approx(14.201e-3, rel=1e-4)
    # 7 mV / sqrt(0.36 * 0.15) = 30.123 mV
    assert kit.mismatch_sigma("special_nfet_01v8", "voff", 0.36, 0.15, constants) == pytest.approx(30.123e-3, rel=1e-4)
    with pytest.raises(kit.KitError):
        kit.mismatch_sigma("nfet_05v0", "delvto", 1.0, 0.5, constants)


def test_one_pushout_for_every_constraint_arc():
    cells = {"a": {"violation_delay_degrade_pct": [10.0]}, "b": {"violation_delay_degrade_pct": [10.0]},
             "c": {"violation_delay_degrade_pct": []}}
    assert kit.degrade_pct(cells) == 10.0
    for first, second in ((10.0, 20.0), (20.0, 10.0)):
        with pytest.raises(kit.KitError, match="not one value"):
            kit.degrade_pct({"a": {"violation_delay_degrade_pct": [first]},
                             "b": {"violation_delay_degrade_pct": [second]}})
    with pytest.raises(kit.KitError, match="not one value"):
        kit.degrade_pct({"c": {"violation_delay_degrade_pct": []}})


def test_shipped_pushout_reaches_the_criterion_and_the_library():
    from jetskew.config import BUILD, load_config
    from jetskew.decks import constraint

    facts = kit.load_kit(BUILD, ["sky130_fd_sc_hd__dfxtp_4"])
    assert facts["violation_delay_degrade_pct"] == 10.0
    bench = constraint.ConstraintBench("sky130_fd_sc_hd__dfxtp_4/D", facts)
    assert bench.pushout == "1.1"
    deck = constraint.nominal_decks(bench, load_config("samples.toml"))[0]
    assert "let pushout = 1.1" in deck.text.splitlines()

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

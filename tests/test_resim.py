import pandas as pd

from jetskew.checks.resim import compare_nominal, compare_samples

TOLERANCE_NS = 0.1e-3


def nominal(value):
    return pd.DataFrame({"measure": ["clk_q_delay_rise_g00", "charge_clk_rise"], "value": [value, 0.002]})


def test_nominal_just_past_tolerance():
    assert compare_nominal("cell", nominal(0.30), nominal(0.30 + 0.99e-4), TOLERANCE_NS) == []
    assert len(compare_nominal("cell", nominal(0.30), nominal(0.30 + 1.01e-4), TOLERANCE_NS)) == 1
    assert len(compare_nominal("cell", nominal(0.30 + 1.01e-4), nominal(0.30), TOLERANCE_NS)) == 1


def test_nominal_missing_or_garbled_fails():
    fewer = nominal(0.30).iloc[:1]
    assert compare_nominal("cell", nominal(0.30), fewer, TOLERANCE_NS)
    garbled = nominal(float("nan"))
    assert compare_nominal("cell", nominal(0.30), garbled, TOLERANCE_NS)


def samples(value, deck_hash="abc", z=0.5):
    return pd.DataFrame({"seed": [1], "deck_hash": [deck_hash], "clk_q_delay_rise_g00": [value],
                         "z:x0.delvto": [z], "failures": [""]})


def test_samples_just_past_tolerance():
    assert compare_samples("cell", samples(0.30), samples(0.30 + 0.99e-4), TOLERANCE_NS) == []
    assert len(compare_samples("cell", samples(0.30), samples(0.30 + 1.01e-4), TOLERANCE_NS)) == 1
    assert len(compare_samples("cell", samples(0.30 + 1.01e-4), samples(0.30), TOLERANCE_NS)) == 1


def test_samples_other_deck_missing_seed_and_garbled_fail():
    assert compare_samples("cell", samples(0.30), samples(0.30, deck_hash="other"), TOLERANCE_NS)
    absent = samples(0.30).assign(seed=[2])
    assert compare_samples("cell", samples(0.30), absent, TOLERANCE_NS)
    assert compare_samples("cell", samples(0.30), samples(float("nan")), TOLERANCE_NS)
    assert compare_samples("cell", samples(0.30), samples(0.30, z=0.51), TOLERANCE_NS)

import math

import numpy as np
import pytest

from jetskew.stats.moments import check_sigma, linear_sum, linear_sum_pessimism, statistical_sum


def test_statistical_sum_is_below_the_linear_sum():
    assert statistical_sum(3.0, 4.0) == pytest.approx(5.0)
    assert linear_sum(3.0, 4.0) == pytest.approx(7.0)
    assert statistical_sum(3.0, 0.0) == pytest.approx(linear_sum(3.0, 0.0))


def test_largest_pessimism_is_root_two_less_one_at_equal_sigmas():
    ratios = np.linspace(0.01, 100, 20001)
    pessimism = [linear_sum_pessimism(1.0, r) for r in ratios]
    best = ratios[int(np.argmax(pessimism))]
    assert best == pytest.approx(1.0, abs=0.01)
    assert max(pessimism) == pytest.approx(math.sqrt(2) - 1, abs=1e-6)
    assert linear_sum_pessimism(7.0, 7.0) == pytest.approx(math.sqrt(2) - 1, rel=1e-12)


def test_setup_takes_the_late_launch_early_capture_and_late_constraint():
    launch = {"early": 1.0, "late": 2.0}
    capture = {"early": 3.0, "late": 5.0}
    constraint = {"early": 7.0, "late": 11.0}
    assert check_sigma("setup", launch, capture, constraint) == pytest.approx(math.sqrt(4 + 9 + 121))
    # the same figures with early and late the other way round
    swapped = [{"early": s["late"], "late": s["early"]} for s in (launch, capture, constraint)]
    assert check_sigma("setup", *swapped) == pytest.approx(math.sqrt(1 + 25 + 49))


def test_hold_takes_the_early_launch_late_capture_and_late_constraint():
    launch = {"early": 1.0, "late": 2.0}
    capture = {"early": 3.0, "late": 5.0}
    constraint = {"early": 7.0, "late": 11.0}
    assert check_sigma("hold", launch, capture, constraint) == pytest.approx(math.sqrt(1 + 25 + 121))
    swapped = [{"early": s["late"], "late": s["early"]} for s in (launch, capture, constraint)]
    assert check_sigma("hold", *swapped) == pytest.approx(math.sqrt(4 + 9 + 49))


@pytest.mark.parametrize("bad", [-1.0, float("nan"), float("inf")])
def test_a_bad_sigma_is_refused(bad):
    with pytest.raises(ValueError):
        statistical_sum(bad, 1.0)
    with pytest.raises(ValueError):
        check_sigma("setup", {"early": 1, "late": bad}, {"early": 1, "late": 1}, {"early": 1, "late": 1})


def test_an_unknown_check_or_side_is_refused():
    sides = {"early": 1.0, "late": 1.0}
    with pytest.raises(ValueError):
        check_sigma("recovery", sides, sides, sides)
    with pytest.raises(KeyError):
        check_sigma("setup", {"early": 1.0}, sides, sides)
    with pytest.raises(ValueError):
        linear_sum_pessimism(0.0, 0.0)

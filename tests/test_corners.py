"""Worst corner tests"""

import math

import pytest

from measure import MeasurementError, worst_corner

THD = {"tt_1v80_27": -52.0, "ff_1v98_m40": -44.5, "ss_1v62_85": -49.0}
F3DB = {"tt_1v80_27": 1.002, "ff_1v98_m40": 1.031, "ss_1v62_85": 0.968}


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_of_max_limit(order):
    values = THD if order == "forward" else dict(reversed(list(THD.items())))
    assert worst_corner(values, "max") == ("ff_1v98_m40", -44.5)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_of_min_limit(order):
    values = F3DB if order == "forward" else dict(reversed(list(F3DB.items())))
    assert worst_corner(values, "min") == ("ss_1v62_85", 0.968)


def test_two_corners_both_orders():
    assert worst_corner({"a": 1.0, "b": 2.0}, "max") == ("b", 2.0)
    assert worst_corner({"b": 2.0, "a": 1.0}, "max") == ("b", 2.0)
    assert worst_corner({"a": 1.0, "b": 2.0}, "min") == ("a", 1.0)
    assert worst_corner({"b": 2.0, "a": 1.0}, "min") == ("a", 1.0)


def test_tie_goes_to_first():
    assert worst_corner({"a": 3.0, "b": 3.0}, "max") == ("a", 3.0)


def test_empty():
    with pytest.raises(MeasurementError, match="no corner"):
        worst_corner({}, "max")


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "fast"])
def test_bad_value(bad):
    with pytest.raises(MeasurementError):
        worst_corner({"tt_1v80_27": 1.0, "ss_1v62_85": bad}, "min")


def test_bad_kind():
    with pytest.raises(MeasurementError, match="kind"):
        worst_corner(THD, "worst")

"""Supply sensitivity measure tests"""

import math

import pytest

from measure.supply import SupplyDataError, sensitivity_rows, supply_change, supply_spread


def test_change_is_signed_and_scaled_by_the_reference():
    falling = {1.08: 1.188, 1.2: 1.154, 1.32: 1.131}
    print(supply_change(falling))
    assert supply_change(falling) == pytest.approx((1.131 - 1.188) / 1.154)
    rising = {1.32: 1.188, 1.08: 1.131, 1.2: 1.154}
    assert supply_change(rising) == pytest.approx((1.188 - 1.131) / 1.154)


def test_change_does_not_take_the_end_values_for_the_reference():
    values = {1.08: 2.0, 1.2: 1.0, 1.32: 3.0}
    assert supply_change(values) == pytest.approx(1.0)


def test_spread_takes_the_extremes_in_either_order():
    print(supply_spread({1.08: 0.970, 1.2: 1.000, 1.32: 1.021}))
    assert supply_spread({1.08: 0.970, 1.2: 1.000, 1.32: 1.021}) == pytest.approx(0.051)
    assert supply_spread({1.08: 1.021, 1.2: 1.000, 1.32: 0.970}) == pytest.approx(0.051)
    assert supply_spread({1.08: 1.000, 1.2: 1.030, 1.32: 1.010}) == pytest.approx(0.03 / 1.03)


def test_missing_reference_fails():
    with pytest.raises(SupplyDataError):
        supply_change({1.08: 1.0, 1.32: 1.1})


def test_single_supply_fails():
    with pytest.raises(SupplyDataError):
        supply_spread({1.2: 1.0})


def test_garbled_figure_fails():
    with pytest.raises(SupplyDataError):
        supply_change({1.08: math.nan, 1.2: 1.0, 1.32: 1.1})


def test_rows_per_group_and_figure():
    runs = {("all", 1.08): {"period_ns": 1200.0, "td_ns": 60.0}, ("all", 1.2): {"period_ns": 1150.0, "td_ns": 50.0},
            ("all", 1.32): {"period_ns": 1140.0, "td_ns": 45.0},
            ("pulse", 1.08): {"period_ns": 1160.0, "td_ns": 55.0}, ("pulse", 1.2): {"period_ns": 1150.0, "td_ns": 50.0},
            ("pulse", 1.32): {"period_ns": 1145.0, "td_ns": 47.5}}
    rows = sensitivity_rows(runs, ["all", "pulse"], ["period_ns", "td_ns"])
    print(rows)
    assert [row[:2] for row in rows] == [("all", "period_ns"), ("all", "td_ns"), ("pulse", "period_ns"), ("pulse", "td_ns")]
    assert rows[0][2] == pytest.approx(-60.0 / 1150.0)
    assert rows[3][2] == pytest.approx(-7.5 / 50.0)


def test_rows_with_a_missing_figure_fail():
    runs = {("all", 1.08): {"period_ns": 1200.0}, ("all", 1.2): {"period_ns": 1150.0, "td_ns": 50.0}}
    with pytest.raises(SupplyDataError):
        sensitivity_rows(runs, ["all"], ["period_ns", "td_ns"])


def test_rows_for_a_group_without_runs_fail():
    with pytest.raises(SupplyDataError):
        sensitivity_rows({("all", 1.2): {"period_ns": 1.0}}, ["dac"], ["period_ns"])

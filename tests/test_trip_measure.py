"""Trip voltage measure tests"""

import pytest

from measure.trip import TripDataError, corner_shifts, printed_values, trip_table

PRINTED = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vtrip               =  3.821838e-01 at=  6.743299e-06
period_us = 9.695717e-01
vtrip = 3.821838e-01
delay_ns = -1.25e+01
"""


def test_printed_values_takes_the_bare_line():
    values = printed_values(PRINTED, ["vtrip", "period_us", "delay_ns"])
    print(values)
    assert values["vtrip"] == pytest.approx(0.3821838)
    assert values["period_us"] == pytest.approx(0.9695717)
    assert values["delay_ns"] == pytest.approx(-12.5)


def test_missing_value_fails():
    with pytest.raises(TripDataError):
        printed_values(PRINTED, ["vtrip", "vref"])


def test_garbled_value_fails():
    with pytest.raises(TripDataError):
        printed_values("vtrip = 3.8x2e-01\n", ["vtrip"])


def test_shift_split_by_corner_and_sign():
    trip = {("tt", 27): 0.380, ("ss", 27): 0.410, ("ff", 27): 0.355}
    diode = {("tt", 27): 0.100, ("ss", 27): 0.125, ("ff", 27): 0.078}
    shifts = corner_shifts(trip, diode)
    print(shifts)
    assert shifts[("ss", 27)] == pytest.approx((0.030, 0.025, 0.005))
    assert shifts[("ff", 27)] == pytest.approx((-0.025, -0.022, -0.003))
    assert shifts[("tt", 27)] == pytest.approx((0.0, 0.0, 0.0))


def test_shift_uses_the_same_temperature():
    trip = {("tt", 0): 0.390, ("tt", 70): 0.370, ("ss", 70): 0.400}
    diode = {("tt", 0): 0.150, ("tt", 70): 0.090, ("ss", 70): 0.110}
    shifts = corner_shifts(trip, diode)
    assert shifts[("ss", 70)] == pytest.approx((0.030, 0.020, 0.010))


def test_shift_without_reference_fails():
    with pytest.raises(TripDataError):
        corner_shifts({("ss", 27): 0.41}, {("ss", 27): 0.12})


def test_table_rows_in_order_with_split_shift():
    loops = {("tt", 27.0): {"vtrip": 0.3399, "delay_ns": 50.1, "period_us": 0.9175},
             ("ss_cold", 0.0): {"vtrip": 0.3768, "delay_ns": 65.7, "period_us": 1.1625}}
    shifts = {("tt", 27.0): (0.0, 0.0, 0.0), ("ss_cold", 0.0): (0.0334, 0.0248, 0.0086)}
    table = trip_table(loops, shifts)
    print(table)
    lines = table.splitlines()
    assert lines[0] == lines[2] == lines[-1]
    assert lines[3].split() == ["tt", "27", "0.3399", "+0.0", "+0.0", "+0.0", "50.1", "0.9175"]
    assert lines[4].split() == ["ss_cold", "0", "0.3768", "+33.4", "+24.8", "+8.6", "65.7", "1.1625"]


def test_table_without_shift_fails():
    with pytest.raises(TripDataError):
        trip_table({("ff_hot", 70.0): {"vtrip": 0.31, "delay_ns": 46.2, "period_us": 0.771}}, {})


def test_table_with_missing_figure_fails():
    with pytest.raises(TripDataError):
        trip_table({("tt", 27.0): {"vtrip": 0.34, "period_us": 0.9175}}, {("tt", 27.0): (0.0, 0.0, 0.0)})

"""Model parameter and agreement tests"""

import pytest

from measure.model import (SUPPLIES, TEMPERATURES, LoopPoint, ModelDataError, agreement, code_scales,
                           dac_parameters, loop_parameters, loop_point, model_frequencies, parameter_text, printed)

VDD = 1.2
CURRENT = 127e-9
CAPACITANCE = 0.33e-12
TRIP = 0.35
RAMP_TIME = CAPACITANCE * TRIP / CURRENT
DELAY = 30e-9
RELEASE = 0.3e-6


def loop_waves(decisions=5, current=CURRENT, first=1.0e-6, step=0.1e-9):
    """A loop that decides at TRIP, pulses OSC for 25 ns and releases the ramp DELAY later."""
    period = RAMP_TIME + DELAY
    count = int((first + (decisions - 1) * period + 50e-9) / step)
    time = [index * step for index in range(count)]
    ramp, cmp, discharge, osc = [], [], [], []
    for when in time:
        if when < first:
            levels = (TRIP * when / first, 0, 0, 0)
        else:
            since = (when - first) % period
            levels = (TRIP if since < 10e-9 else 0.0 if since < DELAY else TRIP * (since - DELAY) / RAMP_TIME,
                      since < 25e-9, 10e-9 <= since < DELAY, 3e-9 <= since < 28e-9)
        ramp.append(levels[0])
        cmp.append(VDD * levels[1])
        discharge.append(VDD * levels[2])
        osc.append(VDD * levels[3])
    return time, ramp, cmp, discharge, osc, [current] * len(time), [0.55] * len(time)


def test_loop_point_known_answer():
    print("a loop of 127 nA, 0.33 pF and 0.35 V with 30 ns from decision to release")
    time, ramp, cmp, discharge, osc, current, dac_out = loop_waves()
    point = loop_point(time, ramp, cmp, discharge, osc, current, dac_out, VDD, RELEASE)
    assert point.period == pytest.approx(RAMP_TIME + DELAY, rel=1e-4)
    assert point.delay == pytest.approx(DELAY, rel=1e-2)
    assert point.charge == pytest.approx(CAPACITANCE * TRIP, rel=1e-3)
    assert point.trip == pytest.approx(TRIP, rel=1e-3)
    assert point.high_time == pytest.approx(25e-9, rel=1e-2)
    assert point.current == pytest.approx(CURRENT, rel=1e-6)
    assert point.dac_level == pytest.approx(0.55, rel=1e-6)
    assert point.first_edge == pytest.approx(1.0e-6 + 3e-9 - RELEASE, rel=1e-3)


def test_loop_point_averages_the_current_over_the_period():
    print("a current of 227 nA during the 30 ns delay and 127 nA in the ramp")
    time, ramp, cmp, discharge, osc, current, dac_out = loop_waves()
    period = RAMP_TIME + DELAY
    current = [CURRENT + (100e-9 if when >= 1.0e-6 and (when - 1.0e-6) % period < DELAY else 0.0) for when in time]
    point = loop_point(time, ramp, cmp, discharge, osc, current, dac_out, VDD, RELEASE)
    assert point.current == pytest.approx(CURRENT + 100e-9 * DELAY / period, rel=1e-3)
    assert point.charge == pytest.approx(point.current * RAMP_TIME, rel=1e-3)


def test_loop_point_times_from_the_right_edges():
    print("CMP and DISCHARGE swapped: the delay runs from 10 to 25 ns")
    time, ramp, cmp, discharge, osc, current, dac_out = loop_waves()
    point = loop_point(time, ramp, discharge, cmp, osc, current, dac_out, VDD, RELEASE)
    assert point.delay == pytest.approx(15e-9, rel=1e-2)


def test_loop_point_follows_the_current():
    print("twice the current reads twice the charge for the same waveform")
    time, ramp, cmp, discharge, osc, current, dac_out = loop_waves(current=2 * CURRENT)
    point = loop_point(time, ramp, cmp, discharge, osc, current, dac_out, VDD, RELEASE)
    assert point.charge == pytest.approx(2 * CAPACITANCE * TRIP, rel=1e-3)


def test_loop_point_rejects_bad_runs():
    print("reversed current, too few decisions, no release, a short column")
    time, ramp, cmp, discharge, osc, current, dac_out = loop_waves()
    with pytest.raises(ModelDataError, match="must flow into DAC_OUT"):
        loop_point(time, ramp, cmp, discharge, osc, [-value for value in current], dac_out, VDD, RELEASE)
    with pytest.raises(ModelDataError, match="decisions"):
        loop_point(*loop_waves(decisions=2), VDD, RELEASE)
    with pytest.raises(ModelDataError, match="not released"):
        loop_point(time, ramp, cmp, [0.0] * len(time), osc, current, dac_out, VDD, RELEASE)
    with pytest.raises(ModelDataError, match="points"):
        loop_point(time, ramp[:-1], cmp, discharge, osc, current, dac_out, VDD, RELEASE)


def test_dac_parameters_known_answer_and_faults():
    print("95 nA at code 0 and 158 nA at code 63")
    assert dac_parameters({0: 95e-9, 63: 158e-9}) == (pytest.approx(95e-9), pytest.approx(1e-9))
    with pytest.raises(ModelDataError, match="code 63"):
        dac_parameters({0: 95e-9})
    with pytest.raises(ModelDataError, match="falls"):
        dac_parameters({0: 158e-9, 63: 95e-9})
    with pytest.raises(ModelDataError, match="positive"):
        dac_parameters({0: -95e-9, 63: 158e-9})
    with pytest.raises(ModelDataError, match="finite"):
        dac_parameters({0: float("nan"), 63: 158e-9})


def test_printed_values_take_the_last_and_need_every_name():
    print("two prints of one name, then a garbled and a missing one")
    text = "dac_code0 = 1e-7\nnoise\ndac_code0 = 9.5e-08\ndac_code63 = 1.58e-07\n"
    assert printed(text, ["dac_code0", "dac_code63"]) == {"dac_code0": 9.5e-08, "dac_code63": 1.58e-07}
    with pytest.raises(ModelDataError, match="dac_code63"):
        printed("dac_code0 = 9.5e-08\ndac_code63 = nan\n", ["dac_code0", "dac_code63"])
    with pytest.raises(ModelDataError, match="dac_code63"):
        printed("dac_code0 = 9.5e-08\n", ["dac_code0", "dac_code63"])


def grid_points(charge=CAPACITANCE * TRIP):
    return {(temp, vdd): LoopPoint(1e-6, charge * (1 + temp / 1000), TRIP, DELAY + vdd * 1e-9, 25e-9,
                                   CURRENT, 0.55, 1e-6)
            for temp in TEMPERATURES for vdd in SUPPLIES}


LOADED = LoopPoint(1e-6, 2 * CAPACITANCE * 0.4, 0.4, 20e-9, 25e-9, CURRENT, 0.55, 1e-6)


def test_loop_parameters_anchor_the_mirror_loop_on_the_loaded_one():
    print("c_ramp and the own point from the loaded loop and the DAC current, the variation from the mirror loop")
    capacitance, tables = loop_parameters(grid_points(), LOADED, (27.0, 1.2), CURRENT)
    assert capacitance == pytest.approx(CURRENT * 0.98e-6 / 0.4)
    assert tables[(27.0, 1.2)] == (pytest.approx(0.4), pytest.approx(20e-9))
    assert tables[(70.0, 1.32)] == (pytest.approx(0.4 * 1.070 / 1.027), pytest.approx(20.12e-9))
    assert tables[(0.0, 1.08)] == (pytest.approx(0.4 / 1.027), pytest.approx(19.88e-9))
    with pytest.raises(ModelDataError, match="own"):
        loop_parameters(grid_points(), LOADED, (27.0, 1.25), CURRENT)
    with pytest.raises(ModelDataError, match="trip"):
        loop_parameters(grid_points(), LOADED._replace(trip=-0.4), (27.0, 1.2), CURRENT)
    with pytest.raises(ModelDataError, match="DAC current"):
        loop_parameters(grid_points(), LOADED, (27.0, 1.2), -CURRENT)


def test_parameter_text_lists_every_entry_once():
    print("six scalars and nine points of each table")
    scalars = {"i_base": 95e-9, "i_lsb": 1e-9, "c_ramp": CAPACITANCE, "t_wake": 1e-6, "t_reset": 1e-7,
               "t_high": 25e-9}
    tables = {(temp, vdd): (TRIP * (1 + temp / 1000), DELAY) for temp in TEMPERATURES for vdd in SUPPLIES}
    scales = {0: 1.02, 63: 0.995}
    lines = parameter_text(scalars, tables, scales, "test").splitlines()
    assert lines[0] == "# test"
    assert [line.split()[0] for line in lines[1:7]] == list(scalars)
    assert sum(line.startswith("v_trip ") for line in lines) == 9
    assert sum(line.startswith("t_d ") for line in lines) == 9
    assert "v_trip 70 1.32 3.745000000e-01" in lines
    assert lines[-2:] == ["v_trip_code 0 1.020000000e+00", "v_trip_code 63 9.950000000e-01"]
    with pytest.raises(ModelDataError, match="t_high"):
        parameter_text({name: value for name, value in scalars.items() if name != "t_high"}, tables, scales, "test")
    with pytest.raises(ModelDataError, match="code 63"):
        parameter_text(scalars, tables, {0: 1.02}, "test")
    del tables[(0.0, 1.08)]
    with pytest.raises(ModelDataError, match="0 C and 1.08 V"):
        parameter_text(scalars, tables, scales, "test")


def test_code_scales_take_each_charge_against_code_32():
    print("2% more charge at code 0 and 1% less at code 63, each with a delay 5 ns off code 32's")
    ramp = 0.9e-6
    points = {32: LoopPoint(ramp + DELAY, 0.0, TRIP, DELAY, 25e-9, CURRENT, 0.55, 1e-6)}
    points[0] = points[32]._replace(current=95e-9, period=1.02 * ramp * CURRENT / 95e-9 + DELAY, delay=DELAY - 5e-9)
    points[63] = points[32]._replace(current=158e-9, period=0.99 * ramp * CURRENT / 158e-9 + DELAY,
                                     delay=DELAY + 5e-9)
    scales = code_scales(points)
    assert scales == {0: pytest.approx(1.02, rel=1e-9), 63: pytest.approx(0.99, rel=1e-9)}
    swapped = code_scales({0: points[63], 32: points[32], 63: points[0]})
    assert swapped == {0: pytest.approx(0.99, rel=1e-9), 63: pytest.approx(1.02, rel=1e-9)}
    with pytest.raises(ModelDataError, match="code 63"):
        code_scales({0: points[0], 32: points[32]})
    with pytest.raises(ModelDataError, match="charge"):
        code_scales({**points, 0: points[0]._replace(current=-95e-9)})


def test_model_frequencies_need_every_code():
    print("three codes printed, then one missing and one garbled")
    text = "code 0 frequency_hz 7.9e5\ncode 32 frequency_hz 1.05e6\ncode 63 frequency_hz 1.29e6\n"
    assert model_frequencies(text) == {0: 7.9e5, 32: 1.05e6, 63: 1.29e6}
    with pytest.raises(ModelDataError, match=r"\[63\]"):
        model_frequencies("code 0 frequency_hz 7.9e5\ncode 32 frequency_hz 1.05e6\n")
    with pytest.raises(ModelDataError, match=r"\[32\]"):
        model_frequencies("code 0 frequency_hz 7.9e5\ncode 32 frequency_hz x\ncode 63 frequency_hz 1.29e6\n")


def test_agreement_picks_the_worst_in_either_order():
    print("2% at code 0 against 1% at code 63, then the other way round")
    transistors = {0: 0.8e6, 32: 1.0e6, 63: 1.2e6}
    assert agreement({0: 0.816e6, 32: 1.0e6, 63: 1.188e6}, transistors) == (pytest.approx(2.0), 0)
    assert agreement({0: 0.808e6, 32: 1.0e6, 63: 1.224e6}, transistors) == (pytest.approx(2.0), 63)
    assert agreement({0: 0.8e6, 32: 0.97e6, 63: 1.2e6}, transistors) == (pytest.approx(3.0), 32)
    with pytest.raises(ModelDataError, match="code 32"):
        agreement({0: 0.8e6, 63: 1.2e6}, transistors)
    with pytest.raises(ModelDataError, match="reads 0"):
        agreement({0: 0.8e6, 32: 1.0e6, 63: 1.2e6}, {0: 0.8e6, 32: 0.0, 63: 1.2e6})

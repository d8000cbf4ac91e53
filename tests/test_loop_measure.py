"""Oscillator loop measurement tests"""

import pytest

from measure.loop import pulses_per_ramp, release_times, step_settling

VDD = 1.2


def pulse_train(edges, width, stop, step=1e-9):
    """A 0 to VDD pulse train with 1 ns edges, rising at each time in edges."""
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise - step, 0.0), (rise, VDD), (rise + width, VDD), (rise + width + step, 0.0)]
    points.append((stop, 0.0))
    return [time for time, _ in points], [value for _, value in points]


def sawtooth(starts, top, period, stop):
    """Ramps from 0 V at each start to top after period, then an instant discharge."""
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + period, top), (start + period + 1e-9, 0.0)]
    points.append((stop, 0.0))
    return [time for time, _ in points], [value for _, value in points]


def resample(time, values, grid):
    out = []
    index = 0
    for when in grid:
        while index < len(time) - 2 and time[index + 1] < when:
            index += 1
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        out.append(v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0))
    return out


def test_one_pulse_per_ramp():
    print("one OSC pulse in each of four ramps")
    grid = [index * 1e-9 for index in range(5001)]
    ramp_time, ramp = sawtooth([0.0, 1e-6, 2e-6, 3e-6, 4e-6], 0.35, 0.95e-6, 5e-6)
    osc_time, osc = pulse_train([0.95e-6, 1.95e-6, 2.95e-6, 3.95e-6], 40e-9, 5e-6)
    counts = pulses_per_ramp(grid, resample(ramp_time, ramp, grid), resample(osc_time, osc, grid), VDD, 0.1)
    assert counts == [1, 1, 1, 1]


def test_double_pulse_is_counted_in_its_ramp():
    print("a second pulse in the third ramp only")
    grid = [index * 1e-9 for index in range(5001)]
    ramp_time, ramp = sawtooth([0.0, 1e-6, 2e-6, 3e-6, 4e-6], 0.35, 0.95e-6, 5e-6)
    osc_time, osc = pulse_train([0.95e-6, 1.95e-6, 2.95e-6, 3.2e-6, 3.95e-6], 40e-9, 5e-6)
    counts = pulses_per_ramp(grid, resample(ramp_time, ramp, grid), resample(osc_time, osc, grid), VDD, 0.1)
    assert counts == [1, 1, 2, 1]
    assert max(counts) == 2


def test_ramp_level_must_be_crossed():
    grid = [index * 1e-9 for index in range(2001)]
    ramp_time, ramp = sawtooth([0.0, 1e-6], 0.05, 0.95e-6, 2e-6)
    with pytest.raises(ValueError, match="fewer than two ramps"):
        pulses_per_ramp(grid, resample(ramp_time, ramp, grid), [0.0] * len(grid), VDD, 0.1)


def test_release_time_known_answer():
    print("CMP falls 30 ns, then 70 ns, after DISCHARGE rises")
    grid = [index * 1e-9 for index in range(3001)]
    discharge_time, discharge = pulse_train([1e-6, 2e-6], 50e-9, 3e-6)
    # Let CMP fall 30 ns and 70 ns after the discharge rises
    cmp_time = [0.0, 0.989e-6, 0.99e-6, 1.03e-6, 1.031e-6, 1.989e-6, 1.99e-6, 2.07e-6, 2.071e-6, 3e-6]
    cmp = [0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD, 0.0, 0.0]
    times = release_times(grid, resample(discharge_time, discharge, grid), resample(cmp_time, cmp, grid), VDD)
    assert times == pytest.approx([30.5e-9, 70.5e-9], abs=1e-9)
    assert max(times) == pytest.approx(70.5e-9, abs=1e-9)


def test_release_needs_a_discharge():
    grid = [index * 1e-9 for index in range(101)]
    with pytest.raises(ValueError, match="DISCHARGE never rises"):
        release_times(grid, [0.0] * len(grid), [0.0] * len(grid), VDD)


def test_step_settling_sign_and_size():
    print("a step whose first period is 5% long, then one whose first period is 3% short")
    edges = [0.2e-6 + index * 1e-6 for index in range(5)]
    edges += [edges[-1] + 1.05e-6]
    edges += [edges[-1] + 1.1e-6 * (index + 1) for index in range(4)]
    edges += [edges[-1] + 0.97e-6]
    edges += [edges[-1] + 1.0e-6 * (index + 1) for index in range(4)]
    stop = edges[-1] + 0.5e-6
    time, osc = pulse_train(edges, 40e-9, stop)
    first_step = edges[4] - 0.1e-6
    second_step = edges[9] - 0.1e-6
    found = step_settling(time, osc, VDD, [first_step, second_step], stop)
    assert found[0].error == pytest.approx(1.05 / 1.1 - 1.0, abs=1e-3)
    assert found[1].error == pytest.approx(0.97 / 1.0 - 1.0, abs=1e-3)
    assert found[0].error < 0 and found[1].error < 0
    assert found[0].settled_period == pytest.approx(1.1e-6, rel=1e-3)


def test_step_settling_rejects_short_steps():
    time, osc = pulse_train([0.2e-6, 1.2e-6, 2.2e-6], 40e-9, 3e-6)
    with pytest.raises(ValueError, match="fewer than"):
        step_settling(time, osc, VDD, [0.1e-6], 3e-6)
    with pytest.raises(ValueError, match="steps must rise"):
        step_settling(time, osc, VDD, [2e-6, 1e-6], 3e-6)


def test_largest_shift_picks_either_side():
    from measure.loop import largest_shift
    print("periods 1% long and 3% short about their mean, in both orders")
    assert largest_shift([1.01, 0.97, 1.02]) == pytest.approx(0.03, abs=1e-12)
    assert largest_shift([1.03, 0.99, 0.98]) == pytest.approx(0.03, abs=1e-12)
    with pytest.raises(ValueError, match="at least two"):
        largest_shift([1.0])

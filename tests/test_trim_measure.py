"""Trim code measurement tests"""

import pytest

from measure.trim import (Window, best_measured, code_frequencies, estimate_code, largest_step, schedule,
                          sequenced_frequencies)

VDD = 1.2


def train(edges, stop, width=40e-9, step=1e-9):
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise - step, 0.0), (rise, VDD), (rise + width, VDD), (rise + width + step, 0.0)]
    points.append((stop, 0.0))
    return [time for time, _ in points], [value for _, value in points]


def test_schedule_lays_windows_end_to_end():
    print("three windows, the first 1 us longer")
    windows = schedule([0, 32, 63], 0.5e-6, 2e-6, first_extra=1e-6)
    assert windows[0].code == 0
    assert (windows[0].start, windows[0].stop) == pytest.approx((0.5e-6, 3.5e-6))
    assert windows[1].start == pytest.approx(3.5e-6) and windows[2].stop == pytest.approx(7.5e-6)
    with pytest.raises(ValueError, match="outside"):
        schedule([64], 0.0, 1e-6)


def test_code_frequencies_take_the_last_period():
    print("a code whose first period is long, then a faster code")
    edges = [0.1e-6, 1.3e-6, 2.3e-6, 3.3e-6, 3.8e-6, 4.3e-6, 4.8e-6]
    time, osc = train(edges, 5e-6)
    windows = [Window(10, 0.0, 3.5e-6), Window(20, 3.5e-6, 5e-6)]
    found = code_frequencies(time, osc, VDD, windows)
    assert found[10] == pytest.approx(1.0e6, rel=1e-3)
    assert found[20] == pytest.approx(2.0e6, rel=1e-3)


def test_code_frequencies_need_whole_periods():
    time, osc = train([0.1e-6, 1.1e-6], 2e-6)
    with pytest.raises(ValueError, match="fewer than 1"):
        code_frequencies(time, osc, VDD, [Window(5, 0.5e-6, 2e-6)])


def test_scaled_windows_shrink_with_code():
    windows = schedule([0, 63], 0.0, 2.0e-6, scaled=True)
    assert windows[0].stop == pytest.approx(2.0e-6)
    assert windows[1].stop - windows[1].start == pytest.approx(2.0e-6 * 95 / 158)


def test_estimate_interpolates_between_codes():
    print("linear DAC: 0.76 MHz at code 0, 1.23 MHz at code 63")
    frequencies = {0: 0.76e6, 32: 0.76e6 + 32 * 0.47e6 / 63, 63: 1.23e6}
    assert estimate_code(frequencies) == round(0.24e6 / (0.47e6 / 63))
    assert estimate_code({0: 1.05e6, 63: 1.5e6}) == 0
    assert estimate_code({0: 0.5e6, 63: 0.9e6}) == 63


def test_best_measured_picks_the_nearest_in_either_order():
    assert best_measured({3: 0.995e6, 4: 1.003e6}) == (4, pytest.approx(0.3))
    assert best_measured({4: 1.006e6, 3: 0.997e6}) == (3, pytest.approx(0.3))


def test_largest_step_in_both_directions():
    frequencies = {code: 1e6 for code in (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32)}
    frequencies[8] = 1.012e6
    assert largest_step(frequencies) == pytest.approx(1.2, rel=1e-6)
    frequencies[8] = 1e6
    frequencies[16] = 0.985e6
    assert largest_step(frequencies) == pytest.approx(1.5, rel=1e-6)
    del frequencies[31]
    with pytest.raises(ValueError, match="not measured"):
        largest_step(frequencies)


def test_sequenced_frequencies_follow_the_edges():
    print("code 5 from edge 1 to 2, code 9 from edge 2 to 3, code 5 again from edge 3 to 4")
    edges = [0.5e-6, 1.5e-6, 2.0e-6, 2.8e-6]
    time, osc = train(edges, 3.5e-6)
    found = sequenced_frequencies(time, osc, VDD, [32, 5, 9, 5])
    assert found[9] == pytest.approx(2.0e6, rel=1e-3)
    assert found[5] == pytest.approx(1.25e6, rel=1e-3)
    assert 32 not in found
    with pytest.raises(ValueError, match="are needed"):
        sequenced_frequencies(time, osc, VDD, [32, 5, 9, 5, 7])

"""Trim code measurement tests"""

import pytest

from measure.trim import best_bracketed, best_measured, largest_step, period_codes, settled_frequencies

VDD = 1.2


def train(edges, stop, width=40e-9, step=1e-9):
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise - step, 0.0), (rise, VDD), (rise + width, VDD), (rise + width + step, 0.0)]
    points.append((stop, 0.0))
    return [time for time, _ in points], [value for _, value in points]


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


def code_pins(time, codes_at):
    """Six trim pin waveforms that hold codes_at(t) at each time point."""
    return [[VDD if (codes_at(when) >> bit) & 1 else 0.0 for when in time] for bit in range(6)]


def test_period_codes_read_each_period_and_its_code():
    print("periods of 1.0, 0.5 and 0.8 us at codes 5, 9 and 40")
    edges = [0.5e-6, 1.5e-6, 2.0e-6, 2.8e-6]
    time, osc = train(edges, 3.5e-6)
    pins = code_pins(time, lambda when: 5 if when < 1.6e-6 else (9 if when < 2.1e-6 else 40))
    found = period_codes(time, osc, pins, VDD)
    assert [code for code, _, _ in found] == [5, 9, 40]
    assert [start for _, start, _ in found] == pytest.approx([0.5e-6, 1.5e-6, 2.0e-6], rel=1e-3)
    assert [period for _, _, period in found] == pytest.approx([1.0e-6, 0.5e-6, 0.8e-6], rel=1e-3)


def test_period_codes_reject_missing_pins_and_edges():
    print("five pins, then a single edge")
    time, osc = train([0.5e-6, 1.5e-6], 2e-6)
    with pytest.raises(ValueError, match="six trim pins"):
        period_codes(time, osc, code_pins(time, lambda when: 0)[:5], VDD)
    time, osc = train([0.5e-6], 2e-6)
    with pytest.raises(ValueError, match="no whole period"):
        period_codes(time, osc, code_pins(time, lambda when: 0), VDD)


def test_settled_frequencies_keep_only_second_periods():
    print("code 5 twice, code 9 once, code 7 twice")
    periods = [(5, 0.0, 1.1e-6), (5, 1.1e-6, 1.0e-6), (9, 2.1e-6, 0.7e-6), (7, 2.8e-6, 0.9e-6), (7, 3.7e-6, 0.8e-6)]
    found = settled_frequencies(periods)
    assert found == {5: pytest.approx(1.0e6), 7: pytest.approx(1.25e6)}
    with pytest.raises(ValueError, match="two periods"):
        settled_frequencies([(5, 0.0, 1e-6), (9, 1e-6, 1e-6)])


def test_best_bracketed_needs_neighbours_either_side():
    print("codes 20 and 21 either side of 1 MHz, in both orders of nearness")
    assert best_bracketed({20: 0.996e6, 21: 1.002e6, 32: 1.08e6}) == (21, pytest.approx(0.2))
    assert best_bracketed({21: 1.006e6, 20: 0.998e6}) == (20, pytest.approx(0.2))
    with pytest.raises(ValueError, match="adjacent"):
        best_bracketed({20: 0.996e6, 22: 1.002e6})


def test_best_bracketed_accepts_the_end_codes():
    print("every code below 1 MHz up to 63, then every code above it from 0")
    assert best_bracketed({62: 0.97e6, 63: 0.98e6}) == (63, pytest.approx(2.0))
    assert best_bracketed({0: 1.03e6, 1: 1.04e6}) == (0, pytest.approx(3.0))
    with pytest.raises(ValueError, match="adjacent"):
        best_bracketed({61: 0.97e6, 62: 0.98e6})

"""Trim code measurement tests"""

import pytest

from measure.trim import best_measured, largest_step, sequenced_frequencies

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


def test_sequenced_frequencies_follow_the_edges():
    print("code 5 from edge 1 to 2, code 9 from edge 2 to 3, code 5 again from edge 3 to 4")
    edges = [0.5e-6, 1.5e-6, 2.0e-6, 2.8e-6]
    time, osc = train(edges, 3.5e-6)
    found = sequenced_frequencies(time, osc, VDD, [32, 5, 9, 5])
    assert found[9] == pytest.approx(2.0e6, rel=1e-3)
    assert found[5] == pytest.approx(1.0e6, rel=1e-3)
    assert 32 not in found
    with pytest.raises(ValueError, match="are needed"):
        sequenced_frequencies(time, osc, VDD, [32, 5, 9, 5, 7])


def test_sequenced_frequencies_keep_the_later_period():
    print("codes 5, 5, 9, 9 after the wake-up period, each first period disturbed")
    edges = [0.5e-6, 1.5e-6, 2.0e-6, 2.8e-6, 3.0e-6]
    time, osc = train(edges, 3.5e-6)
    codes = [32, 5, 5, 9, 9]
    later = sequenced_frequencies(time, osc, VDD, codes, keep_last=True)
    earlier = sequenced_frequencies(time, osc, VDD, codes)
    assert later[5] == pytest.approx(2.0e6, rel=1e-3)
    assert later[9] == pytest.approx(5.0e6, rel=1e-3)
    assert earlier[5] == pytest.approx(1.0e6, rel=1e-3)
    assert earlier[9] == pytest.approx(1.25e6, rel=1e-3)
    assert 32 not in later

"""Trim code measurement tests"""

import pytest

from measure.trim import (
    FIT_CODES, GROUP_UNITS, best_bracketed, best_measured, code_current, derived_steps, fit_period, group_currents, largest_step,
    measured_window, period_codes, settled_frequencies, step_agreement, step_max)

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
    pairs = [(7, 8), (15, 16)]
    frequencies = {code: 1e6 for code in (7, 8, 15, 16)}
    frequencies[8] = 1.012e6
    assert largest_step(frequencies, pairs) == pytest.approx(1.2, rel=1e-6)
    frequencies[8] = 1e6
    frequencies[16] = 0.985e6
    assert largest_step(frequencies, pairs) == pytest.approx(1.5, rel=1e-6)
    del frequencies[15]
    with pytest.raises(ValueError, match="not measured"):
        largest_step(frequencies, pairs)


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


# Groups of 1 nA a unit, with the period 1/f = a / I + t_d of a known loop
UNIT = 1e-9
A = 100e-9 * 0.98e-6
T_D = 20e-9


def nominal_groups(scale=1.0):
    return {group: scale * units * UNIT for group, units in GROUP_UNITS.items()}


def loop_frequencies(groups, codes):
    return {code: 1.0 / (A / code_current(groups, code) + T_D) for code in codes}


def test_code_current_adds_the_set_groups():
    print("codes 0, 1, 32 and 63 of 1 nA units")
    groups = nominal_groups()
    assert [code_current(groups, code) * 1e9 for code in (0, 1, 32, 63)] == pytest.approx([95, 96, 127, 158])
    with pytest.raises(ValueError, match="outside"):
        code_current(groups, 64)


def test_fit_recovers_the_loop_and_derives_its_steps():
    print("a loop of a = 98 fC and t_d = 20 ns, simulated at 0, 1, 31, 32 and 63")
    groups = nominal_groups()
    frequencies = loop_frequencies(groups, FIT_CODES)
    a, t_d = fit_period(frequencies, groups)
    assert a == pytest.approx(A, rel=1e-9)
    assert t_d == pytest.approx(T_D, rel=1e-6)
    steps = derived_steps(groups, a, t_d)
    assert len(steps) == 63
    truth = loop_frequencies(groups, (31, 32))
    assert steps[(31, 32)] == pytest.approx(100.0 * (truth[32] / truth[31] - 1.0), rel=1e-9)
    # The 0-1 step of 95 + 1 units is near 1/95 of the current, less the delay's share
    assert 0.9 < steps[(0, 1)] < 1.06


def test_fit_refuses_too_few_codes_and_a_rising_period():
    print("two codes, then a period that rises with the current")
    groups = nominal_groups()
    with pytest.raises(ValueError, match="three"):
        fit_period(loop_frequencies(groups, (0, 63)), groups)
    backwards = {0: 1.1e6, 31: 1.0e6, 63: 0.9e6}
    with pytest.raises(ValueError, match="does not fall"):
        fit_period(backwards, groups)


def test_agreement_reads_the_wider_pair_in_either_order():
    print("the simulated 31-32 step 0.15% wide of the derived one, then the 0-1 step 0.05% wide")
    groups = nominal_groups()
    frequencies = loop_frequencies(groups, FIT_CODES)
    derived = derived_steps(groups, *fit_period(frequencies, groups))
    assert step_agreement(frequencies, derived) == pytest.approx(0.0, abs=1e-6)
    wide = dict(frequencies)
    wide[32] *= 1.0015
    wide[1] *= 1.0005
    assert step_agreement(wide, derived) == pytest.approx(0.15 * 0.993, rel=0.02)
    near = dict(frequencies)
    near[32] *= 1.0005
    near[1] *= 1.0015
    assert step_agreement(near, derived) == pytest.approx(0.15, rel=0.02)


def test_step_max_takes_the_larger_of_simulated_and_derived_in_either_order():
    print("a simulated 0-1 step of 1.3% rising, then falling, then 0.1% below the derived steps")
    groups = nominal_groups()
    frequencies = loop_frequencies(groups, FIT_CODES)
    derived = derived_steps(groups, *fit_period(frequencies, groups))
    largest = max(derived.values())
    assert step_max(frequencies, derived) == (pytest.approx(largest), (0, 1))
    frequencies.update({0: 1.0e6, 1: 1.013e6})
    assert step_max(frequencies, derived) == (pytest.approx(1.3), (0, 1))
    frequencies.update({0: 1.013e6, 1: 1.0e6})
    assert step_max(frequencies, derived) == (pytest.approx(100.0 * (1.0 - 1.0 / 1.013)), (0, 1))
    frequencies.update({0: 1.0e6, 1: 1.001e6})
    assert step_max(frequencies, derived)[0] == pytest.approx(largest)


def test_step_max_without_derived_steps_needs_every_bounding_step():
    print("the bounding codes with a 1.25% step at 7-8, then code 16 missing")
    frequencies = {code: 1e6 * (1.0 + 0.01 * code) for code in (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32)}
    frequencies[8] = frequencies[7] * 1.0125
    assert step_max(frequencies) == (pytest.approx(1.25), (7, 8))
    del frequencies[16]
    with pytest.raises(ValueError, match="not simulated"):
        step_max(frequencies)


def current_record(groups, pull_down=0.0, swap=None):
    """Source and pull-down waveforms: each group's current from 1 to 3 us, zero before."""
    time = [0.0, 0.999e-6, 1.0e-6, 3.0e-6]
    sources, pull_downs = {}, {}
    for group, current in groups.items():
        taken = groups[swap[group]] if swap and group in swap else current
        sources[group] = [0.0, 0.0, taken + pull_down, taken + pull_down]
        pull_downs[group] = [0.0, 0.0, pull_down, pull_down]
    return time, sources, pull_downs


def test_group_currents_average_the_window_less_the_pull_down():
    print("1 nA units with 0.3 nA of pull-down leakage on every rail, read from 1.5 to 2.5 us")
    groups = nominal_groups()
    time, sources, pull_downs = current_record(groups, pull_down=0.3e-9)
    found = group_currents(time, sources, pull_downs, (1.5e-6, 2.5e-6))
    assert found == {group: pytest.approx(current, rel=1e-9) for group, current in groups.items()}
    print("the window half before the groups turn on reads half the current")
    half = group_currents(time, sources, pull_downs, (0.5e-6, 1.5e-6))
    assert half[5] == pytest.approx(16e-9, rel=2e-3)


def test_group_currents_refuse_swapped_probes_a_sign_and_a_gap():
    print("groups 4 and 5 swapped, then every current negative, then group 2 missing")
    groups = nominal_groups()
    time, sources, pull_downs = current_record(groups, swap={4: 5, 5: 4})
    with pytest.raises(ValueError, match="group 4"):
        group_currents(time, sources, pull_downs, (1.5e-6, 2.5e-6))
    time, sources, pull_downs = current_record(nominal_groups(-1.0))
    with pytest.raises(ValueError, match="not a positive current"):
        group_currents(time, sources, pull_downs, (1.5e-6, 2.5e-6))
    time, sources, pull_downs = current_record(groups)
    del sources[2]
    with pytest.raises(ValueError, match="no current waveform"):
        group_currents(time, sources, pull_downs, (1.5e-6, 2.5e-6))


def test_measured_window_is_the_second_period_of_the_code():
    print("code 63 for two periods after code 32")
    periods = [(32, 0.0, 1.0e-6), (63, 1.0e-6, 0.9e-6), (63, 1.9e-6, 0.8e-6), (40, 2.7e-6, 1.0e-6)]
    assert measured_window(periods, 63) == pytest.approx((1.9e-6, 2.7e-6))
    with pytest.raises(ValueError, match="two periods"):
        measured_window(periods, 40)

"""Waveform measurement tests"""

import bisect
from pathlib import Path

import pytest

from measure import waveform

CASES = Path(__file__).parent / "cases"
VDD = 1.2
NS = 1e-9
US = 1e-6


def train(pulses, stop, rise=2 * NS, fall=2 * NS, low=0.0, high=VDD):
    """Piecewise-linear signal from (start, flat high time) pairs, with exact corners."""
    time, values = [0.0], [low]
    for start, flat in pulses:
        time += [start, start + rise, start + rise + flat, start + rise + flat + fall]
        values += [low, high, high, low]
    time.append(stop)
    values.append(low)
    return time, values


def resample(signal, times):
    """Linear interpolation of a (time, values) pair onto other times."""
    time, values = signal
    result = []
    for when in times:
        index = min(max(bisect.bisect_right(time, when) - 1, 0), len(time) - 2)
        fraction = (when - time[index]) / (time[index + 1] - time[index])
        result.append(values[index] + fraction * (values[index + 1] - values[index]))
    return result


def regular(count=20, period=1 * US, flat=40 * NS, first=1 * US):
    return train([(first + k * period, flat) for k in range(count)], first + count * period + 0.5 * US)


# Reader

def test_reads_columns_by_name():
    data = waveform.read_wrdata(str(CASES / "waveform_good.txt"))
    assert data.time == [0.0, 1e-9, 2e-9, 3e-9]
    assert data.column("v(osc_l)") == [0.0, 0.6, 1.2, 1.2]
    assert data["osc_l"] == data.column("V(OSC_L)")
    assert data["i(vddl_src)"][2] == pytest.approx(-3e-7)


@pytest.mark.parametrize("name, message", [
    ("waveform_missing.txt", "no such file"),
    ("waveform_garbled.txt", "line 3: non-numeric"),
    ("waveform_short_row.txt", "line 3: 2 fields, expected 3"),
    ("waveform_time_back.txt", "line 4: time"),
    ("waveform_time_repeat.txt", "line 4: time 1e-09 does not increase"),
    ("waveform_two_scales.txt", "more than one time column"),
    ("waveform_header_only.txt", "fewer than two data rows"),
])
def test_bad_file_fails_with_its_name(name, message):
    with pytest.raises(ValueError, match=message) as failure:
        waveform.read_wrdata(str(CASES / name))
    assert name in str(failure.value)


def test_missing_column_fails():
    data = waveform.read_wrdata(str(CASES / "waveform_good.txt"))
    with pytest.raises(ValueError, match=r"waveform_good.txt: no column 'clkout_l'"):
        data.column("clkout_l")


def test_mismatched_lengths_fail():
    with pytest.raises(ValueError, match="time has 3 points"):
        waveform.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# Crossings

def test_crossings_interpolate_each_direction():
    time = [0.0, 10 * NS, 20 * NS, 30 * NS]
    values = [0.0, 1.2, 1.2, 0.0]
    assert waveform.crossings(time, values, 0.3, "rising") == pytest.approx([2.5 * NS])
    assert waveform.crossings(time, values, 0.3, "falling") == pytest.approx([27.5 * NS])
    assert waveform.crossings(time, values, 0.3, "both") == pytest.approx([2.5 * NS, 27.5 * NS])
    with pytest.raises(ValueError, match="direction"):
        waveform.crossings(time, values, 0.3, "up")


def test_sample_on_the_level_gives_one_crossing_each_way():
    time = [0.0, 1.0, 2.0]
    values = [0.0, 0.6, 0.0]
    assert waveform.crossings(time, values, 0.6, "rising") == [1.0]
    assert waveform.crossings(time, values, 0.6, "falling") == [1.0]


# Periods, frequency and pulses

def test_frequency_uses_whole_periods_only():
    time, values = regular(count=10)
    # Edges at 1, 2, ... 10 us plus half the rise time; the window holds 4 of them
    assert waveform.periods(time, values, VDD, 2.5 * US, 6.5 * US) == pytest.approx([1 * US] * 3)
    assert waveform.frequency(time, values, VDD, 2.5 * US, 6.5 * US) == pytest.approx(1e6, rel=1e-9)


def test_mean_period_of_unequal_periods():
    starts = [1 * US, 2 * US, 3.2 * US, 4.2 * US]
    time, values = train([(start, 40 * NS) for start in starts], 5 * US)
    assert waveform.periods(time, values, VDD) == pytest.approx([1 * US, 1.2 * US, 1 * US])
    assert waveform.mean_period(time, values, VDD) == pytest.approx(3.2 * US / 3)


def test_frequency_without_a_whole_period_fails():
    time, values = regular(count=3)
    with pytest.raises(ValueError, match="no whole period"):
        waveform.frequency(time, values, VDD, 1.5 * US, 2.5 * US)


def test_high_times_at_half_vdd():
    time, values = train([(1 * US, 40 * NS), (2 * US, 20 * NS)], 3 * US, rise=2 * NS, fall=4 * NS)
    # Half-VDD high time is the flat part plus half of each edge
    assert waveform.high_times(time, values, VDD) == pytest.approx([43 * NS, 23 * NS])
    pulse = waveform.pulses(time, values, VDD)[0]
    assert pulse.rise == pytest.approx(1 * US + 1 * NS)
    assert pulse.fall == pytest.approx(1 * US + 44 * NS)


def test_pulse_still_high_at_the_end_is_left_out():
    time, values = [0.0, 1 * NS, 2 * NS, 10 * NS], [0.0, VDD, VDD, VDD]
    assert waveform.high_times(time, values, VDD) == []


# Runts

SETTLED = 42 * NS


def test_clean_train_has_no_runt():
    time, values = regular()
    assert waveform.runts(time, values, VDD, SETTLED) == []


@pytest.mark.parametrize("order", ["first", "last"])
def test_low_rising_excursion_is_a_runt(order):
    pulses = [(start * US, 40 * NS) for start in range(1, 6)]
    index = 0 if order == "first" else 4
    time, values = train(pulses, 7 * US)
    # Make one pulse peak at 0.8 VDD, above half and under 90%
    corner = time.index(pulses[index][0]) + 1
    values[corner] = values[corner + 1] = 0.8 * VDD
    found = waveform.runts(time, values, VDD, SETTLED)
    assert len(found) == 1
    assert found[0].time == pytest.approx(pulses[index][0] + 0.5 / 0.8 * 2 * NS)
    assert "peaks" in found[0].reason


def test_excursion_reaching_ninety_percent_is_not_a_runt():
    time, values = train([(1 * US, 40 * NS)], 2 * US, high=0.92 * VDD)
    assert waveform.runts(time, values, VDD, SETTLED) == []


def test_shallow_falling_excursion_is_a_runt():
    # High signal that dips to 0.2 VDD for 40 ns
    time = [0.0, 1 * US, 1 * US + 2 * NS, 1 * US + 42 * NS, 1 * US + 44 * NS, 2 * US]
    values = [VDD, VDD, 0.2 * VDD, 0.2 * VDD, VDD, VDD]
    found = waveform.runts(time, values, VDD, SETTLED)
    assert len(found) == 1 and "falling" in found[0].reason
    values[2] = values[3] = 0.05 * VDD
    assert waveform.runts(time, values, VDD, SETTLED) == []


def test_bump_under_half_vdd_is_not_a_runt():
    time, values = train([(1 * US, 40 * NS)], 2 * US, high=0.45 * VDD)
    assert waveform.runts(time, values, VDD, SETTLED) == []


@pytest.mark.parametrize("flat, count", [(18 * NS, 1), (23 * NS, 0)])
def test_short_high_time_against_half_the_settled_high_time(flat, count):
    # High times of 20 ns and 25 ns around the limit of 21 ns
    time, values = train([(1 * US, 40 * NS), (2 * US, flat), (3 * US, 40 * NS)], 4 * US)
    assert len(waveform.runts(time, values, VDD, SETTLED)) == count


def test_short_low_time_is_a_runt():
    # Two full pulses 12 ns apart at half VDD
    time, values = train([(1 * US, 40 * NS), (1 * US + 54 * NS, 40 * NS)], 2 * US)
    found = waveform.runts(time, values, VDD, SETTLED)
    assert len(found) == 1
    assert "low for 12 ns" in found[0].reason
    assert found[0].time == pytest.approx(1 * US + 43 * NS)


def test_runt_window_and_settled_time_check():
    time, values = train([(1 * US, 10 * NS), (3 * US, 10 * NS)], 4 * US)
    assert len(waveform.runts(time, values, VDD, SETTLED)) == 2
    assert len(waveform.runts(time, values, VDD, SETTLED, start=2 * US)) == 1
    with pytest.raises(ValueError, match="settled high time"):
        waveform.runts(time, values, VDD, 0.0)


def test_stuck_half_way_at_the_end_is_a_runt():
    time = [0.0, 1 * US, 1 * US + 2 * NS, 2 * US]
    values = [0.0, 0.0, 0.7 * VDD, 0.7 * VDD]
    assert len(waveform.runts(time, values, VDD, SETTLED)) == 1
    # Too little record after the edge to judge
    assert waveform.runts(time[:3], values[:3], VDD, SETTLED) == []


# CLKOUT glitches

def osc_and_clkout(clkout_flats, delay=0.2 * NS, extra=()):
    starts = [start * US for start in range(1, 1 + len(clkout_flats))]
    osc = train([(start, 40 * NS) for start in starts], 10 * US)
    clkout_pulses = [(start + delay, flat) for start, flat in zip(starts, clkout_flats) if flat]
    clkout = train(sorted(clkout_pulses + list(extra)), 10 * US)
    # Put both on one time base
    time = sorted(set(osc[0]) | set(clkout[0]))
    return time, resample(osc, time), resample(clkout, time)


def test_copied_pulses_are_not_glitches():
    time, osc, clkout = osc_and_clkout([None, None, 40 * NS, 40 * NS, 40 * NS])
    assert waveform.clkout_glitches(time, osc, clkout, VDD) == []


@pytest.mark.parametrize("flats, index", [
    ([20 * NS, 40 * NS, 40 * NS], 0),
    ([40 * NS, 40 * NS, 20 * NS], 2),
])
def test_cut_pulse_is_a_glitch_in_either_place(flats, index):
    time, osc, clkout = osc_and_clkout(flats)
    found = waveform.clkout_glitches(time, osc, clkout, VDD)
    assert len(found) == 1
    assert found[0].time == pytest.approx((index + 1) * US + 1.2 * NS)


@pytest.mark.parametrize("flat, count", [(43.5 * NS, 0), (45 * NS, 1), (36.5 * NS, 0), (35 * NS, 1)])
def test_glitch_tolerance_is_ten_percent_either_way(flat, count):
    # OSC high time 42 ns against CLKOUT at +8.3%, +11.9%, -8.3% and -11.9%
    time, osc, clkout = osc_and_clkout([flat])
    assert len(waveform.clkout_glitches(time, osc, clkout, VDD)) == count


def test_clkout_pulse_without_osc_is_a_glitch():
    time, osc, clkout = osc_and_clkout([40 * NS, 40 * NS], extra=[(1.5 * US, 40 * NS)])
    found = waveform.clkout_glitches(time, osc, clkout, VDD)
    assert [event.reason for event in found] == ["no OSC pulse under it"]
    assert found[0].time == pytest.approx(1.5 * US + 1 * NS)


# Edges after a reference time

def test_first_rise_after_reference():
    time, values = regular(count=5)
    assert waveform.first_rise_after(time, values, 0.5 * VDD, 1.5 * US) == pytest.approx(2 * US + 1 * NS)
    assert waveform.first_rise_after(time, values, 0.9 * VDD, 1.5 * US) == pytest.approx(2 * US + 1.8 * NS)
    assert waveform.first_rise_after(time, values, 0.5 * VDD, 5.5 * US) is None


@pytest.mark.parametrize("first, error", [(1.05 * US, 0.05), (0.95 * US, -0.05)])
def test_first_period_error_sign(first, error):
    starts = [1 * US, 1 * US + first] + [1 * US + first + k * US for k in range(1, 10)]
    time, values = train([(start, 40 * NS) for start in starts], 13 * US)
    result = waveform.first_period_error(time, values, VDD, 0.5 * US, 5 * US, 12 * US)
    assert result.period == pytest.approx(first)
    assert result.settled == pytest.approx(1 * US)
    assert result.error == pytest.approx(error)


def test_first_period_missing():
    time, values = regular(count=3)
    assert waveform.first_period(time, values, VDD, 2.5 * US) is None
    assert waveform.first_period_error(time, values, VDD, 2.5 * US, 1 * US, 3.5 * US) is None


def test_sixteenth_edge_and_ready_window():
    time, osc = regular(count=24)
    release = 2.5 * US
    sixteenth = waveform.nth_rising_edge(time, osc, VDD, release, 16)
    assert sixteenth == pytest.approx(18 * US + 1 * NS)
    assert waveform.nth_rising_edge(time, osc, VDD, release, 30) is None

    # CLK_READY rising 0.7 ns after that edge, 60 ns late, and a period early
    cases = [(18 * US + 0.7 * NS, 16, True), (18 * US + 59 * NS, 16, False), (17 * US + 0.7 * NS, 15, False)]
    for ready_start, edge, inside in cases:
        ready_time, ready = train([(ready_start, 10 * US)], 30 * US)
        ready_rise = waveform.first_rise_after(ready_time, ready, 0.5 * VDD, release)
        assert waveform.edges_before(time, osc, VDD, release, ready_rise) == edge
        assert waveform.rose_within(ready_time, ready, VDD, sixteenth, 40 * NS) is inside


# Supply current

def test_average_over_whole_periods():
    # 1 uA drawn for a quarter of each 1 us period; a plain average over the window would give 0.231 uA
    osc = regular(count=6)
    time, current = train([(start * US + 1 * NS, 249 * NS) for start in range(1, 7)], 7.5 * US,
                          rise=1 * NS, fall=1 * NS, high=-1e-6)
    result = waveform.average_over_periods(time, current, resample(osc, time), VDD, 1.5 * US, 6.9 * US)
    assert result == pytest.approx(-0.25e-6, rel=1e-6)


def test_average_window_outside_record_fails():
    with pytest.raises(ValueError, match="outside the record"):
        waveform.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
    time, osc = regular(count=1)
    with pytest.raises(ValueError, match="no whole OSC period"):
        waveform.average_over_periods(time, osc, osc, VDD)

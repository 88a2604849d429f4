import numpy as np
import pytest

from antclk import duty
from antclk.measure import MeasureError

PERIOD = 250e-12


def clock(time, high_share, delay=30e-12, rise=20e-12, low=1.4, high=1.8):
    """Trapezoidal clock whose rising midpoint sits at delay + k * PERIOD."""
    phase = np.mod(time - delay + rise / 2, PERIOD)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - high_share * PERIOD) / rise, 0, 1)
    return low + (high - low) * (up - down)


def pair(high_share, stop=5e-9):
    time = np.linspace(0, stop, 20001)
    positive = clock(time, high_share)
    return time, positive, 3.2 - positive


def test_duty_of_a_known_clock_and_of_its_complement():
    time, positive, negative = pair(0.46)
    assert duty.duty_pct(time, positive, negative, 0.1e-9, 4.9e-9) == pytest.approx(46, abs=0.05)
    assert duty.duty_pct(time, negative, positive, 0.1e-9, 4.9e-9) == pytest.approx(54, abs=0.05)


def test_duty_does_not_depend_on_where_the_window_cuts():
    time, positive, negative = pair(0.53)
    for start in (0.0, 0.07e-9, 0.19e-9):
        assert duty.duty_pct(time, positive, negative, start, start + 3e-9) == pytest.approx(
            53, abs=0.05)


def test_duty_fails_without_enough_periods_or_on_garbled_input():
    time, positive, negative = pair(0.5)
    with pytest.raises(MeasureError):
        duty.duty_pct(time, positive, negative, 1e-9, 1.3e-9)
    with pytest.raises(MeasureError):
        duty.duty_pct(time, positive[:-5], negative, 0, 5e-9)
    with pytest.raises(MeasureError):
        duty.duty_pct(time, np.full_like(time, 1.8), np.full_like(time, 1.4), 0, 5e-9)
    with pytest.raises(MeasureError):
        duty.duty_pct([], [], [], 0, 5e-9)


def test_shortest_half_period_is_the_shorter_half_in_either_order():
    time, positive, negative = pair(0.42)
    assert duty.min_half_pct(time, positive, negative, 0, 5e-9, PERIOD) == pytest.approx(
        42, abs=0.1)
    assert duty.min_half_pct(time, negative, positive, 0, 5e-9, PERIOD) == pytest.approx(
        42, abs=0.1)
    time, positive, negative = pair(0.58)
    assert duty.min_half_pct(time, positive, negative, 0, 5e-9, PERIOD) == pytest.approx(
        42, abs=0.1)


def test_shortest_half_period_catches_a_glitch():
    time, positive, negative = pair(0.5)
    # a 30 ps dip in the middle of one high phase
    dip = (time > 1.07e-9) & (time < 1.1e-9)
    positive = positive.copy()
    negative = negative.copy()
    positive[dip], negative[dip] = 1.4, 1.8
    assert duty.min_half_pct(time, positive, negative, 0, 5e-9, PERIOD) == pytest.approx(
        12, abs=0.5)


def test_shortest_half_period_fails_without_crossings_or_period():
    time, positive, negative = pair(0.5)
    with pytest.raises(MeasureError):
        duty.min_half_pct(time, positive, negative, 1e-9, 1.2e-9, PERIOD)
    with pytest.raises(MeasureError):
        duty.min_half_pct(time, positive, negative, 0, 5e-9, 0)


def test_cycle_swing_of_a_sine_and_of_a_clock():
    time = np.linspace(0, 5e-9, 20001)
    sine = 1.6 + 0.2 * np.sin(2 * np.pi * 4e9 * time)
    assert duty.cycle_swing(time, sine, 0, 5e-9) == pytest.approx(0.4, rel=1e-3)
    time, positive, _ = pair(0.5)
    assert duty.cycle_swing(time, positive, 0, 5e-9) == pytest.approx(0.4, rel=1e-3)


def test_cycle_swing_barely_moves_on_one_overshoot():
    time = np.linspace(0, 5e-9, 20001)
    sine = 1.6 + 0.2 * np.sin(2 * np.pi * 4e9 * time)
    sine[5250] += 0.2
    assert duty.cycle_swing(time, sine, 0, 5e-9) == pytest.approx(0.4, abs=0.02)
    assert duty.peak_to_peak(time, sine, 0, 5e-9) == pytest.approx(0.6, abs=1e-3)


def test_cycle_swing_fails_on_a_flat_line():
    time = np.linspace(0, 5e-9, 101)
    with pytest.raises(MeasureError):
        duty.cycle_swing(time, np.full_like(time, 1.8), 0, 5e-9)
    with pytest.raises(MeasureError):
        duty.peak_to_peak(time, np.full_like(time, 1.8), 6e-9, 7e-9)


def comparator(offset_pct, slope=-0.2, native=55.1):
    """Duty against code falls with the code; the comparator adds its offset."""
    def read(code, chop):
        value = native + slope * code
        return (value - 50 + offset_pct > 0) if not chop else (50 - value + offset_pct > 0)
    return read


def search(read, chop):
    trial = duty.DutySearch(chop)
    while not trial.done:
        trial.decide(read(trial.trial, chop))
    return trial


def test_search_ends_on_the_last_code_above_half_with_either_chopper_state():
    read = comparator(0.0)
    assert search(read, False).code == 25
    assert search(read, True).code == 25


def test_chopping_cancels_the_comparator_offset_of_either_sign():
    for offset in (0.6, -0.6):
        read = comparator(offset)
        low, high = search(read, False).code, search(read, True).code
        assert abs(low - high) >= 5
        assert duty.chopped_code(low, high) in (25, 26)


def test_search_runs_to_a_rail_when_the_code_moves_the_duty_the_wrong_way():
    read = comparator(0.0, slope=0.2, native=44.9)
    assert search(read, False).code == 63
    assert search(read, True).code == 63


def test_search_visits_the_bits_most_significant_first():
    trial = search(comparator(0.0), False)
    assert [code for code, _ in trial.decisions] == [32, 16, 24, 28, 26, 25]
    with pytest.raises(MeasureError):
        trial.trial


def test_chopped_code_rounds_a_half_up_and_rejects_codes_out_of_range():
    assert duty.chopped_code(30, 33) == 32
    assert duty.chopped_code(33, 30) == 32
    assert duty.chopped_code(0, 63) == 32
    for bad in ((64, 10), (10, -1), (2.5, 10)):
        with pytest.raises(MeasureError):
            duty.chopped_code(*bad)

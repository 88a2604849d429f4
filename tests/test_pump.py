import math

import numpy as np
import pytest

from antclk import pump
from antclk.measure import MeasureError

PERIOD = 8e-9


def pulse_train(edges, width, current, step=1e-12, stop=None):
    stop = stop or edges[-1] + PERIOD
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = current
    return time, value


def test_cycle_charges_counts_each_pulse_once():
    edges = 2e-9 + PERIOD * np.arange(3)
    time, current = pulse_train(edges, 100e-12, 200e-6)
    charges = pump.cycle_charges(time, current, edges, 2e-9, 6e-9)
    assert charges == pytest.approx([20e-15] * 3, rel=0.02)


def test_zero_charge_offset_finds_the_crossing():
    offsets = np.array([-100e-12, 0.0, 100e-12])
    charges = 200e-6 * (offsets + 15e-12)
    zero, gain = pump.zero_charge_offset(offsets, charges)
    assert zero == pytest.approx(-15e-12, abs=0.1e-12)
    assert gain == pytest.approx(200e-6, rel=1e-6)


def test_zero_charge_offset_keeps_the_sign():
    zero, _ = pump.zero_charge_offset([0.0, 100e-12], [-4e-15, 16e-15])
    assert zero == pytest.approx(20e-12, abs=0.1e-12)
    zero, _ = pump.zero_charge_offset([100e-12, 0.0], [24e-15, 4e-15])
    assert zero == pytest.approx(-20e-12, abs=0.1e-12)


def test_zero_charge_offset_refuses_a_falling_or_flat_fit():
    with pytest.raises(MeasureError):
        pump.zero_charge_offset([0.0, 100e-12], [16e-15, -4e-15])
    with pytest.raises(MeasureError):
        pump.zero_charge_offset([50e-12, 50e-12], [1e-15, 2e-15])
    with pytest.raises(MeasureError):
        pump.zero_charge_offset([0.0], [1e-15])
    with pytest.raises(MeasureError):
        pump.zero_charge_offset([0.0, 1e-10], [1e-15, math.nan])


def test_fundamental_of_a_sine_with_drift():
    time = np.linspace(0, 3 * PERIOD, 30001)
    value = 0.9 + 2e-3 * time / PERIOD + 150e-6 * np.sin(2 * np.pi * time / PERIOD + 0.4)
    amplitude = pump.fundamental(time, value, PERIOD, PERIOD, cycles=2)
    assert amplitude == pytest.approx(150e-6, rel=0.01)


def test_fundamental_ignores_the_second_harmonic():
    time = np.linspace(0, 2 * PERIOD, 20001)
    value = 100e-6 * np.cos(4 * np.pi * time / PERIOD)
    assert pump.fundamental(time, value, 0.0, PERIOD, cycles=2) < 2e-6


def test_fundamental_needs_the_window_inside_the_run():
    time = np.linspace(0, PERIOD, 1001)
    with pytest.raises(MeasureError):
        pump.fundamental(time, np.zeros_like(time), 0.5 * PERIOD, PERIOD)


def test_spur_from_known_deviation():
    # 100 MHz/V and 25 uV give 2.5 kHz peak, beta = 2e-5, sideband beta / 2
    assert pump.spur_dbc(100e6, 25e-6, 125e6) == pytest.approx(20 * math.log10(1e-5), abs=0.01)
    assert pump.spur_dbc(200e6, 25e-6, 125e6) == pytest.approx(-100 + 6.02, abs=0.01)
    with pytest.raises(MeasureError):
        pump.spur_dbc(0.0, 25e-6, 125e6)


def test_slope():
    assert pump.slope([0.85, 0.95], [3.99e9, 4.0e9]) == pytest.approx(100e6)
    assert pump.slope([0.95, 0.85], [4.0e9, 3.99e9]) == pytest.approx(100e6)
    with pytest.raises(MeasureError):
        pump.slope([0.9, 0.9], [1.0, 2.0])


def test_levels_at_reads_each_instant():
    time = np.array([0.0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 5e-9])
    value = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert pump.levels_at(time, value, [0.5e-9, 2e-9, 4e-9], 0.9).tolist() == [0, 1, 0]
    with pytest.raises(MeasureError):
        pump.levels_at(time, value, [6e-9], 0.9)
    with pytest.raises(MeasureError):
        pump.levels_at(time, value, [], 0.9)


def test_mismatch_picks_the_largest_in_either_order():
    up = [200e-6, 200e-6, 200e-6]
    down = [198e-6, 204e-6, 199e-6]
    assert pump.mismatch_pct(up, down) == pytest.approx(-1.98, abs=0.01)
    assert pump.mismatch_pct(down, up) == pytest.approx(1.98, abs=0.01)
    assert pump.mismatch_pct(up[::-1], down[::-1]) == pytest.approx(-1.98, abs=0.01)


def test_mismatch_needs_currents():
    with pytest.raises(MeasureError):
        pump.mismatch_pct([], [])
    with pytest.raises(MeasureError):
        pump.mismatch_pct([1e-6], [1e-6, 2e-6])
    with pytest.raises(MeasureError):
        pump.mismatch_pct([0.0], [0.0])


def held_wave(level, steps):
    """A level, then each (time, value) step held to 1 us."""
    time = np.linspace(0, 1e-6, 100001)
    value = np.full_like(time, level)
    for start, step_value in steps:
        value[time >= start] = step_value
    return time, value


def test_held_move_reads_a_drop_and_a_rise_with_their_signs():
    time, value = held_wave(0.9, [(10e-9, 0.5), (100e-9, 0.85)])
    assert pump.held_move(time, value, (0, 9e-9), (200e-9, 1e-6)) == pytest.approx(-0.05)
    time, value = held_wave(0.9, [(10e-9, 1.2), (100e-9, 0.93)])
    assert pump.held_move(time, value, (0, 9e-9), (200e-9, 1e-6)) == pytest.approx(0.03)


def test_held_move_takes_the_farthest_point_in_either_order():
    time, value = held_wave(0.9, [(300e-9, 0.84), (600e-9, 0.88)])
    assert pump.held_move(time, value, (0, 9e-9), (200e-9, 1e-6)) == pytest.approx(-0.06)
    time, value = held_wave(0.9, [(300e-9, 0.88), (600e-9, 0.84)])
    assert pump.held_move(time, value, (0, 9e-9), (200e-9, 1e-6)) == pytest.approx(-0.06)


def test_held_move_refuses_bad_windows_and_waveforms():
    time, value = held_wave(0.9, [])
    with pytest.raises(MeasureError):
        pump.held_move(time, value, (0, 9e-9), (200e-9, 2e-6))
    with pytest.raises(MeasureError):
        pump.held_move(time, value, (9e-9, 0), (200e-9, 1e-6))
    with pytest.raises(MeasureError):
        pump.held_move(time, value[:-1], (0, 9e-9), (200e-9, 1e-6))
    value[500] = math.nan
    with pytest.raises(MeasureError):
        pump.held_move(time, value, (0, 9e-9), (200e-9, 1e-6))


def window_waves(pulses, delay, step=1e-12, stop=40e-9):
    """UP XOR DN high over each (start, width), and a trip delay after each start that lasts."""
    time = np.arange(0, stop, step)
    difference, late = np.zeros_like(time), np.zeros_like(time)
    for start, width in pulses:
        difference[(time >= start) & (time < start + width)] = 1.8
        if width > delay:
            late[(time >= start + delay) & (time < start + width)] = 1.8
    return time, difference, late


def test_window_delay_reads_the_trip_after_each_long_pulse():
    time, difference, late = window_waves([(2e-9, 1e-9), (10e-9, 0.2e-9), (18e-9, 1e-9)],
                                          0.45e-9)
    assert pump.window_delay(time, difference, late, 0.9) == pytest.approx(0.45e-9, abs=2e-12)


def test_window_delay_refuses_a_trip_outside_its_pulse_and_no_trip():
    time, difference, late = window_waves([(2e-9, 1e-9)], 0.45e-9)
    with pytest.raises(MeasureError):
        pump.window_delay(time, difference, np.roll(late, 1000), 0.9)
    with pytest.raises(MeasureError):
        pump.window_delay(time, difference, np.zeros_like(time), 0.9)
    with pytest.raises(MeasureError):
        pump.window_delay(time, difference, late[:-1], 0.9)

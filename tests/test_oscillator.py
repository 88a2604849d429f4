import numpy as np
import pytest

from antclk import oscillator
from antclk.measure import MeasureError

F0 = 4e9
PERIOD = 1 / F0


def pulses(time, share, peak=6e-3, delay=0.0):
    """Raised-cosine drain current that is above zero for the given share of each period."""
    phase = np.mod((time - delay) / PERIOD + 0.5, 1.0) - 0.5
    half_width = share / 2
    inside = np.abs(phase) < half_width
    return np.where(inside, peak * np.cos(np.pi * phase / (2 * half_width)) ** 2, 0.0)


def test_cycle_edges_of_a_sine():
    time = np.linspace(0, 10 * PERIOD, 20001)
    wave = 0.5 * np.sin(2 * np.pi * F0 * time)
    edges = oscillator.cycle_edges(time, wave, 0.0, time[-1])
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, PERIOD), rel=1e-6)


def test_conduction_share_of_known_pulses():
    time = np.linspace(0, 20 * PERIOD, 40001)
    edges = np.arange(1, 19) * PERIOD
    current = pulses(time, 0.40)
    # a cos^2 pulse over 40 % of the period is above 5 % of its peak for 0.4 * (1 - 2 asin(sqrt 0.05) / pi)
    expected = 0.40 * (1 - 2 * np.arcsin(np.sqrt(0.05)) / np.pi)
    assert oscillator.conduction_share(time, current, edges) == pytest.approx(expected, rel=2e-3)
    half = pulses(time, 0.80)
    assert oscillator.conduction_share(time, half, edges) == pytest.approx(2 * expected, rel=2e-3)


def test_conduction_share_holds_for_a_shifted_device():
    time = np.linspace(0, 20 * PERIOD, 40001)
    edges = np.arange(1, 19) * PERIOD
    first = oscillator.conduction_share(time, pulses(time, 0.3), edges)
    second = oscillator.conduction_share(time, pulses(time, 0.3, delay=PERIOD / 2), edges)
    assert first == pytest.approx(second, rel=2e-3)


def test_conduction_share_needs_current():
    time = np.linspace(0, 5 * PERIOD, 1001)
    with pytest.raises(MeasureError):
        oscillator.conduction_share(time, np.zeros_like(time), [PERIOD, 3 * PERIOD])


def test_envelope_of_a_modulated_sine():
    time = np.linspace(0, 200 * PERIOD, 400001)
    envelope = 0.5 * (1 + 0.02 * np.sin(2 * np.pi * 20e6 * time))
    wave = envelope * np.sin(2 * np.pi * F0 * time)
    edges = oscillator.cycle_edges(time, wave, 0.0, time[-1])
    amplitudes = oscillator.cycle_amplitudes(time, wave, edges)
    assert amplitudes.mean() == pytest.approx(0.5, rel=2e-3)
    assert oscillator.envelope_pct(amplitudes) == pytest.approx(4.0, rel=0.05)


def test_envelope_of_a_steady_sine_is_flat():
    time = np.linspace(0, 50 * PERIOD, 100001)
    wave = 0.3 * np.sin(2 * np.pi * F0 * time)
    edges = oscillator.cycle_edges(time, wave, 0.0, time[-1])
    assert oscillator.envelope_pct(oscillator.cycle_amplitudes(time, wave, edges)) < 0.05


def test_envelope_needs_oscillation():
    with pytest.raises(MeasureError):
        oscillator.envelope_pct([0.0, 0.0, 0.0])
    with pytest.raises(MeasureError):
        oscillator.envelope_pct([0.5])


def test_largest_drop_and_difference_in_both_orders():
    time = np.linspace(0, 10e-9, 40001)
    vgb = 1.8 - 0.03 * np.sin(np.pi * time / 10e-9)
    assert oscillator.largest_drop(time, vgb, 1.8, 0.0, 10e-9) == pytest.approx(0.03, rel=1e-3)
    drain = 1.8 + 0.6 * np.sin(2 * np.pi * F0 * time)
    gate = 1.2 - 0.5 * np.sin(2 * np.pi * F0 * time)
    assert oscillator.largest_difference(time, drain, gate, 0.0, 10e-9) == pytest.approx(1.7, rel=1e-3)
    assert oscillator.largest_difference(time, gate, drain, 0.0, 10e-9) == pytest.approx(1.7, rel=1e-3)


def test_bank_stress_of_an_off_and_an_on_cell():
    time = np.linspace(0, 10 * PERIOD, 20001)
    swing = np.sin(2 * np.pi * F0 * time)
    ground = np.zeros_like(time)
    off = (1.0 + 0.7 * swing, 1.0 - 0.7 * swing, ground)
    on = (0.02 * swing, -0.02 * swing, np.full_like(time, 1.8))
    for cells in ({"off": off, "on": on}, {"on": on, "off": off}):
        (gate, gate_cell), (source, source_cell) = oscillator.bank_stress(
            time, cells, ground, 0.0, time[-1])
        assert gate == pytest.approx(1.82, rel=1e-3)
        assert gate_cell == "on"
        assert source == pytest.approx(1.7, rel=1e-3)
        assert source_cell == "off"


def test_bank_stress_across_the_switch_and_from_node_b():
    time = np.linspace(0, 10 * PERIOD, 20001)
    swing = np.sin(2 * np.pi * F0 * time)
    ground = np.zeros_like(time)
    wide = {"wide": (0.5 + 0.9 * swing, 0.5 - 0.9 * swing, ground)}
    (gate, _), (source, _) = oscillator.bank_stress(time, wide, ground, 0.0, time[-1])
    assert gate == pytest.approx(1.4, rel=1e-3)
    assert source == pytest.approx(1.8, rel=1e-3)
    high_b = {"high_b": (np.full_like(time, 0.3), 1.2 + 0.4 * swing, ground)}
    (gate, _), (source, _) = oscillator.bank_stress(time, high_b, ground, 0.0, time[-1])
    assert gate == pytest.approx(1.6, rel=1e-3)
    assert source == pytest.approx(1.6, rel=1e-3)


def test_bank_stress_needs_whole_cells():
    time = np.linspace(0, 10e-9, 101)
    ground = np.zeros_like(time)
    with pytest.raises(MeasureError):
        oscillator.bank_stress(time, {}, ground, 0.0, 10e-9)
    with pytest.raises(MeasureError):
        oscillator.bank_stress(time, {"a": (np.ones(101), np.ones(100), ground)}, ground, 0.0, 10e-9)
    garbled = np.ones_like(time)
    garbled[40] = np.nan
    with pytest.raises(MeasureError):
        oscillator.bank_stress(time, {"a": (np.ones(101), garbled, ground)}, ground, 0.0, 10e-9)


def test_windows_outside_the_run_fail():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        oscillator.largest_drop(time, np.ones_like(time), 1.8, 5e-9, 20e-9)
    with pytest.raises(MeasureError):
        oscillator.cycle_edges(time, np.ones_like(time), 0.0, 10e-9)
    with pytest.raises(MeasureError):
        oscillator.largest_difference(time, np.ones(101), np.ones(100), 0.0, 10e-9)


def test_garbled_values_fail():
    time = np.linspace(0, 10e-9, 101)
    value = np.ones_like(time)
    value[50] = np.nan
    with pytest.raises(MeasureError):
        oscillator.largest_drop(time, value, 1.8, 0.0, 10e-9)


def test_second_harmonic_of_a_known_wave():
    time = np.linspace(0, 30 * PERIOD, 60001)
    wave = 1.8 + 0.5 * np.cos(2 * np.pi * F0 * time) + 0.05 * np.cos(4 * np.pi * F0 * time + 0.3)
    edges = oscillator.cycle_edges(time, wave - 1.8 - 0.05 * np.cos(4 * np.pi * F0 * time + 0.3),
                                   PERIOD / 2, time[-1])
    assert oscillator.harmonic_ratio_db(time, wave, edges) == pytest.approx(-20.0, abs=0.05)
    assert oscillator.harmonic_ratio_db(time, wave, edges, harmonic=3) < -80


def test_second_harmonic_needs_cycles():
    time = np.linspace(0, 2 * PERIOD, 1001)
    with pytest.raises(MeasureError):
        oscillator.harmonic_ratio_db(time, np.sin(2 * np.pi * F0 * time), [0.0, PERIOD])


# lock band and TRACK margins

def test_nearest_band_takes_the_closest_frequency_either_side():
    assert oscillator.nearest_band({5: 4.03e9, 6: 3.99e9}, 4e9) == 6
    assert oscillator.nearest_band({6: 3.97e9, 5: 4.01e9}, 4e9) == 5


def test_nearest_band_refuses_missing_or_garbled_frequencies():
    with pytest.raises(MeasureError):
        oscillator.nearest_band({}, 4e9)
    with pytest.raises(MeasureError):
        oscillator.nearest_band({3: float("nan"), 4: 4e9}, 4e9)


def test_bands_between_the_bracketing_bands():
    # the frequency falls as the band code rises
    first = {3: 4.2e9, 7: 4.05e9, 11: 3.9e9}
    assert oscillator.bands_between(first, 4e9) == [8, 9, 10]
    assert oscillator.bands_between({3: 3.9e9, 7: 3.7e9, 11: 3.5e9}, 4e9) == [0, 1, 2]
    assert oscillator.bands_between({3: 4.5e9, 7: 4.3e9, 11: 4.1e9}, 4e9) == [12, 13, 14, 15]
    assert oscillator.bands_between({**first, 8: 4.02e9, 9: 3.98e9, 10: 3.94e9}, 4e9) == []


def test_bands_between_refuses_no_bands():
    with pytest.raises(MeasureError):
        oscillator.bands_between({}, 4e9)


def test_track_margins_known_answer():
    drift, below, above = oscillator.track_margins(
        4.04e9, 3.97e9, [(105e6, 100e6)], [(20e6, 15e6)])
    assert drift == pytest.approx(70e6)
    assert below == pytest.approx(105e6 - 70e6 - 20e6)
    assert above == pytest.approx(100e6 - 70e6 - 15e6)


def test_track_margins_a_warmer_cold_end_still_counts_the_drift():
    drift, below, _ = oscillator.track_margins(3.97e9, 4.04e9, [(105e6, 100e6)], [(20e6, 15e6)])
    assert drift == pytest.approx(-70e6)
    assert below == pytest.approx(15e6)


def test_track_margins_take_the_worse_end_in_either_order():
    spans = [(105e6, 90e6), (95e6, 100e6)]
    offsets = [(20e6, 25e6), (22e6, 15e6)]
    forward = oscillator.track_margins(4.04e9, 3.97e9, spans, offsets)
    backward = oscillator.track_margins(4.04e9, 3.97e9, spans[::-1], offsets[::-1])
    assert forward == pytest.approx(backward)
    assert forward[1] == pytest.approx(95e6 - 70e6 - 22e6)
    assert forward[2] == pytest.approx(90e6 - 70e6 - 25e6)


@pytest.mark.parametrize("spans, offsets", [
    ([], [(20e6, 15e6)]),
    ([(105e6, float("nan"))], [(20e6, 15e6)]),
    ([(105e6, 100e6)], [(20e6,)]),
    ([(-105e6, 100e6)], [(20e6, 15e6)]),
])
def test_track_margins_refuse_missing_or_garbled_figures(spans, offsets):
    with pytest.raises(MeasureError):
        oscillator.track_margins(4.04e9, 3.97e9, spans, offsets)


# The lock band's rule

def test_lock_vctrl_between_and_beyond_two_levels():
    # 100 MHz/V rising, 4 GHz at 0.95 V
    points = {0.9: 3.995e9, 1.0: 4.005e9}
    assert oscillator.lock_vctrl(points, 4e9) == pytest.approx(0.95, abs=1e-9)
    # falling, 4 GHz beyond the levels at 0.7 V
    assert oscillator.lock_vctrl({0.9: 3.98e9, 1.0: 3.97e9}, 4e9) == pytest.approx(0.7, abs=1e-9)


def test_lock_vctrl_of_a_curve_takes_the_segment_around_the_target():
    vctrl = np.round(np.arange(0.4, 1.401, 0.05), 2)
    curve = 3.9e9 + 2e8 * (vctrl - 0.4) ** 2
    expected = 0.4 + np.sqrt(0.5)
    points = dict(zip(vctrl, curve))
    assert oscillator.lock_vctrl(points, 4e9) == pytest.approx(expected, abs=2e-3)


def test_steeper_band_wins_over_the_band_nearer_at_the_middle_in_both_orders():
    # band 4 is 5 MHz from 4 GHz at 0.9 V but gains 20 MHz/V: it locks at 1.15 V; band 5 is
    # 10 MHz away at 200 MHz/V and locks at 0.85 V
    gentle = {0.9: 3.995e9, 1.0: 3.997e9}
    steep = {0.9: 4.010e9, 1.0: 4.030e9}
    for curves in ({4: gentle, 5: steep}, {5: steep, 4: gentle}):
        band, locks = oscillator.lock_band(curves, 4e9)
        assert band == 5
        assert locks[4] == pytest.approx(1.15, abs=1e-9)
        assert locks[5] == pytest.approx(0.85, abs=1e-9)
    assert oscillator.nearest_band({4: 3.995e9, 5: 4.010e9}, 4e9) == 4


def test_lock_band_leaves_out_a_band_that_does_not_reach_the_target_over_its_span():
    curves = {1: {0.4: 4.05e9, 1.4: 4.15e9}, 2: {0.4: 3.92e9, 1.4: 4.02e9}}
    band, locks = oscillator.lock_band(curves, 4e9, span=(0.4, 1.4))
    assert band == 2
    assert locks[2] == pytest.approx(1.2, abs=1e-9)
    assert locks[1] == pytest.approx(-0.1, abs=1e-9)
    with pytest.raises(MeasureError):
        oscillator.lock_band({1: curves[1]}, 4e9, span=(0.4, 1.4))


@pytest.mark.parametrize("curves", [
    {},
    {3: {}},
    {3: {0.9: 4.01e9}},
    {3: {0.9: 4.01e9, 1.0: 4.01e9}},
    {3: {0.8: 3.99e9, 0.9: 4.01e9, 1.0: 4.00e9}},
    {3: {0.9: float("nan"), 1.0: 4.02e9}},
    {3: {0.9: -4.0e9, 1.0: 4.02e9}},
])
def test_lock_band_refuses_missing_flat_non_monotonic_or_garbled_curves(curves):
    with pytest.raises(MeasureError):
        oscillator.lock_band(curves, 4e9)


def test_lock_candidates_are_the_nearest_band_and_its_neighbours():
    frequencies = {0: 4.2e9, 1: 4.03e9, 2: 3.96e9, 3: 3.9e9}
    assert oscillator.lock_candidates(frequencies, 4e9) == [0, 1, 2]
    assert oscillator.lock_candidates({0: 4.01e9, 1: 3.9e9}, 4e9) == [0, 1]
    with pytest.raises(MeasureError):
        oscillator.lock_candidates({}, 4e9)


@pytest.mark.parametrize("vgbs, result", [
    ({9: 1.50, 10: 1.20}, (10, [])),
    ({10: 1.20, 9: 1.50}, (10, [])),
    ({9: 1.50, 10: 0.98}, (9, [])),
    ({10: 1.20}, (None, [9])),
    ({14: 1.60, 15: 1.45}, (15, [])),
])
def test_tracker_code_known_answers(vgbs, result):
    assert oscillator.tracker_code(vgbs, 1.02, 1.35) == result


def test_tracker_code_refuses_no_or_garbled_vgb():
    with pytest.raises(MeasureError):
        oscillator.tracker_code({}, 1.02, 1.35)
    with pytest.raises(MeasureError):
        oscillator.tracker_code({5: float("nan"), 6: 1.2}, 1.02, 1.35)

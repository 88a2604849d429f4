import numpy as np
import pytest

from antclk import measure


def square(time, period, delay, rise=100e-12, high=1.8):
    """Trapezoidal clock with its rising edge's midpoint at delay + k * period."""
    phase = np.mod(time - delay + rise / 2, period)
    ramp_up = np.clip(phase / rise, 0, 1)
    ramp_down = np.clip((phase - period / 2) / rise, 0, 1)
    return high * (ramp_up - ramp_down)


def test_crossings_find_rising_and_falling_midpoints():
    time = np.linspace(0, 40e-9, 40001)
    clock = square(time, 8e-9, 1e-9)
    rises = measure.crossings(time, clock, 0.9, "rise")
    falls = measure.crossings(time, clock, 0.9, "fall")
    assert rises == pytest.approx([1e-9, 9e-9, 17e-9, 25e-9, 33e-9], abs=1e-13)
    assert falls == pytest.approx([5e-9, 13e-9, 21e-9, 29e-9, 37e-9], abs=1e-13)


def test_frequency_of_a_known_sine():
    time = np.linspace(0, 10e-9, 200001)
    wave = 0.5 * np.sin(2 * np.pi * 4e9 * time)
    edges = measure.crossings(time, wave, 0.0)
    assert measure.frequency(edges) == pytest.approx(4e9, rel=1e-5)
    assert measure.frequency(edges, cycles=20) == pytest.approx(4e9, rel=1e-5)


def test_frequency_needs_enough_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9, 2e-9], cycles=5)


def test_offsets_have_the_sign_of_a_lagging_feedback():
    ref = np.arange(10) * 8e-9 + 1e-9
    lagging = measure.edge_offsets(ref, ref + 300e-12, 8e-9)
    leading = measure.edge_offsets(ref, ref - 300e-12, 8e-9)
    assert lagging == pytest.approx(np.full(10, 300e-12))
    assert leading == pytest.approx(np.full(10, -300e-12))


def test_offsets_pair_each_reference_edge_with_its_nearest_feedback_edge():
    ref = np.arange(6) * 8e-9
    fb = np.concatenate(([-8e-9 + 50e-12], ref + 50e-12, [48e-9 + 50e-12]))
    assert measure.edge_offsets(ref, fb, 8e-9) == pytest.approx(np.full(6, 50e-12))


def test_offsets_fail_when_feedback_stops():
    ref = np.arange(10) * 8e-9
    with pytest.raises(measure.MeasureError):
        measure.edge_offsets(ref, ref[:4], 8e-9)
    with pytest.raises(measure.MeasureError):
        measure.edge_offsets(ref, [], 8e-9)


def test_worst_offset_picks_the_largest_magnitude_in_either_order():
    settled = [5e-12, -40e-12, 12e-12, 30e-12]
    assert measure.worst_offset(settled, 4) == pytest.approx(40e-12)
    assert measure.worst_offset(settled[::-1], 4) == pytest.approx(40e-12)
    rising = [-3e-12, 25e-12]
    assert measure.worst_offset(rising, 2) == pytest.approx(25e-12)
    assert measure.worst_offset(rising[::-1], 2) == pytest.approx(25e-12)


def test_worst_offset_looks_only_at_the_last_cycles():
    offsets = [600e-12, 200e-12] + [10e-12] * 16
    assert measure.worst_offset(offsets, 16) == pytest.approx(10e-12)
    with pytest.raises(measure.MeasureError):
        measure.worst_offset(offsets[:10], 16)


def test_mean_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = 10e-3 + 2e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert measure.mean_power(time, current, 1.8, 20e-9, 80e-9) == pytest.approx(18e-3, rel=1e-3)
    assert measure.mean_power(time, 2 * current, 1.8, 20e-9, 80e-9) == pytest.approx(36e-3, rel=1e-3)


def test_mean_power_window_must_lie_inside_the_run():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, np.ones(11), 1.8, 50e-9, 150e-9)


def test_read_wrdata_splits_the_interleaved_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0 1.0 0 2.0\n 1e-9 1.5 1e-9 2.5\n 2e-9 1.7 2e-9 2.9\n")
    time, vectors = measure.read_wrdata(path, ["ref", "fb"])
    assert time == pytest.approx([0, 1e-9, 2e-9])
    assert vectors["ref"] == pytest.approx([1.0, 1.5, 1.7])
    assert vectors["fb"] == pytest.approx([2.0, 2.5, 2.9])


@pytest.mark.parametrize("text", ["", " 0 1.0 0\n 1e-9 1.5 1e-9\n", " 0 1.0 0 x\n 1e-9 1 1e-9 2\n",
                                  " 0 nan 0 1\n 1e-9 1 1e-9 2\n", " 1e-9 1 1e-9 2\n 0 1 0 2\n"])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["ref", "fb"])


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat", ["ref"])


def test_stage_delay_reads_each_output_edge_from_the_last_input_edge():
    clock = np.arange(20) * 250e-12
    output = clock[::2] + 60e-12
    assert measure.stage_delay(clock, output) == pytest.approx(60e-12)
    assert measure.stage_delay(clock, clock + 200e-12) == pytest.approx(200e-12)


def test_stage_delay_fails_without_output_edges_after_the_input():
    with pytest.raises(measure.MeasureError):
        measure.stage_delay([1e-9, 2e-9], [0.5e-9])
    with pytest.raises(measure.MeasureError):
        measure.stage_delay([], [0.5e-9])


def test_cycle_counts_of_a_divide_by_32():
    fast = np.arange(400) * 250e-12 + 10e-12
    slow = fast[5::32][:10] + 300e-12
    counts = measure.cycle_counts(fast, slow)
    assert list(counts) == [32] * 9
    assert measure.count_error(counts, 32) == 0


def test_count_error_keeps_the_largest_in_magnitude_in_either_order():
    short = [32, 32, 31, 32, 33, 32, 30]
    assert measure.count_error(short, 32) == -2
    assert measure.count_error(short[::-1], 32) == -2
    long = [32, 34, 31]
    assert measure.count_error(long, 32) == 2
    assert measure.count_error(long[::-1], 32) == 2


def test_cycle_counts_catch_a_missing_and_a_doubled_edge():
    fast = np.arange(200) * 250e-12
    dropped = np.delete(fast, 40)
    doubled = np.sort(np.append(fast, 40.5 * 250e-12))
    slow = np.array([1e-9, 9e-9, 17e-9, 25e-9])
    assert measure.count_error(measure.cycle_counts(dropped, slow), 32) == -1
    assert measure.count_error(measure.cycle_counts(doubled, slow), 32) == 1


def test_cycle_counts_do_not_depend_on_which_side_of_a_fast_edge_the_slow_edge_lands():
    fast = np.arange(400) * 250e-12
    wobble = np.array([1, -1, 1, -1, 1, -1, 1, -1, 1, -1]) * 1e-14
    slow = fast[8:330:32][:10] + wobble
    assert list(measure.cycle_counts(fast, slow)) == [32] * 9
    assert list(measure.cycle_counts(fast, slow + 125e-12)) == [32] * 9


def test_cycle_counts_need_the_fast_clock_over_the_whole_span():
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(np.arange(10) * 250e-12, [0.1e-9, 8.1e-9])
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(np.arange(100) * 250e-12, [1e-9])


def test_correction_has_the_sign_of_the_change():
    decaying = -600e-12 * 0.9 ** np.arange(11)
    assert measure.correction_pct(decaying, 10) == pytest.approx(100 * (1 - 0.9 ** 10))
    growing = 600e-12 * 1.05 ** np.arange(11)
    assert measure.correction_pct(growing, 10) == pytest.approx(100 * (1 - 1.05 ** 10))
    assert measure.correction_pct(growing, 10) < 0


def test_correction_needs_a_step_and_enough_cycles():
    with pytest.raises(measure.MeasureError):
        measure.correction_pct(np.zeros(11), 10)
    with pytest.raises(measure.MeasureError):
        measure.correction_pct([-600e-12] * 5, 10)


def test_rise_time_of_a_known_ramp():
    time = np.linspace(0, 20e-9, 20001)
    fast = square(time, 8e-9, 2e-9, rise=100e-12)
    slow = square(time, 8e-9, 2e-9, rise=200e-12)
    assert measure.rise_time(time, fast, 0.0, 1.8) == pytest.approx(60e-12, rel=0.02)
    assert measure.rise_time(time, slow, 0.0, 1.8) == pytest.approx(120e-12, rel=0.02)


def test_rise_time_fails_on_a_flat_signal():
    with pytest.raises(measure.MeasureError):
        measure.rise_time(np.linspace(0, 1e-9, 11), np.zeros(11), 0.0, 1.8)


def test_charge_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 1e-3, -2e-3)
    assert measure.charge(time, current, 0, 4e-9) == pytest.approx(4e-12, rel=1e-3)
    assert measure.charge(time, current, 6e-9, 8e-9) == pytest.approx(-4e-12, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.charge(time, current, 5e-9, 20e-9)


def test_average_of_a_sine_with_an_offset():
    time = np.linspace(0, 10e-9, 20001)
    wave = 0.9 + 0.5 * np.sin(2 * np.pi * 4e9 * time)
    assert measure.average(time, wave, 1e-9, 9e-9) == pytest.approx(0.9, abs=1e-4)
    assert measure.average(time, 2 * wave, 1e-9, 9e-9) == pytest.approx(1.8, abs=2e-4)
    with pytest.raises(measure.MeasureError):
        measure.average(time, wave, 9e-9, 11e-9)


def test_peak_amplitude_of_a_sine_with_an_offset():
    time = np.linspace(0, 10e-9, 20001)
    wave = 0.02 + 0.9 * np.sin(2 * np.pi * 4e9 * time)
    assert measure.peak_amplitude(time, wave, 2e-9, 8e-9) == pytest.approx(0.9, rel=1e-3)
    assert measure.peak_amplitude(time, 2 * wave, 2e-9, 8e-9) == pytest.approx(1.8, rel=1e-3)


def test_peak_amplitude_fails_without_an_oscillation():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.peak_amplitude(time, np.full(101, 0.3), 2e-9, 8e-9)
    with pytest.raises(measure.MeasureError):
        measure.peak_amplitude(time, np.sin(time * 1e9), 20e-9, 30e-9)

import importlib.util
import os
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

from antclk import duty
from antclk.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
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


def settling(count, start=1.1, share=0.2, rate=0.5):
    return [start * (1 + share * np.exp(-rate * k)) for k in range(count)]


def first_settled(swings, move):
    return next(n for n in range(1, len(swings) + 1) if duty.settled(swings[:n], move))


def test_swing_settles_on_the_first_two_small_moves():
    # the move from chunk k to k + 1 is about 0.0787 exp(-k / 2) of the swing
    assert first_settled(settling(30), 0.002) == 11
    assert first_settled(settling(30), 0.004) == 9


def test_swing_settles_alike_from_above_and_below():
    assert first_settled(settling(30, share=-0.2), 0.002) == first_settled(settling(30), 0.002)


def test_one_small_move_at_the_turn_of_a_ringing_envelope_is_not_settled():
    assert not duty.settled([1.0, 1.05, 1.0501], 0.002)
    assert duty.settled([1.0, 1.05, 1.0501, 1.0502], 0.002)
    assert not duty.settled([1.0501, 1.0502, 1.05, 1.0], 0.002)
    assert not duty.settled([], 0.002)


def test_settling_fails_on_garbled_swings_or_move():
    for swings in ([1.0, float("nan"), 1.0], [1.0, -1.0, 1.0], [1.0, 0.0, 1.0], [[1.0, 1.0]]):
        with pytest.raises(MeasureError):
            duty.settled(swings, 0.002)
    with pytest.raises(MeasureError):
        duty.settled([1.0, 1.0, 1.0], 0.0)


def test_settled_state_reads_back_whole(tmp_path):
    path = tmp_path / "state.json"
    duty.publish_state(path, {"swing_v": 1.153, "tail_code": 6, "band": 5, "settled_ns": 400})
    assert duty.read_state(path) == {"swing_v": 1.153, "tail_code": 6, "band": 5,
                                     "settled_ns": 400}
    assert [p.name for p in tmp_path.iterdir()] == ["state.json"]
    with pytest.raises(MeasureError):
        duty.publish_state(tmp_path / "other.json", {"swing_v": 1.153, "band": 5})


def test_settled_state_fails_when_missing_or_garbled(tmp_path):
    path = tmp_path / "state.json"
    with pytest.raises(MeasureError):
        duty.read_state(path)
    for text in ('{"swing_v": 1.1, "tail_code": 6', '{"swing_v": 1.1, "band": 5}',
                 '{"swing_v": -1.1, "tail_code": 6, "band": 5}',
                 '{"swing_v": NaN, "tail_code": 6, "band": 5}',
                 '{"swing_v": "1.1", "tail_code": 6, "band": 5}', '[1.1, 6, 5]'):
        path.write_text(text)
        with pytest.raises(MeasureError):
            duty.read_state(path)


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """benches/duty.py as a module, outside a sign-off run. The shared deck module reads its
    folder as it loads, so a copy loaded here leaves with the test."""
    if "decks" not in sys.modules:
        monkeypatch.setitem(sys.modules, "decks", None)
        monkeypatch.delitem(sys.modules, "decks")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.syspath_prepend(str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("duty_bench", ROOT / "benches" / "duty.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def claim(bench, folder, pid):
    (folder / bench.CLAIM_FILE).write_text(f"{pid}\n")


def ended_process():
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    process.wait()
    return process.pid


def test_sample_waits_for_the_state_of_the_running_nominal_run(bench, tmp_path):
    claim(bench, tmp_path, os.getpid())
    state = {"swing_v": 1.153, "tail_code": 6, "band": 5}
    later = threading.Timer(0.3, duty.publish_state, (tmp_path / bench.STATE_FILE, state))
    later.start()
    assert bench.nominal_state(tmp_path, polls=3, poll=0.05) == state
    later.join()


def test_sample_gets_no_state_where_the_nominal_run_leaves_none(bench, tmp_path):
    assert bench.nominal_state(tmp_path, polls=3, poll=0.01) is None
    claim(bench, tmp_path, ended_process())
    assert bench.nominal_state(tmp_path, polls=3, poll=0.01) is None
    duty.publish_state(tmp_path / bench.STATE_FILE, {"swing_v": 1.2, "tail_code": 7, "band": 5})
    assert bench.nominal_state(tmp_path, polls=3, poll=0.01)["swing_v"] == 1.2


def test_sample_fails_on_a_garbled_claim_or_state(bench, tmp_path):
    (tmp_path / bench.CLAIM_FILE).write_text("someone\n")
    with pytest.raises(MeasureError):
        bench.nominal_state(tmp_path, polls=3, poll=0.01)
    claim(bench, tmp_path, ended_process())
    (tmp_path / bench.STATE_FILE).write_text('{"swing_v": 1.2')
    with pytest.raises(MeasureError):
        bench.nominal_state(tmp_path, polls=3, poll=0.01)

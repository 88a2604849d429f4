import os
import sys
from pathlib import Path

import numpy as np
import pytest

os.environ.setdefault("SIGNOFF_DIR", "/tmp")
os.environ.setdefault("SIGNOFF_VDD", "1.8")
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from antclk.measure import MeasureError  # noqa: E402

TIMES = np.linspace(0, 400e-9, 4001)
WINDOW = (1.0, 1.3)


def decay(final, start, constant):
    return final + (start - final) * np.exp(-TIMES / constant)


# Settled VGB through one exponential

@pytest.mark.parametrize("final, start, constant", [
    (1.2, 1.6, 250e-9), (1.2, 0.9, 250e-9), (1.05, 1.45, 120e-9), (1.4, 1.1, 500e-9)])
def test_settled_value_of_an_exponential(final, start, constant):
    value, fitted = loop.settled_value(TIMES, decay(final, start, constant))
    assert value == pytest.approx(final, abs=1e-4)
    assert fitted == pytest.approx(constant, rel=1e-3)


def test_settled_value_is_not_the_last_sample_of_a_slow_wave():
    wave = decay(1.1, 1.6, 500e-9)
    value, _ = loop.settled_value(TIMES, wave)
    assert wave[-1] - 1.1 > 0.1
    assert value == pytest.approx(1.1, abs=1e-4)


def test_a_settled_wave_gives_its_last_average_and_no_constant():
    value, fitted = loop.settled_value(TIMES, decay(1.2, 1.6, 20e-9))
    assert value == pytest.approx(1.2, abs=1e-6)
    assert fitted is None


def test_a_ringing_wave_gives_its_last_average_and_no_constant():
    wave = 1.2 + 0.05 * np.cos(2 * np.pi * TIMES / 200e-9)
    value, fitted = loop.settled_value(TIMES, wave)
    assert fitted is None
    assert value == pytest.approx(np.mean(wave[TIMES >= 390e-9]), abs=2e-3)


def test_settled_value_needs_its_reads_inside_the_run():
    with pytest.raises(MeasureError):
        loop.settled_value(TIMES[TIMES < 350e-9], decay(1.2, 1.6, 250e-9)[TIMES < 350e-9])


def test_settled_value_needs_equally_spaced_reads():
    with pytest.raises(ValueError):
        loop.settled_value(TIMES, decay(1.2, 1.6, 250e-9), reads=(100e-9, 300e-9, 400e-9))


def test_settling_time_from_the_start():
    assert loop.settling_time(TIMES, decay(1.2, 1.6, 80e-9), 1.2) == pytest.approx(80e-9, abs=2e-10)
    assert loop.settling_time(TIMES, decay(1.2, 0.8, 160e-9), 1.2) == \
        pytest.approx(160e-9, abs=2e-10)
    assert loop.settling_time(TIMES, decay(1.2, 1.21, 80e-9), 1.2) is None
    with pytest.raises(MeasureError):
        loop.settling_time(TIMES, decay(1.2, 1.6, 80e-9), 0.5)


# The code that the tracker holds

def held(table, guess, monkeypatch):
    """held_code on a table of settled VGB over the codes; returns it and the codes run."""
    run = []

    def fake_run(band, code, warm):
        run.append(code)
        return code

    def fake_state(code):
        return {"vgb": table[code], "constant": 100e-9 + code * 1e-9, "from_start": None,
                "state": {"code": code}, "swing": 0.5}

    monkeypatch.setattr(loop, "tail_run", fake_run)
    monkeypatch.setattr(loop, "tail_state", fake_state)
    return loop.held_code(9, {"state": {}, "swing": 0.5}, guess, WINDOW), run


# 0.2 V a code: codes 0 to 3 above the window, 4 and 5 inside, 6 and up below
STEPS = [1.95 - 0.2 * code for code in range(16)]


@pytest.mark.parametrize("guess", [0, 3, 4, 5, 9, 15])
def test_held_code_is_the_lowest_inside_the_window(guess, monkeypatch):
    tail, run = held(STEPS, guess, monkeypatch)
    assert tail["code"] == 4
    assert tail["in_window"]
    assert tail["band"] == 9
    assert tail["state"] == {"code": 4}
    assert 3 in run and 4 in run
    assert len(run) == len(set(run))


def test_held_code_walks_one_code_at_a_time(monkeypatch):
    _, run = held(STEPS, 9, monkeypatch)
    assert run == [8, 9, 7, 6, 5, 4, 3]


def test_no_code_inside_the_window(monkeypatch):
    # code 2 above the window, code 3 below it: the start gives code 3 back
    table = [1.9, 1.6, 1.35, 0.95, 0.6] + [0.5] * 11
    tail, _ = held(table, 1, monkeypatch)
    assert tail["code"] == 2
    assert not tail["in_window"]


def test_every_code_above_the_window_keeps_the_top(monkeypatch):
    tail, run = held([1.8 - 0.01 * code for code in range(16)], 13, monkeypatch)
    assert tail["code"] == 15
    assert not tail["in_window"]
    assert sorted(run) == [12, 13, 14, 15]


def test_every_code_inside_the_window_keeps_the_lowest(monkeypatch):
    tail, _ = held([1.25 - 0.01 * code for code in range(16)], 2, monkeypatch)
    assert tail["code"] == 0
    assert tail["in_window"]


def test_held_code_keeps_each_run_code_and_the_median_constant(monkeypatch):
    tail, run = held(STEPS, 5, monkeypatch)
    assert sorted(tail["vgb"]) == sorted(run) == [3, 4, 5]
    assert tail["vgb"][5] == pytest.approx(0.95)
    assert tail["settle"] == pytest.approx(104e-9)


def test_a_guess_of_the_lowest_code_runs_the_code_above_too(monkeypatch):
    tail, run = held([1.25 - 0.1 * code for code in range(16)], 0, monkeypatch)
    assert run == [0, 1]
    assert tail["code"] == 0


def test_time_constant_falls_back_to_the_time_from_the_start():
    runs = [{"constant": None, "from_start": 60e-9}, {"constant": None, "from_start": 90e-9},
            {"constant": None, "from_start": None}]
    assert loop.vgb_time_constant(runs) == pytest.approx(75e-9)
    runs[2]["constant"] = 300e-9
    assert loop.vgb_time_constant(runs) == pytest.approx(300e-9)
    with pytest.raises(MeasureError):
        loop.vgb_time_constant([{"constant": None, "from_start": None}])


def test_vgb_table_holds_the_codes_run_with_their_settling_times(monkeypatch):
    monkeypatch.setitem(loop.env, "SIGNOFF_TEMP", "125")
    runs = {5: {"constant": 250e-9, "from_start": 90e-9},
            6: {"constant": None, "from_start": 120e-9},
            7: {"constant": None, "from_start": None}}
    tail = {"band": 11, "vgb": {7: 1.0, 5: 1.4, 6: 1.25},
            "settles": loop.code_settling_times(runs)}
    table = loop.vgb_table(tail)
    assert (table.band, table.temperature_c) == (11, 125.0)
    assert (table.codes, table.vgb_v) == ([5, 6, 7], [1.4, 1.25, 1.0])
    # the fitted constant where VGB still moved at the run's end, else the time to 1/e
    assert (table.settle_codes, table.settle_s) == ([5, 6], [250e-9, 120e-9])
    assert table.vgb_at(8, loop.vdd) == pytest.approx(0.75)
    assert table.vgb_at(3, loop.vdd) == pytest.approx(1.7)


def test_vgb_table_without_a_settling_time_fails(monkeypatch):
    monkeypatch.setitem(loop.env, "SIGNOFF_TEMP", "27")
    tail = {"band": 6, "vgb": {5: 1.4, 6: 1.2}, "settles": {}}
    with pytest.raises(MeasureError, match="settling time"):
        loop.vgb_table(tail)



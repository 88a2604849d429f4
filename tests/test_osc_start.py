import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

os.environ.setdefault("SIGNOFF_DIR", "/tmp")
os.environ.setdefault("SIGNOFF_VDD", "1.8")
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import decks  # noqa: E402
import osc_start  # noqa: E402
from antclk.measure import MeasureError  # noqa: E402
from antclk.oscillator import parse_state_table  # noqa: E402


def flags(times):
    return {"v(vgb_lo)": np.where(times < 2e-9, 1.8, 0.0),
            "v(vgb_hi)": np.where(times < 2e-9, 0.0, 1.8)}


def test_flags_read_at_the_moment():
    times = np.linspace(0, 4e-9, 41)
    values = flags(times)
    assert osc_start.flags_at(times, values, 1.5e-9) == (1.8, 0.0)
    assert osc_start.flags_at(times, values, 3e-9) == (0.0, 1.8)


def test_flags_outside_the_run_fail():
    times = np.linspace(0, 4e-9, 41)
    with pytest.raises(MeasureError):
        osc_start.flags_at(times, flags(times), 5e-9)
    with pytest.raises(MeasureError):
        osc_start.flags_at(np.array([]), {"v(vgb_lo)": [], "v(vgb_hi)": []}, 0.0)


def test_track_ends_alter_every_bit():
    low, high = (dict(osc_start.track_changes(code)) for code in osc_start.TRACK_ENDS)
    assert len(low) == decks.TRACK_BITS
    assert set(low.values()) == {0.0}
    assert set(high.values()) == {decks.vdd}
    assert osc_start.TRACK_ENDS == (0, 2 ** decks.TRACK_BITS - 1)


def test_garbled_track_source_fails(monkeypatch):
    monkeypatch.setattr(osc_start, "track_sources", lambda code: ["vtrack3 track3 0"])
    with pytest.raises(MeasureError):
        osc_start.track_changes(0)


def test_decision_states():
    assert osc_start.decision_state(0.0, 1.8) == "high"
    assert osc_start.decision_state(1.8, 0.0) == "low"
    assert osc_start.decision_state(0.0, 0.0) == "in window"


def probe_steps(monkeypatch, probes):
    monkeypatch.setattr(osc_start, "deck", lambda title, body: body)
    text = osc_start.sequence_deck(1e-6, 60e-9, 256e-9, 250e-9, 7, probes=probes)
    control = text[text.index('echo "chosen_code'):]
    return [line for line in control.splitlines() if line.startswith(("alter", "let next"))]


def test_probes_run_on_past_the_last(monkeypatch):
    steps = probe_steps(monkeypatch, [([("vctrl", 0.5)], 30e-9)])
    assert steps == ["alter vctrl dc = 0.5", "let next = next + 3.000000e-08",
                     "let next = next + 1.000000e-09"]


def test_no_probes_no_run_on(monkeypatch):
    assert probe_steps(monkeypatch, ()) == []


# Settled states

def exponential(start, final, tau, stop=2e-6, points=4001):
    times = np.linspace(0, stop, points)
    return times, final + (start - final) * np.exp(-times / tau)


@pytest.mark.parametrize("start, final", [(1.8, 1.2), (1.0, 1.3)])
def test_settling_time_of_an_exponential(start, final):
    times, vgb = exponential(start, final, 150e-9)
    settle = osc_start.settling_time(times, vgb, 0.0, times[-1], final)
    assert settle == pytest.approx(150e-9, rel=0.02)


def test_settling_time_counts_from_the_start():
    times, vgb = exponential(1.8, 1.2, 300e-9)
    delayed = np.concatenate((np.full(100, 1.8), vgb))
    times = np.concatenate((np.linspace(-1e-7, -1e-9, 100), times)) + 1e-7
    assert osc_start.settling_time(times, delayed, 1e-7, times[-1], 1.2) == pytest.approx(
        300e-9, rel=0.02)


def test_no_settling_time_without_a_step():
    times, vgb = exponential(1.203, 1.2, 150e-9)
    assert osc_start.settling_time(times, vgb, 0.0, times[-1], 1.2) is None


def test_settling_time_needs_samples():
    times, vgb = exponential(1.8, 1.2, 150e-9)
    with pytest.raises(MeasureError):
        osc_start.settling_time(times, vgb, 3e-6, 4e-6, 1.2)


@pytest.mark.parametrize("log, moment", [("settled 1 4.48e-07\n", 448e-9),
                                         ("x\nsettled 1 1.28e-07\nsettled 1 1.92e-07\n",
                                          192e-9)])
def test_settled_end_read_from_the_log(log, moment):
    assert osc_start.settled_end("run", log) == pytest.approx(moment)


@pytest.mark.parametrize("log", ["settled -1 4.096e-06\n", "settled 0 6.4e-08\n", "no loop\n"])
def test_unsettled_or_missing_loop_fails(log):
    with pytest.raises(MeasureError):
        osc_start.settled_end("run", log)


WINDOW = {"low": 1.02, "high": 1.35}


@pytest.mark.parametrize("vgbs, result", [
    # code 6 inside the window, code 5 above it
    ({5: 1.50, 6: 1.20, 7: 0.90}, (6, [])),
    # the lowest code not above the window is below it: one step back
    ({5: 1.50, 6: 0.98}, (5, [])),
    # code 4 is not known to be above the window yet
    ({5: 1.20}, (None, [4])),
    # every measured code above the window
    ({5: 1.60, 6: 1.45}, (None, [7])),
    ({15: 1.50, 14: 1.60}, (15, [])),
    # the lowest code below the window stays, as it has none below
    ({0: 0.95, 1: 0.70}, (0, [])),
])
def test_tracker_code(vgbs, result):
    assert osc_start.tracker_code(vgbs, WINDOW["low"], WINDOW["high"]) == result


def test_tracker_code_without_codes_fails():
    with pytest.raises(MeasureError):
        osc_start.tracker_code({}, 1.0, 1.3)


def test_largest_step_in_both_orders():
    assert osc_start.largest_step({4: 1.60, 5: 1.30, 6: 1.10}) == pytest.approx(0.30)
    assert osc_start.largest_step({4: 1.50, 5: 1.30, 6: 0.90}) == pytest.approx(0.40)
    assert osc_start.largest_step({4: 1.50, 6: 1.30}) is None


def test_largest_step_leaves_out_the_top_of_the_range():
    assert osc_start.largest_step({3: decks.vdd, 4: 1.30, 5: 1.05}) == pytest.approx(0.25)


def state(vgb, drain_gate):
    return {"vgb": vgb, "stress": {"pair_vdg_v": drain_gate}}


def test_floor_raises_each_state_by_its_height():
    states = [state(1.20, 1.70), state(1.05, 1.80)]
    assert osc_start.floor_drain_gate(states, 1.00) == pytest.approx(1.90)
    assert osc_start.floor_drain_gate(states[::-1], 1.00) == pytest.approx(1.90)
    # a state below the floor keeps its own figure
    assert osc_start.floor_drain_gate([state(0.95, 1.85)], 1.00) == pytest.approx(1.85)


def test_floor_leaves_out_the_top_and_needs_a_state():
    assert osc_start.floor_drain_gate([state(decks.vdd, 1.0), state(1.3, 1.6)],
                                      1.0) == pytest.approx(1.9)
    with pytest.raises(MeasureError):
        osc_start.floor_drain_gate([state(decks.vdd, 1.0)], 1.0)


def sweep(low_trips, high_trips, turn=1e-6, points=20001, period=2e-9, first=0.5e-9):
    """VGB up from 0.8 to 1.6 V and back through clocked comparators: each flag takes its
    trip's side at a clock edge and shows it 0.3 ns later."""
    times = np.linspace(0, 2 * turn, points)

    def ramp(t):
        return np.where(t <= turn, 0.8 + 0.8 * t / turn, 1.6 - 0.8 * (t - turn) / turn)

    vgb = ramp(times)
    decided = first + period * np.floor((times - first - 0.3e-9) / period)
    at_edge = ramp(np.maximum(decided, 0.0))
    rising = decided <= turn
    low = np.where(rising, at_edge < low_trips[0], at_edge < low_trips[1]) * decks.vdd
    high = np.where(rising, at_edge > high_trips[0], at_edge > high_trips[1]) * decks.vdd
    return times, {"v(vgb)": vgb, "v(vgb_lo)": low, "v(vgb_hi)": high}, turn


# clock edges every 2 ns, 1.6 mV of sweep apart
EDGES = np.arange(0.5e-9, 2e-6, 2e-9)


def test_window_trips_and_hysteresis():
    times, values, turn = sweep((1.03, 1.01), (1.38, 1.32))
    trips = osc_start.window_figures(times, values, turn, 0.0, EDGES)
    assert trips == pytest.approx((1.03, 1.01, 1.38, 1.32), abs=1e-3)
    # a slower comparator clock, 6.4 mV of sweep an edge, still puts each trip within half of it
    times, values, turn = sweep((1.03, 1.01), (1.38, 1.32), period=8e-9)
    assert osc_start.window_figures(times, values, turn, 0.0, EDGES[::4]) == pytest.approx(
        (1.03, 1.01, 1.38, 1.32), abs=3.3e-3)
    window = osc_start.window_summary(trips)
    assert window["floor"] == pytest.approx(1.01, abs=1e-3)
    assert window["window"] == pytest.approx(0.33, abs=1e-3)
    assert window["hysteresis"] == pytest.approx(0.08, abs=2e-3)
    assert window["usable"] == pytest.approx(0.25, abs=2e-3)


def test_window_floor_is_the_lower_trip_either_way():
    times, values, turn = sweep((1.01, 1.03), (1.35, 1.35))
    window = osc_start.window_summary(osc_start.window_figures(times, values, turn, 0.0, EDGES))
    assert window["floor"] == pytest.approx(1.01, abs=1e-3)


def test_window_with_swapped_flags_fails():
    times, values, turn = sweep((1.03, 1.01), (1.38, 1.32))
    values["v(vgb_lo)"], values["v(vgb_hi)"] = values["v(vgb_hi)"], values["v(vgb_lo)"]
    with pytest.raises(MeasureError):
        osc_start.window_figures(times, values, turn, 0.0, EDGES)


def test_window_with_a_stuck_flag_fails():
    times, values, turn = sweep((1.03, 1.01), (1.38, 1.32))
    values["v(vgb_hi)"] = np.zeros_like(times)
    with pytest.raises(MeasureError):
        osc_start.window_figures(times, values, turn, 0.0, EDGES)


def table_state(code, vgb):
    return {"code": code, "from": "top", "vgb": vgb, "settle": 2.5e-7, "amplitude": 0.55,
            "frequency": 4.001e9, "conduction": 38.5, "envelope_pct": 0.12,
            "stress": {"pair_vdg_v": 1.8, "pair_vds_v": 1.7, "bank_vdg_v": 1.2, "bank_vds_v": 1.1,
                       "varactor_oxide_v": 1.5, "thick_varactor_oxide_v": 2.0}}


def test_state_table_round_trip():
    window = {"low": 1.02, "high": 1.35}
    lines = [osc_start.state_line(11, -40, table_state(code, vgb), window)
             for code, vgb in ((1, 1.4), (2, 1.1))]
    rows = parse_state_table("other line\n" + "\n".join(lines))
    assert [row["code"] for row in rows] == [1, 2]
    assert rows[0]["window"] == "above" and rows[1]["window"] == "in"
    assert rows[1]["vgb_v"] == pytest.approx(1.1)
    assert rows[0]["settle_ns"] == pytest.approx(250.0)
    assert rows[0]["band"] == 11 and rows[0]["temp"] == -40


def test_state_table_without_settling_time():
    state = table_state(3, 1.2)
    state["settle"] = None
    line = osc_start.state_line(6, 27, state, {"low": 1.0, "high": 1.3})
    assert np.isnan(parse_state_table(line)[0]["settle_ns"])


@pytest.mark.parametrize("text", [
    "",
    "# vgb_state band=6 code=3\n",
    "# vgb_state " + " ".join(f"{name}=1" for name in osc_start.STATE_FIELDS).replace(
        "vgb_v=1", "vgb_v=high") + "\n",
])
def test_garbled_or_missing_state_table_fails(text):
    with pytest.raises(MeasureError):
        parse_state_table(text)


def test_trial_band_is_the_sequencers_relock_band():
    rtl = (Path(__file__).resolve().parents[1] / "rtl" / "sequencer.sv").read_text()
    relocks = [line for line in rtl.splitlines() if "band" in line and "<= 4'b" in line]
    assert relocks and all(line.split("4'b")[1].startswith(f"{osc_start.TRIAL_BAND:04b}")
                           for line in relocks)


def test_state_deck_starts_from_the_state(monkeypatch):
    monkeypatch.setattr(osc_start, "deck", lambda title, body: body)
    top = osc_start.state_deck(11, 1, None)
    assert f".ic v({osc_start.VGB})={decks.vdd:g}" in top
    settled = osc_start.state_deck(11, 2, {"vgb": 1.1, "tail": 0.4, "envelope": 1.3,
                                           "amplitude": 0.6}, probes=osc_start.extremes())
    assert f"v({osc_start.VGB})=1.10000" in settled and f"v({osc_start.ENVELOPE})=1.30000" in settled
    assert settled.index('echo "settled') < settled.index("alter vctrl dc = 0")
    assert "vband3 band3 0 1.8" in settled and "vhold_vgb hold_vgb_source 0 0" in settled


def pair_wave(vgb, drain_peak=2.4, gate_trough=0.6, points=400):
    """One pair side with its drain and gate swinging against each other, VGB steady."""
    times = np.linspace(0, 1e-9, points)
    phase = np.sin(2 * np.pi * 4e9 * times)
    drain = 1.8 + (drain_peak - 1.8) * phase
    gate = vgb - (vgb - gate_trough) * phase
    values = {f"v({osc_start.VGB})": np.full(points, vgb)}
    for drain_node, gate_node in osc_start.PAIR.values():
        values[f"v({drain_node})"], values[f"v({gate_node})"] = drain, gate
    return times, values


def test_floor_wave_raises_by_vgb_height():
    times, values = pair_wave(1.2)
    peak = osc_start.floor_drain_gate_wave(times, values, 1.0, 0.0, 1e-9)
    assert peak == pytest.approx(2.4 - 0.6 + 0.2, abs=2e-3)


def test_floor_wave_at_the_top_has_no_figure():
    times, values = pair_wave(decks.vdd)
    assert osc_start.floor_drain_gate_wave(times, values, 1.0, 0.0, 1e-9) is None


def test_floor_with_holds_counts_the_larger_rise():
    codes = [state(1.2, 1.70), state(1.1, 1.75)]
    held = [state(1.0, 1.95)]
    assert osc_start.floor_with_holds(codes, held, None, 1.0) == pytest.approx((1.95, 0.05))
    assert osc_start.floor_with_holds(codes, held, 2.0, 1.0) == pytest.approx((2.0, 0.1))
    # held states below the codes add nothing
    assert osc_start.floor_with_holds(codes, [state(1.0, 1.5)], None, 1.0) == pytest.approx(
        (1.9, 0.0))


def test_window_without_clock_edges_fails():
    times, values, turn = sweep((1.03, 1.01), (1.38, 1.32))
    with pytest.raises(MeasureError):
        osc_start.window_figures(times, values, turn, 0.0, np.array([1.5e-6]))


def kicked_state_run(spike=0.24, points=8001):
    """A state run's pair: the kick overshoots the settled drain-gate peak by spike in its first
    few nanoseconds, then the tank holds 1.80 V."""
    times = np.linspace(0, 40e-9, points)
    phase = np.sin(2 * np.pi * 4e9 * times)
    overshoot = np.where((times > 1e-9) & (times < 4e-9), spike, 0.0)
    values = {name: np.zeros(points) for name in osc_start.vectors()}
    for drain_node, gate_node in osc_start.PAIR.values():
        values[f"v({drain_node})"] = 1.8 + (0.6 + overshoot / 2) * phase
        values[f"v({gate_node})"] = 1.2 - (0.6 + overshoot / 2) * phase
    return times, values


def test_stress_of_a_state_run_leaves_out_the_kick():
    times, values = kicked_state_run()
    from_state, _ = osc_start.device_stress(times, values, osc_start.stress_start("6"), times[-1])
    from_release, _ = osc_start.device_stress(times, values, osc_start.stress_start("top"),
                                              times[-1])
    assert from_state["pair_vdg_v"] == pytest.approx(1.8, abs=5e-3)
    assert from_release["pair_vdg_v"] == pytest.approx(2.04, abs=5e-3)
    assert osc_start.KICK_SETTLED > 4e-9


def test_worst_in_both_orders_and_none_fails():
    low, high = {"pair_vdg_v": 1.80}, {"pair_vdg_v": 1.97}
    assert osc_start.worst([low, high], "pair_vdg_v") == 1.97
    assert osc_start.worst([high, low], "pair_vdg_v") == 1.97
    with pytest.raises(ValueError):
        osc_start.worst([], "pair_vdg_v")
    with pytest.raises(KeyError):
        osc_start.worst([{"pair_vds_v": 1.0}], "pair_vdg_v")


def test_settled_read_leaves_out_the_kick():
    read = osc_start.STATE_READ
    assert osc_start.settled_read_start(read, "5") == osc_start.KICK_SETTLED
    assert osc_start.settled_read_start(read, "top") == 0.0
    assert osc_start.settled_read_start(5 * read, "5") == pytest.approx(4 * read)
    times, values = kicked_state_run()
    start = osc_start.settled_read_start(times[-1], "5")
    at_rest, _ = osc_start.device_stress(times, values, start, times[-1])
    assert at_rest["pair_vdg_v"] == pytest.approx(1.8, abs=5e-3)


# The settling loop run in ngspice on sources with a known settling

TOY_CHUNK = 64e-9
TOY_STEP = 50e-12


def toy_settling(tmp_path, vgb_tau, swing_tau, swing_ripple=0.0, most=12, vgb_ripple=0.0):
    """Chunk at which the loop stops on VGB = 1.2 + 0.3 exp(-t / vgb_tau) and a 1 GHz tank of
    amplitude 1 + 0.1 exp(-t / swing_tau), with an optional 300 ns ripple on the amplitude. A
    missing ngspice fails the test."""
    amplitude = f"(1 + 0.1 * exp(-time / {swing_tau:g}) + {swing_ripple:g} * sin(2 * pi * time / 300n))"
    stop = most * TOY_CHUNK + 1e-9
    loop = osc_start.settling_loop("v(vgb)", ["v(tp)", "v(tn)"], 1, most, stop,
                                   chunk=TOY_CHUNK, step=TOY_STEP)
    deck = tmp_path / "toy.sp"
    deck.write_text(f"""settling loop on known waves
bvgb vgb 0 v = 1.2 + 0.3 * exp(-time / {vgb_tau:g}) + {vgb_ripple:g} * sin(2 * pi * 55e6 * time)
btp tp 0 v = 0.9 + 0.5 * {amplitude} * sin(2 * pi * 1e9 * time)
btn tn 0 v = 0.9 - 0.5 * {amplitude} * sin(2 * pi * 1e9 * time)
rvgb vgb 0 1k
rtp tp 0 1k
rtn tn 0 1k
.control
set num_threads=1
{loop}echo "settled $&settled $&next"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    flag, moment = re.findall(r"^settled\s+(\S+)\s+(\S+)", result.stdout, flags=re.M)[-1]
    return float(flag), round(float(moment) / TOY_CHUNK)


def expected_chunk(vgb_tau, swing_tau):
    """The same rule worked by hand: VGB's exponential remainder or stillness, and the peak
    differential (the amplitude) still to within SWING_STILL over two chunks."""
    def vgb(k):
        # the loop reads VGB's mean over each chunk
        if k == 0:
            return 0.0
        decay = vgb_tau / TOY_CHUNK * (np.exp(-(k - 1) * TOY_CHUNK / vgb_tau)
                                       - np.exp(-k * TOY_CHUNK / vgb_tau))
        return 1.2 + 0.3 * decay

    def swing(k):
        # the peak of a decaying swing over the last half chunk comes at the half's start
        return 1 + 0.1 * np.exp(-(k - 0.5) * TOY_CHUNK / swing_tau) if k > 0 else 0.0

    for k in range(2, 40):
        change, before = vgb(k) - vgb(k - 1), vgb(k - 1) - vgb(k - 2)
        ratio = change / before if before else 0.0
        vgb_done = abs(change) < osc_start.STILL or (
            0 < ratio < 1 and abs(change) * ratio / (1 - ratio) < osc_start.SETTLED_TOLERANCE) or (
            ratio < 0 and max(abs(change), abs(before)) < osc_start.SETTLED_TOLERANCE)
        swing_done = all(abs(swing(j) - swing(j - 1)) < osc_start.SWING_STILL
                         for j in (k, k - 1))
        if vgb_done and swing_done:
            return k
    raise AssertionError("the toy never settles")


@pytest.mark.parametrize("vgb_tau, swing_tau", [(40e-9, 40e-9), (40e-9, 150e-9)])
def test_settling_loop_waits_for_vgb_and_swing(tmp_path, vgb_tau, swing_tau):
    flag, chunk = toy_settling(tmp_path, vgb_tau, swing_tau)
    assert flag == 1
    assert chunk == expected_chunk(vgb_tau, swing_tau)


def test_slow_swing_holds_the_run_after_vgb(tmp_path):
    _, fast = toy_settling(tmp_path, 40e-9, 40e-9)
    _, slow = toy_settling(tmp_path, 40e-9, 150e-9)
    assert slow > fast + 1


def test_rippling_swing_never_settles(tmp_path):
    flag, chunk = toy_settling(tmp_path, 40e-9, 40e-9, swing_ripple=0.02, most=10)
    assert flag == -1 and chunk == 10


def test_vgb_ripple_is_not_a_move(tmp_path):
    """4 mV of VGB ripple near 55 MHz, as at ff and -40 C, lets a settled state stop."""
    flag, chunk = toy_settling(tmp_path, 40e-9, 40e-9, vgb_ripple=4e-3)
    assert flag == 1 and chunk < 8


def test_vgb_swinging_past_the_tolerance_never_settles(tmp_path):
    flag, _ = toy_settling(tmp_path, 40e-9, 40e-9, vgb_ripple=0.2, most=10)
    assert flag == -1

#!/usr/bin/env python3
"""Drift of the lock band over the junction range, TRACK's margin over it, and the tail codes'
settled states at each end."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import osc_start as start
from decks import TRACK_CENTRE, finish, launch, print_cost, run_bench
from antclk import measure, oscillator

COLD, HOT = -40, 125

# VCTRL after the settled state at 0.9 V: VMIN, VLO, VHI and VMAX, each held for PROBE and read
# over its last READ. One varactor gate's RC is 27 ns at ss and 125 C (59 kohm on 0.35 pF of
# coupling and up to 0.11 pF of varactor), but the six gates share one bias ladder, whose node
# settled with about 65 ns there (44 ns at tt) after a VCTRL step, so the read waits three of that.
VMIN, VLO, VHI, VMAX = 0.55, 0.7, 1.1, 1.25
GATE_BIAS_TAU = 65e-9
PROBE = 3 * GATE_BIAS_TAU + start.READ

# TRACK's usable end codes; 0 and 31 are spare
TRACK_LOW, TRACK_HIGH = 1, 30

# the code that the tracker held at each end on the lock band (osc_temp by signoff sim on the
# schematic; at ff and 125 C the walk kept 6, one code past the one that settles in the window;
# ss at 125 C from the start bench on band 1); a wrong guess costs one more round of settled runs
CODE_GUESS = {("tt", COLD): 4, ("tt", HOT): 8, ("ss", COLD): 5, ("ss", HOT): 10,
              ("ff", COLD): 1, ("ff", HOT): 5}


def guess(temperature):
    return CODE_GUESS.get((os.environ.get("SIGNOFF_PROCESS", ""), temperature),
                          start.HIGHEST_CODE // 2)


def vgb_figures(name, vgb, window):
    """The kept code's settled VGB at one end, the window's bounds there and whether VGB lies
    inside them; the drift is read in this state."""
    low, high = window["low"], window["high"]
    if not np.isfinite([vgb, low, high]).all() or low >= high:
        raise measure.MeasureError(f"{name}: VGB {vgb} against a window of {low} to {high}")
    return [f"{name}_vgb_v = {vgb:.4f}",
            f"{name}_vgb_lo_v = {low:.4f}",
            f"{name}_vgb_hi_v = {high:.4f}",
            f"{name}_vgb_in_window = {int(start.window_state(vgb, window) == 'in')}"]


def end_states(name, temperature, band):
    """The settled state of each code around the one the tracker holds at one end, VCTRL at
    VMIN, VLO, VHI and VMAX and then at each rail from the kept code's state, and TRACK at its
    end codes there."""
    window_job = start.launch_window(f"{name}_window", temperature)
    window = {}

    def window_when_wanted():
        window.update(start.finish_window(window_job, prefix=f"{name}_"))
        return window
    levels = (VMIN, VLO, VHI, VMAX)
    probes = [([("vctrl", level)], PROBE) for level in levels] + start.extremes()

    def extras(code, state):
        jobs = {"probes": launch(f"{name}_probes{code}", start.state_deck(
            band, code, state, temperature, probes=probes, least=0, most=1), start.vectors())}
        for track in start.TRACK_ENDS:
            jobs[f"track{track}"] = launch(f"{name}_track{track}_code{code}", start.state_deck(
                band, code, state, temperature, track_code=track, least=1), start.vectors())
        return jobs

    kept, states, jobs = start.settle_codes(name, band, temperature, guess(temperature),
                                            window_when_wanted, extras)
    kept_state = states[kept]
    print(f"# {name}: lock band {band}, tail code {kept} kept at {temperature:g} C")
    print(f"{name}_itail_code = {kept}")
    start.print_table(band, temperature, states, window)
    for line in vgb_figures(name, kept_state["vgb"], window):
        print(line)

    # VCTRL probes and holds
    times, values, elapsed = finish(jobs["probes"])
    print_cost(jobs["probes"][0], times.size, elapsed)
    at = {start.VCTRL: kept_state["frequency"]}
    for k, level in enumerate(levels, start=1):
        at[level] = start.tank_frequency(times, values, start.CHUNK + k * PROBE)
    for level in (VMIN, VLO, start.VCTRL, VHI, VMAX):
        print(f"{name}_f_v{level * 100:03.0f}_ghz = {at[level] / 1e9:.5f}")
    rails = start.CHUNK + len(levels) * PROBE
    held = {"vctrl": start.device_stress(times, values, rails, times[-1])[0]}
    held_peak = start.floor_drain_gate_wave(times, values, window["floor"], rails, times[-1])
    track_states = []
    for track in start.TRACK_ENDS:
        job = jobs[f"track{track}"]
        track_states.append(start.read_state(job[0], job, kept, str(kept)))
        held[f"track{track}"] = track_states[-1]["whole"]
    for run, stress in held.items():
        print(f"# {name} {run} pair_vdg_v = {stress['pair_vdg_v']:.3f}")

    pair_vdg = max(state["whole"]["pair_vdg_v"] for state in states.values())
    held_vdg = start.worst(held.values(), "pair_vdg_v")
    floor, rise = start.floor_with_holds(states.values(), track_states, held_peak,
                                         window["floor"])
    print(f"{name}_pair_vdg_v = {pair_vdg:.3f}")
    print(f"{name}_pair_vdg_held_v = {held_vdg:.3f}")
    print(f"{name}_pair_vdg_held_rise_v = {rise:.3f}")
    print(f"{name}_pair_vdg_floor_v = {floor:.3f}")
    margin = start.step_figures(f"{name}_", states, window)
    bias = (kept_state["vgb"], kept_state["tail"], kept_state["amplitude"])
    return {"code": kept, "bias": bias, "at": at, "pair_vdg": pair_vdg, "held": held_vdg,
            "floor": floor, "margin": margin}


def walk_end(name, temperature, band):
    """The tail walked from the lowest code at the logic's pace, the steady state at 0.9 V,
    then VCTRL at each of VMIN, VLO, VHI and VMAX (make temp-walk)."""
    levels = (VMIN, VLO, VHI, VMAX)
    probes = [([("vctrl", level)], PROBE) for level in levels]
    times, values, decisions, chosen, elapsed = start.run_sequence(
        f"{name}_walk", start.walk_deck(band, start.LOWEST_CODE, probes, temperature))
    print_cost(f"{name}_walk", times.size, elapsed)
    steady_end = decisions[-1][0] + start.STEADY
    start.figures(f"{name}_", times, values, decisions, chosen, start.HOLD, steady_end)
    tank = values[f"v({start.TANK[0]})"] - values[f"v({start.TANK[1]})"]
    edges = oscillator.cycle_edges(times, tank, steady_end - start.READ, steady_end)
    bias = (measure.average(times, values[f"v({start.VGB})"], steady_end - start.READ, steady_end),
            measure.average(times, values[f"v({start.TAIL})"], steady_end - start.READ,
                            steady_end),
            float(np.mean(oscillator.cycle_amplitudes(times, tank, edges))) / 2)
    at = {start.VCTRL: start.tank_frequency(times, values, steady_end)}
    for k, level in enumerate(levels, start=1):
        at[level] = start.tank_frequency(times, values, steady_end + k * PROBE)
    for level in (VMIN, VLO, start.VCTRL, VHI, VMAX):
        print(f"{name}_f_v{level * 100:03.0f}_ghz = {at[level] / 1e9:.5f}")
    pair_vdg = max(oscillator.largest_difference(times, values[f"v({drain})"],
                                                 values[f"v({gate})"], 0.0, steady_end)
                   for drain, gate in start.PAIR.values())
    return {"code": chosen, "bias": bias, "at": at, "pair_vdg": pair_vdg}


def main(whole=False):
    corner_temperature = float(os.environ["SIGNOFF_TEMP"])
    band = start.lock_band(corner_temperature)
    print(f"lock_band = {band}")

    # both ends side by side
    end = walk_end if whole else end_states
    with ThreadPoolExecutor(2) as pool:
        cold, hot = pool.map(lambda arguments: end(*arguments, band),
                             [("cold", COLD), ("hot", HOT)])

    # TRACK's usable end codes and its centre at each end, from that end's settled bias
    jobs, keys = [], []
    for name, temperature, state in (("cold", COLD, cold), ("hot", HOT, hot)):
        for code in (TRACK_LOW, TRACK_CENTRE, TRACK_HIGH):
            jobs.append((f"{name}_track{code}", start.short_deck(
                temperature, band, state["code"], start.VCTRL, code, state["bias"])))
            keys.append((name, code))
    track = dict(zip(keys, start.short_runs(jobs)))
    spans, offsets = [], []
    for name, state in (("cold", cold), ("hot", hot)):
        below = track[(name, TRACK_CENTRE)] - track[(name, TRACK_LOW)]
        above = track[(name, TRACK_HIGH)] - track[(name, TRACK_CENTRE)]
        spans.append((below, above))
        offsets.append((state["at"][VLO] - state["at"][VMIN],
                        state["at"][VMAX] - state["at"][VHI]))
        print(f"{name}_track_below_mhz = {below / 1e6:.2f}")
        print(f"{name}_track_above_mhz = {above / 1e6:.2f}")
        print(f"{name}_search_below_mhz = {offsets[-1][0] / 1e6:.2f}")
        print(f"{name}_search_above_mhz = {offsets[-1][1] / 1e6:.2f}")

    drift, margin_below, margin_above = oscillator.track_margins(
        cold["at"][start.VCTRL], hot["at"][start.VCTRL], spans, offsets)
    print(f"drift_mhz = {drift / 1e6:.2f}")
    print(f"track_margin_below_mhz = {margin_below / 1e6:.2f}")
    print(f"track_margin_above_mhz = {margin_above / 1e6:.2f}")
    print(f"pair_vdg_v = {max(cold['pair_vdg'], hot['pair_vdg']):.3f}")
    if not whole:
        print(f"pair_vdg_held_v = {max(cold['held'], hot['held']):.3f}")
        print(f"pair_vdg_floor_v = {max(cold['floor'], hot['floor']):.3f}")
        print(f"vgb_step_margin_v = {min(cold['margin'], hot['margin']):.4f}")


MODES = {"figures": False, "whole": True}


if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else "figures"
    if mode not in MODES:
        print(f"osc_temp: unknown mode {mode}", file=sys.stderr)
        sys.exit(2)
    run_bench("osc_temp", lambda: main(MODES[mode]))

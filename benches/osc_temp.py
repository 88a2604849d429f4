#!/usr/bin/env python3
"""Drift of the lock band over the junction range, and TRACK's margin over it."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import osc_start as start
from decks import (TRACK_CENTRE, band_sources, finish, launch, print_cost, run_bench,
                   track_sources)
from antclk import measure, oscillator

COLD, HOT = -40, 125
TARGET = 4e9
READ = 10e-9

# VCTRL after the steady state at 0.9 V: VMIN, VLO, VHI and VMAX, each held for PROBE
VMIN, VLO, VHI, VMAX = 0.55, 0.7, 1.1, 1.25
PROBE = 30e-9

# TRACK's usable end codes; 0 and 31 are spare
TRACK_LOW, TRACK_HIGH = 1, 30

# Short runs start from the op with the settled bias written in and one tank-sized charge,
# as the osc bench does, and read the last 16 or so cycles.
SHORT_STOP = 8e-9
SHORT_READ = (3.5e-9, 8e-9)
KICK_WIDTH = 100e-12
KICK_PER_VOLT = 13e-3
SHORT_VECTORS = [f"v({node})" for node in start.TANK]

# The code that the logic keeps at each end on the lock band (osc_temp by signoff sim on the
# schematic of 446bca6). Where it is above WHOLE_UP_TO, the walk starts two codes below it, and
# a guess too low costs a longer walk, one too high a second run. Up to that code, a walk from
# the lowest code costs about as much processor time as a walk from two codes below and a run
# from rest, and keeps the logic's own path: at ss and -40 C a walk from code 3 kept code 6
# where the walk from the lowest code kept 5, since VGB falls more slowly after a later release.
# Code 6 at ff and 125 C walks from code 4: its walk from the lowest code, seven dwells in one
# run, was the last run of CI's bench rows (clean-clone run of 8c17e7c).
CHOSEN_GUESS = {("tt", COLD): 4, ("tt", HOT): 8, ("ss", COLD): 5, ("ss", HOT): 11,
                ("ff", COLD): 1, ("ff", HOT): 6}
WHOLE_UP_TO = 5

# two ngspice runs at once, as the two temperature ends run
WORKERS = 2

# the lock band search's first round: a band in each quarter of the bank
FIRST_BANDS = (3, 7, 11)


def tank_frequency(times, values, stop, read=READ):
    tank = values[f"v({start.TANK[0]})"] - values[f"v({start.TANK[1]})"]
    return measure.frequency(oscillator.cycle_edges(times, tank, stop - read, stop))


def with_band(text, band):
    """The deck with its band sources set to band."""
    for old, new in zip(band_sources(start.BAND), band_sources(band)):
        if old not in text:
            raise measure.MeasureError(f"band source line '{old}' not in the start deck")
        text = text.replace(old, new)
    return text


def with_track(text, code):
    for old, new in zip(track_sources(), track_sources(code)):
        if old not in text:
            raise measure.MeasureError(f"TRACK source line '{old}' not in the start deck")
        text = text.replace(old, new)
    return text


def short_deck(temperature, band, code, vctrl, track, bias):
    """The start deck's circuit at a fixed tail code and band, HOLD_VGB released, run for
    SHORT_STOP from the operating point with the settled VGB, tail and swing written in."""
    text = start.sequence_deck(SHORT_STOP, 1e-9, 1e-9, 1e-9, temperature, code)
    circuit = text[:text.index("\n.control\n")]
    circuit = re.sub(r"^vhold_vgb (\S+) 0 \S+$", r"vhold_vgb \1 0 0", circuit, flags=re.M)
    circuit = re.sub(r"^vctrl vctrl_source 0 \S+$", f"vctrl vctrl_source 0 {vctrl:g}", circuit,
                     flags=re.M)
    circuit = with_track(with_band(circuit, band), track)
    vgb, tail, amplitude = bias
    circuit += (f"\n.ic v({start.VGB})={vgb:.4f} v({start.TAIL})={tail:.4f}"
                f"\nikick_swing {start.TANK[1]} {start.TANK[0]} "
                f"pulse(0 {amplitude * KICK_PER_VOLT:.4e} 0 10p 10p {KICK_WIDTH:g} 1)")
    control = (f"\n.control\nset num_threads=1\nsave {' '.join(SHORT_VECTORS)}\n"
               f"tran {start.STEP:g} {SHORT_STOP:.6e} 0 {start.STEP:g}\n"
               f"wrdata @DATA@ {' '.join(SHORT_VECTORS)}\n.endc\n.end\n")
    return circuit + control


def short_runs(jobs):
    """Frequency of each (name, deck), WORKERS at a time, and the summed wall seconds."""
    def one(job):
        name, text = job
        times, values, elapsed = finish(launch(name, text, SHORT_VECTORS))
        return tank_frequency(times, values, SHORT_READ[1], SHORT_READ[1] - SHORT_READ[0]), elapsed
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one, jobs))
    return [frequency for frequency, _ in results], sum(elapsed for _, elapsed in results)


def lock_band(temperature):
    """The band nearest TARGET at VCTRL 0.9 V and the corner's temperature, measured in
    rounds of short runs: a band in each quarter, then the bands between the two that
    bracket the target."""
    middle = (start.LOWEST_CODE + start.HIGHEST_CODE) // 2
    # VGB at the middle of its window, the tail a gate drop below
    bias = (1.2, 0.8, 0.55)
    measured = {}
    bands = list(FIRST_BANDS)
    while bands:
        jobs = [(f"band{band}", short_deck(temperature, band, middle, start.VCTRL, TRACK_CENTRE,
                                           bias)) for band in bands[:WORKERS]]
        frequencies, _ = short_runs(jobs)
        measured.update(zip(bands[:WORKERS], frequencies))
        bands = oscillator.bands_between(measured, TARGET)
    for band, frequency in sorted(measured.items()):
        print(f"# band {band} at {temperature:g} C: {frequency / 1e9:.4f} GHz")
    return oscillator.nearest_band(measured, TARGET)


def end_run(name, temperature, band, whole=False):
    """Tail walked at the band, the steady state at 0.9 V, then VCTRL at each of VMIN, VLO, VHI
    and VMAX.

    The walk starts from the lowest code where the code that the logic kept at this end
    (CHOSEN_GUESS) is WHOLE_UP_TO or lower. Above it, as in the start bench, the walk starts two
    codes below that code, and a run from rest at the lowest code to the logic's first decision
    gives the hold beside it; a walk that stops at its first code runs again from two codes
    below that one. whole walks from the lowest code at every end (make temp-walk).
    """
    levels = (VMIN, VLO, VHI, VMAX)
    probes = [([("vctrl", level)], PROBE) for level in levels]
    guess = CHOSEN_GUESS.get((os.environ.get("SIGNOFF_PROCESS", ""), temperature),
                             start.HIGHEST_CODE // 2)
    first = (start.LOWEST_CODE if whole or guess <= WHOLE_UP_TO
             else max(guess - start.WALK_FROM_BELOW, start.LOWEST_CODE))

    def launch_walk(code):
        text = start.sequence_deck(start.walk_stop(code, start.HOLD, probes), start.HOLD,
                                   start.DWELL, start.STEADY, temperature, code, False, probes)
        return start.start_sequence(f"{name}_walk{code}", with_band(text, band))

    walk = launch_walk(first)
    rest = None
    if first > start.LOWEST_CODE:
        rest_stop = start.HOLD + 2 * start.DWELL + 10e-9
        rest = start.start_sequence(f"{name}_rest", with_band(start.sequence_deck(
            rest_stop, start.HOLD, start.DWELL, 1e-9, temperature, start.LOWEST_CODE,
            most_decisions=1), band))
    while True:
        times, values, decisions, chosen, elapsed = start.finish_sequence(walk)
        print_cost(f"{name}_walk{first}", times.size, elapsed)
        if decisions[0][3] > start.half or first == start.LOWEST_CODE:
            break
        first = max(chosen - start.WALK_FROM_BELOW, start.LOWEST_CODE)
        print(f"# {name}: the walk stopped at its first code; again from code {first}")
        walk = launch_walk(first)
    print(f"{name}_walk_first_code = {first}")
    steady_end = decisions[-1][0] + start.STEADY

    # The walk's own hold and release at its first code are no state of the logic's, so where
    # it starts above the lowest code its device voltages count from its first decision, and
    # the hold is the rest run's.
    from_lowest = first == start.LOWEST_CODE
    stress_from = 0.0 if from_lowest else decisions[0][0]
    start.figures(f"{name}_", times, values, decisions, chosen, start.HOLD, steady_end,
                  stress_from=stress_from, hold_figures=from_lowest)
    pair_vdg = max(oscillator.largest_difference(times, values[f"v({drain})"],
                                                 values[f"v({gate})"], stress_from, steady_end)
                   for drain, gate in start.PAIR.values())
    if rest is not None:
        rest_times, rest_values, rest_decisions, _, rest_elapsed = start.finish_sequence(rest)
        print_cost(f"{name}_rest", rest_times.size, rest_elapsed)
        decided, code, low, high, vgb = rest_decisions[0]
        print(f"# {name}_rest: {decided * 1e9:.0f} ns, code {code:.0f}, VGB {vgb:.3f} V, "
              f"{start.decision_state(low, high)}")
        rest_stress = start.rest_figures(rest_times, rest_values, start.HOLD, rest_times[-1],
                                         prefix=f"{name}_")
        rest_vdg = rest_stress["pair_vdg_v"]
        print(f"{name}_rest_pair_vdg_v = {rest_vdg:.3f}")
        pair_vdg = max(pair_vdg, rest_vdg)

    tank = values[f"v({start.TANK[0]})"] - values[f"v({start.TANK[1]})"]
    edges = oscillator.cycle_edges(times, tank, steady_end - READ, steady_end)
    bias = (measure.average(times, values[f"v({start.VGB})"], steady_end - READ, steady_end),
            measure.average(times, values[f"v({start.TAIL})"], steady_end - READ, steady_end),
            float(np.mean(oscillator.cycle_amplitudes(times, tank, edges))) / 2)
    at = {start.VCTRL: tank_frequency(times, values, steady_end)}
    for k, level in enumerate(levels, start=1):
        at[level] = tank_frequency(times, values, steady_end + k * PROBE)
    for level in (VMIN, VLO, start.VCTRL, VHI, VMAX):
        print(f"{name}_f_v{level * 100:03.0f}_ghz = {at[level] / 1e9:.5f}")
    return {"code": chosen, "bias": bias, "at": at, "pair_vdg": pair_vdg, "steps": times.size}


def main(whole=False):
    corner_temperature = float(os.environ["SIGNOFF_TEMP"])
    band = lock_band(corner_temperature)
    print(f"lock_band = {band}")

    # both ends side by side
    with ThreadPoolExecutor(2) as pool:
        cold, hot = pool.map(lambda end: end_run(*end, band, whole),
                             [("cold", COLD), ("hot", HOT)])

    # TRACK's usable end codes and its centre at each end, from that end's settled bias
    jobs, keys = [], []
    for name, temperature, end in (("cold", COLD, cold), ("hot", HOT, hot)):
        for code in (TRACK_LOW, TRACK_CENTRE, TRACK_HIGH):
            jobs.append((f"{name}_track{code}",
                         short_deck(temperature, band, end["code"], start.VCTRL, code, end["bias"])))
            keys.append((name, code))
    frequencies, _ = short_runs(jobs)
    track = dict(zip(keys, frequencies))
    spans, offsets = [], []
    for name, end in (("cold", cold), ("hot", hot)):
        below = track[(name, TRACK_CENTRE)] - track[(name, TRACK_LOW)]
        above = track[(name, TRACK_HIGH)] - track[(name, TRACK_CENTRE)]
        spans.append((below, above))
        offsets.append((end["at"][VLO] - end["at"][VMIN], end["at"][VMAX] - end["at"][VHI]))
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


MODES = {"figures": False, "whole": True}


if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else "figures"
    if mode not in MODES:
        print(f"osc_temp: unknown mode {mode}", file=sys.stderr)
        sys.exit(2)
    run_bench("osc_temp", lambda: main(MODES[mode]))

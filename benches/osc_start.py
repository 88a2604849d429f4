#!/usr/bin/env python3
"""Oscillator start on the lock band: hold, the tail codes' settled states, Class-C conduction,
envelope and stress."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from decks import (HELD_CODE, REF_PERIOD, TAIL_BITS, TRACK_BITS, TRACK_CENTRE, band_sources,
                   bias, bias_loads_except, bits, clock, clock_source, deck, duty_sources, env,
                   finish, forced_vctrl, half, launch, oscillator_loads, print_cost, run_bench,
                   run_dir, supplies, track_sources, vdd, wait)
from antclk import measure, oscillator
from antclk.oscillator import STATE_FIELDS

STEP = 5e-12
VCTRL = 0.9
TARGET = 4e9
READ = 10e-9
LOWEST_CODE = 0
HIGHEST_CODE = 2 ** TAIL_BITS - 1

# sequence at the logic's pace (rtl/tail_control.sv): after the release the logic settles
# for one dwell of 16 CLK62 cycles, then decides at the end of each dwell
HOLD = 60e-9
DWELL = 256e-9
STEADY = 250e-9
SETTLED_READ = 150e-9
# VCTRL held at each end of the pump's range after the steady state, five of the
# varactor gates' bias time constants (50 kohm on about 0.4 pF)
EXTREME_HOLD = 100e-9
# TRACK at each end code. Even bypassed, TRACK's node follows the ladder with about 0.4 us (60
# ns moved it 14 % of the way at ss), so the CI run starts a run at each end code from its
# operating point, and only the whole walk holds each end for four time constants.
TRACK_HOLD = 1.5e-6
TRACK_ENDS = (0, 2 ** TRACK_BITS - 1)
# the end-code runs read the devices once VGB has settled, one dwell after the release
TRACK_SETTLED = DWELL
RUN_ON = 1e-9

# Settled states. Each run goes in chunks of four CLK62 periods and reads VGB's mean over each
# chunk, since VGB carries about 8 mV of ripple near 55 MHz at ff and -40 C that an instant's
# sample would read as a move. VGB counts as settled once its remaining move, estimated from its
# last two changes, is within SETTLED_TOLERANCE (about 1.5 % of the smallest window), once it
# moved less than STILL in a chunk, or once its last two changes swing back and forth inside
# SETTLED_TOLERANCE. The settled figures are read over the last STATE_READ.
CHUNK = 8 * REF_PERIOD
LEAST_CHUNKS = 3
MOST_CHUNKS = 64
SETTLED_TOLERANCE = 5e-3
STILL = 0.5e-3
STATE_READ = 2 * CHUNK
# The swing keeps falling after VGB has settled where a run starts at the top of VGB's range
# (0.8 % over the read at ss, code 11), which the envelope figure would take for squegging. A
# state is settled only once the tank's peak over the last half chunk has also moved less than
# SWING_STILL in each of the last two chunks, so the read holds no settling. Its steady scatter
# is about 0.2 mV.
SWING_STILL = 1e-3
# The kick that puts a tank started from a settled state at its swing overshoots it by up to
# 0.24 V on the pair for a few nanoseconds (tt, code 7), a start that no state of the loop's
# has, so such a run's stress counts from KICK_SETTLED.
KICK_SETTLED = 2 * REF_PERIOD
# a step smaller than this has no settling time
STEP_LEAST = 10e-3
# VGB this close to the supply sits at the top of its range, where the swing is short of its
# reference and the envelope loop no longer holds it
TOP_MARGIN = 50e-3
# a relock's first trial band (rtl/sequencer.sv sets band to 4'b1000 on a loss of lock)
TRIAL_BAND = 8

# VGB window: the comparators alone with VGB swept up and back through their trips, about
# 4 mV a CLK62 period
WINDOW_RAMP = (0.45, 0.9)
WINDOW_WAIT = 100e-9
WINDOW_FIRST_EDGE = 5e-9
WINDOW_SWEEP = 3e-6
WINDOW_STEP = 10e-12
WINDOW_MAX_STEP = 50e-12
WINDOW_VECTORS = ["v(vgb)", "v(vgb_lo)", "v(vgb_hi)"]

# Short runs for the lock band start from the op with the settled bias written in and one
# tank-sized charge, and read the last 16 or so cycles.
SHORT_STOP = 8e-9
SHORT_READ = (3.5e-9, 8e-9)
SHORT_KICK_WIDTH = 100e-12
KICK_PER_VOLT = 13e-3
# the lock band search's first round: a band in each quarter of the bank
FIRST_BANDS = (3, 7, 11)

# a 1 mV differential kick stands in for the noise that the transient lacks
KICK_VOLTS = 1e-3
KICK_WIDTH = 10e-12
TANK_CAPACITANCE = 0.79e-12

TANK = ("xclock.tp", "xclock.tn")
SHORT_VECTORS = [f"v({node})" for node in TANK]
PAIR = {"m1": ("xclock.tp", "xclock.xvco.xcore.gp"), "m2": ("xclock.tn", "xclock.xvco.xcore.gn")}
TAIL = "xclock.xvco.xcore.tail"
VGB = "xclock.xvco.vgb"
ENVELOPE = "xclock.xvco.xenv.env"
THIN_VARACTOR_GATES = [f"xclock.xvco.xcore.{node}" for node in ("vp0", "vn0")]
THICK_VARACTOR_GATES = [f"xclock.xvco.xcore.{node}"
                        for node in ("vp1", "vn1", "vp2", "vn2")]
VARACTOR_GATES = THIN_VARACTOR_GATES + THICK_VARACTOR_GATES
# the TRACK varactors are thick too, with their channels on the TRACK filter's node
TRACK_GATES = [f"xclock.xvco.xtrack.{side}{group}" for group in range(4) for side in ("gp", "gn")]
TRACK_CHANNEL = "xclock.xvco.xtrack.vt"
DRAIN_CURRENT = "@m.xclock.xvco.xcore.x{device}.msky130_fd_pr__nfet_01v8_lvt[id]"
BANK = {f"bit{bit}": (f"xclock.xvco.xbank.a{bit}", f"xclock.xvco.xbank.b{bit}", f"band{bit}")
        for bit in range(4)}
STRESS_LIMIT = 1.95

def vectors():
    names = [f"v({node})" for node in (*TANK, VGB, TAIL, ENVELOPE, "vctrl_osc", "vgb_lo",
                                       "vgb_hi", "xclock.xvco.xcore.gp", "xclock.xvco.xcore.gn",
                                       *VARACTOR_GATES, *TRACK_GATES, TRACK_CHANNEL, "vss",
                                       *(node for cell in BANK.values() for node in cell))]
    names += [DRAIN_CURRENT.format(device=device) for device in PAIR]
    return names


def sequence_deck(stop, hold, dwell, steady, band, temperature=None, first_code=LOWEST_CODE,
                  both_ways=False, probes=(), first_wait=None, most_decisions=None,
                  track_code=None):
    """The oscillator in its place, with the start sequence run by the control block.

    The logic's outputs are sources behind 1 kohm and a wire's 20 fF, so they
    switch in about 20 ps; the control block alters them at each decision.
    The first decision comes first_wait after the release (two dwells by
    default, as the logic settles for one). The start-up search steps up while
    VGB_HI is set and then steps back once if VGB_LO is set; the tracker after
    lock (both_ways) steps either way until neither is set. The sequence stops
    after most_decisions decisions where given. TRACK sits at track_code (its
    centre by default) from the operating point on. Each probe
    (((source, value), ...), time) then alters sources after the steady state
    and runs on for its time.
    """
    names = vectors()
    lines = circuit(stop, band, first_code, temperature, track_code)

    first_wait = 2 * dwell if first_wait is None else first_wait
    most_decisions = most_decisions or HIGHEST_CODE - LOWEST_CODE + 1
    set_code = "".join(
        f"    let b{bit} = {vdd:g} * (floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)}))\n"
        f"    alter vitail{bit} dc = $&b{bit}\n" for bit in reversed(range(TAIL_BITS)))
    control = f"""
.control
set num_threads=1
save {" ".join(names)}
let code = {first_code}
let down = {int(both_ways)}
let decisions = 0
let chosen = -1
let next = {hold:.6e}
stop when time = {hold:.6e}
tran {STEP:g} {stop:.6e} 0 {STEP:g}
echo "decision time code lo hi vgb"
alter vhold_vgb dc = 0
let next = next + {first_wait:.6e}
delete all
stop when time = $&next
resume
while chosen < 0
  let n = length(time) - 1
  let lo = v(vgb_lo)[n]
  let hi = v(vgb_hi)[n]
  let vgbnow = v({VGB})[n]
  echo "decision $&next $&code $&lo $&hi $&vgbnow"
  let move = 0
  let back = 0
  if hi > {half:g} and code < {HIGHEST_CODE}
    let move = 1
  end
  if down > 0 and lo > {half:g} and hi < {half:g} and code > {LOWEST_CODE}
    let move = -1
  end
  if down = 0 and move = 0 and lo > {half:g} and code > {LOWEST_CODE}
    let back = 1
  end
  let decisions = decisions + 1
  if move <> 0 and decisions < {most_decisions}
    let code = code + move
{set_code}    let next = next + {dwell:.6e}
  else
    if back > 0
      let code = code - 1
{set_code}    end
    let chosen = code
    let next = next + {steady:.6e}
  end
  delete all
  stop when time = $&next
  resume
end
echo "chosen_code $&chosen"
@PROBES@wrdata @DATA@ {" ".join(names)}
.endc
"""
    steps = []
    # the run goes on past the last probe, so that the probe's window ends inside the data and
    # not on a decision time rebuilt from the log's printed figures
    for changes, duration in [*probes, ([], RUN_ON)] if probes else []:
        steps += [f"alter {source} dc = {value:g}" for source, value in changes]
        steps += [f"let next = next + {duration:.6e}", "delete all", "stop when time = $&next",
                  "resume"]
    control = control.replace("@PROBES@", "".join(line + "\n" for line in steps))
    return deck("oscillator start from rest", "\n".join(lines) + control.rstrip("\n"))


def circuit(stop, band, code, temperature=None, track_code=None, hold=1, vctrl=VCTRL,
            kick_amps=KICK_VOLTS * TANK_CAPACITANCE / KICK_WIDTH, kick_width=KICK_WIDTH):
    """The oscillator with its loads at a tail code and band, HOLD_VGB at hold, and a kick."""
    lines = [
        *supplies("en"),
        *clock_source("clk", "clk", clock(5e-9, stop, 2 * REF_PERIOD, vdd)),
        *forced_vctrl(f"{vctrl:g}", probe=True),
        f"ikick xclock.tn xclock.tp pulse(0 {kick_amps:.4e} 1n 1p 1p {kick_width:g} 1)",
        *oscillator_loads(vctrl="vctrl_osc"),
    ]
    if track_code is not None:
        lines = [line for line in lines if not line.startswith("vtrack")]
        lines += track_sources(track_code)
    tail = zip(reversed(range(TAIL_BITS)), bits(code, TAIL_BITS))
    for name, value in [("hold_vgb", hold), *[(f"itail{bit}", v) for bit, v in tail]]:
        lines += [f"v{name} {name}_source 0 {vdd * value:g}", f"r{name} {name}_source {name} 1k",
                  f"c{name} {name} 0 20f"]
    lines += band_sources(band)
    lines += duty_sources()
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    return lines


def start_sequence(name, text):
    return launch(name, text, vectors())


def finish_sequence(job):
    name = job[0]
    log, elapsed = wait(job)
    decisions = [line.split()[1:] for line in log.splitlines() if line.startswith("decision ")]
    decisions = [[float(field) for field in fields] for fields in decisions if fields[0] != "time"]
    chosen = [line.split()[1] for line in log.splitlines() if line.startswith("chosen_code")]
    if not decisions or not chosen:
        raise measure.MeasureError(f"{name}: the start sequence did not finish")
    times, values = measure.read_wrdata(run_dir / f"{name}.dat", vectors())
    return times, values, decisions, int(float(chosen[-1])), elapsed


def run_sequence(name, text):
    return finish_sequence(start_sequence(name, text))


def extremes():
    """VCTRL at 0 V, then at VDD, each through the bench's own source and filter."""
    return [([("vctrl", 0.0)], EXTREME_HOLD), ([("vctrl", vdd)], EXTREME_HOLD)]


def track_changes(code):
    """Alterations of the TRACK sources that decks.track_sources writes for code."""
    changes = []
    for line in track_sources(code):
        fields = line.split()
        if len(fields) != 4 or not fields[0].startswith("vtrack"):
            raise measure.MeasureError(f"cannot read the TRACK source {line!r}")
        if fields[0] != "vtrack_set":
            changes.append((fields[0], float(fields[3])))
    if not changes:
        raise measure.MeasureError("decks.track_sources wrote no TRACK code sources")
    return changes


def track_ends():
    """VCTRL back at its lock value, then TRACK at its lowest and its highest code."""
    first, last = (track_changes(code) for code in TRACK_ENDS)
    return [([("vctrl", VCTRL), *first], TRACK_HOLD), (last, TRACK_HOLD)]


def decision_state(low, high):
    return "in window" if low < half and high < half else ("low" if low > half else "high")


def flags_at(times, values, moment):
    """VGB_LO and VGB_HI at the first sample at or after moment, as the logic would read them."""
    if times.size == 0 or not times[0] <= moment <= times[-1]:
        raise measure.MeasureError(f"{moment * 1e9:.1f} ns lies outside the run")
    index = int(np.searchsorted(times, moment))
    return float(values["v(vgb_lo)"][index]), float(values["v(vgb_hi)"][index])


def device_stress(times, values, start, end):
    """Largest device voltages over [start, end] for the pair and the bank, and over [start, the
    run's end] for the varactors."""
    stress = {"pair_vdg_v": 0.0, "pair_vds_v": 0.0}
    for drain, gate in PAIR.values():
        stress["pair_vdg_v"] = max(stress["pair_vdg_v"], oscillator.largest_difference(
            times, values[f"v({drain})"], values[f"v({gate})"], start, end))
        stress["pair_vds_v"] = max(stress["pair_vds_v"], oscillator.largest_difference(
            times, values[f"v({drain})"], values[f"v({TAIL})"], start, end))
    for name, gates in (("varactor_oxide_v", THIN_VARACTOR_GATES),
                        ("thick_varactor_oxide_v", THICK_VARACTOR_GATES)):
        stress[name] = max(oscillator.largest_difference(
            times, values[f"v({gate})"], values["v(vctrl_osc)"], start, times[-1])
            for gate in gates)
    stress["thick_varactor_oxide_v"] = max(stress["thick_varactor_oxide_v"], *(
        oscillator.largest_difference(times, values[f"v({gate})"], values[f"v({TRACK_CHANNEL})"],
                                      start, times[-1]) for gate in TRACK_GATES))

    # band 7 leaves bit 3 off, so the bank's worst covers both states
    cells = {name: tuple(values[f"v({node})"] for node in nodes) for name, nodes in BANK.items()}
    (stress["bank_vdg_v"], gate_cell), (stress["bank_vds_v"], source_cell) = (
        oscillator.bank_stress(times, cells, values["v(vss)"], start, end))
    return stress, (gate_cell, source_cell)


def figures(prefix, times, values, decisions, chosen, hold, end=None, stress_from=0.0,
            stress_end=None, hold_figures=True, print_stress=True):
    """Every figure of one start run, printed under prefix; returns the device voltages.

    The oscillator's figures are read at end, the steady state's end (the run's
    end by default). The device voltages are read from stress_from to
    stress_end (the run's end by default), so the VCTRL and TRACK holds after
    the steady state count, and the varactors' oxides always to the run's end.
    """
    end = times[-1] if end is None else end
    stress_end = times[-1] if stress_end is None else stress_end
    tank = values[f"v({TANK[0]})"] - values[f"v({TANK[1]})"]
    for decided, code, low, high, vgb in decisions:
        print(f"# {prefix}: {decided * 1e9:.0f} ns, code {code:.0f}, VGB {vgb:.3f} V, "
              f"{decision_state(low, high)}")
    print(f"{prefix}itail_code = {chosen}")
    low, high = flags_at(times, values, end)
    print(f"{prefix}itail_in_window = {int(low < half and high < half)}")

    # hold, then steady state at the chosen code
    if hold_figures:
        print(f"{prefix}hold_drop_mv = "
              f"{1e3 * oscillator.largest_drop(times, values[f'v({VGB})'], vdd, 0.0, hold):.2f}")
        held = oscillator.cycle_edges(times, tank, hold - 20e-9, hold)
        print(f"{prefix}held_amplitude_v = "
              f"{np.mean(oscillator.cycle_amplitudes(times, tank, held)) / 2:.4f}")
    edges = oscillator.cycle_edges(times, tank, end - SETTLED_READ, end)
    amplitudes = oscillator.cycle_amplitudes(times, tank, edges)
    shares = [oscillator.conduction_share(times, values[DRAIN_CURRENT.format(device=device)],
                                          edges) for device in PAIR]
    print(f"{prefix}conduction_m1_pct = {100 * shares[0]:.2f}")
    print(f"{prefix}conduction_m2_pct = {100 * shares[1]:.2f}")
    print(f"{prefix}conduction_pct = {100 * max(shares):.2f}")
    print(f"{prefix}envelope_pct = {oscillator.envelope_pct(amplitudes):.3f}")
    print(f"{prefix}amplitude_v = {np.mean(amplitudes) / 2:.4f}")
    print(f"{prefix}frequency_ghz = {measure.frequency(edges) / 1e9:.4f}")
    print(f"{prefix}vgb_v = {measure.average(times, values[f'v({VGB})'], end - 50e-9, end):.4f}")
    print(f"{prefix}tail_v = {measure.average(times, values[f'v({TAIL})'], end - 50e-9, end):.4f}")

    stress, (gate_cell, source_cell) = device_stress(times, values, stress_from, stress_end)
    print(f"# {prefix}bank: drain-gate worst in {gate_cell}, drain-source worst in {source_cell}")
    for name, value in stress.items():
        print(f"{prefix if print_stress else '# walk '}{name} = {value:.3f}")
    return stress


def rest_figures(times, values, hold, end, prefix=""):
    """The hold and the first dwell at the lowest code: VGB's drop, the held swing, and the
    device voltages over the whole run, printed under prefix."""
    tank = values[f"v({TANK[0]})"] - values[f"v({TANK[1]})"]
    print(f"{prefix}hold_drop_mv = "
          f"{1e3 * oscillator.largest_drop(times, values[f'v({VGB})'], vdd, 0.0, hold):.2f}")
    held = oscillator.cycle_edges(times, tank, hold - 20e-9, hold)
    print(f"{prefix}held_amplitude_v = "
          f"{np.mean(oscillator.cycle_amplitudes(times, tank, held)) / 2:.4f}")
    stress, cells = device_stress(times, values, 0.0, end)
    print(f"# {prefix}rest bank: drain-gate worst in {cells[0]}, drain-source worst in {cells[1]}")
    for name, value in stress.items():
        print(f"# {prefix}rest {name} = {value:.3f}")
    return stress


def walk_stop(first_code, hold, probes):
    return (hold + (HIGHEST_CODE - first_code + 2) * DWELL + STEADY
            + sum(duration for _, duration in probes) + 10e-9)


def walk_deck(band, first_code, probes, temperature=None):
    return sequence_deck(walk_stop(first_code, HOLD, probes), HOLD, DWELL, STEADY, band,
                         temperature, first_code, probes=probes)


def end_holds(prefix, times, values, steady_end, track=False):
    """VCTRL reached at the end of each hold, and TRACK's node at the end of its holds."""
    vctrl = values["v(vctrl_osc)"]
    for name, hold_end in (("vctrl_low_v", steady_end + EXTREME_HOLD),
                           ("vctrl_high_v", steady_end + 2 * EXTREME_HOLD)):
        print(f"{prefix}{name} = {measure.average(times, vctrl, hold_end - 5e-9, hold_end):.4f}")
    if not track:
        return
    node = values[f"v({TRACK_CHANNEL})"]
    for code, hold_end in zip(TRACK_ENDS, (steady_end + 2 * EXTREME_HOLD + TRACK_HOLD,
                                           steady_end + 2 * EXTREME_HOLD + 2 * TRACK_HOLD)):
        print(f"# {prefix}TRACK code {code}: node at "
              f"{measure.average(times, node, hold_end - 5e-9, hold_end):.3f} V")


# Lock band

def tank_frequency(times, values, stop, read=READ):
    tank = values[f"v({TANK[0]})"] - values[f"v({TANK[1]})"]
    return measure.frequency(oscillator.cycle_edges(times, tank, stop - read, stop))


def short_deck(temperature, band, code, vctrl, track, bias_state):
    """The circuit at a fixed tail code and band, HOLD_VGB released, run for SHORT_STOP from the
    operating point with the settled VGB, tail and swing written in."""
    vgb, tail, amplitude = bias_state
    lines = circuit(SHORT_STOP, band, code, temperature, track, hold=0, vctrl=vctrl,
                    kick_amps=amplitude * KICK_PER_VOLT, kick_width=SHORT_KICK_WIDTH)
    lines.append(f".ic v({VGB})={vgb:.4f} v({TAIL})={tail:.4f}")
    control = (f".control\nset num_threads=1\nsave {' '.join(SHORT_VECTORS)}\n"
               f"tran {STEP:g} {SHORT_STOP:.6e} 0 {STEP:g}\n"
               f"wrdata @DATA@ {' '.join(SHORT_VECTORS)}\n.endc")
    return deck("oscillator at a fixed code", "\n".join(lines) + "\n" + control)


def short_runs(jobs, workers=2):
    """Frequency of each (name, deck), workers at a time."""
    def one(job):
        name, text = job
        times, values, elapsed = finish(launch(name, text, SHORT_VECTORS))
        print_cost(name, times.size, elapsed)
        return tank_frequency(times, values, SHORT_READ[1], SHORT_READ[1] - SHORT_READ[0])
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, jobs))


def lock_band(temperature):
    """The band whose lock VCTRL lies nearest 0.9 V at the given temperature, the loop's rule
    (oscillator.lock_band), from short runs.

    Each band's frequency at 0.9 V comes in rounds: a band in each quarter, then the bands
    between the two that bracket the target. The band nearest the target there and its
    neighbours, the bands that the loop sweeps, then run at oscillator.LOCK_LEVELS too, and each
    one's lock VCTRL is read from its three levels.
    """
    middle = (LOWEST_CODE + HIGHEST_CODE) // 2
    # VGB at the middle of its window, the tail a gate drop below
    bias_state = (1.2, 0.8, 0.55)

    def run(pairs):
        jobs = [(f"band{band}_{temperature:g}c" if vctrl == VCTRL
                 else f"band{band}_v{vctrl * 100:03.0f}_{temperature:g}c",
                 short_deck(temperature, band, middle, vctrl, TRACK_CENTRE, bias_state))
                for band, vctrl in pairs]
        return dict(zip(pairs, short_runs(jobs)))

    # every band needed at 0.9 V
    at_middle = {}
    bands = list(FIRST_BANDS)
    while bands:
        found = run([(band, VCTRL) for band in bands[:2]])
        at_middle.update({band: value for (band, _), value in found.items()})
        bands = oscillator.bands_between(at_middle, TARGET)
    nearest = oscillator.nearest_band(at_middle, TARGET)
    candidates = oscillator.lock_candidates(at_middle, TARGET)

    # the candidates at the other levels
    found = run([(band, VCTRL) for band in candidates if band not in at_middle]
                + [(band, level) for band in candidates for level in oscillator.LOCK_LEVELS])
    at_middle.update({band: value for (band, vctrl), value in found.items() if vctrl == VCTRL})
    curves = {band: {VCTRL: at_middle[band],
                     **{level: found[(band, level)] for level in oscillator.LOCK_LEVELS}}
              for band in candidates}
    band, locks = oscillator.lock_band(curves, TARGET)
    for measured, frequency in sorted(at_middle.items()):
        print(f"# band {measured} at {temperature:g} C: {frequency / 1e9:.4f} GHz at "
              f"{VCTRL:g} V")
    for candidate in candidates:
        levels = ", ".join(f"{curves[candidate][level] / 1e9:.4f} GHz at {level:g} V"
                           for level in sorted(curves[candidate]))
        print(f"# band {candidate} at {temperature:g} C: {levels}; lock VCTRL "
              f"{locks[candidate]:.3f} V")
    print(f"# lock band {band} at {temperature:g} C; band {nearest} is nearest "
          f"{TARGET / 1e9:g} GHz at {VCTRL:g} V")
    print(f"lock_band_vctrl_v = {locks[band]:.4f}")
    return band


# VGB window

def window_deck(temperature):
    """The envelope amplifier and its comparators alone, VGB ramped through 1 kohm from the
    bottom of its range to the top and back, the tank's nodes at the supply."""
    low, high = WINDOW_RAMP
    ramp = [(0.0, low * vdd), (WINDOW_WAIT, low * vdd), (WINDOW_WAIT + WINDOW_SWEEP, high * vdd),
            (WINDOW_WAIT + 2 * WINDOW_SWEEP, low * vdd)]
    stop = WINDOW_WAIT + 2 * WINDOW_SWEEP
    lines = [
        *supplies("en"),
        bias("en"),
        *bias_loads_except(["ib_env"]),
        *clock_source("clk", "clk", clock(WINDOW_FIRST_EDGE, stop, 2 * REF_PERIOD, vdd)),
        "vhold hold_vgb 0 0",
        "vramp vgb_source 0 pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in ramp) + ")",
        "rramp vgb_source vgb 1k",
        "cw_vgb vgb 0 6f",
        "xenv vdd vss vdd vdd vgb hold_vgb clk vgb_lo vgb_hi ib_env env_amp",
        # the logic's input register
        "xlo vgb_lo vss vss vdd vdd vgb_lo_n hd_inv_1",
        "xhi vgb_hi vss vss vdd vdd vgb_hi_n hd_inv_1",
    ]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    control = (f".control\nset num_threads=1\nsave {' '.join(WINDOW_VECTORS)}\n"
               f"tran {WINDOW_STEP:g} {stop:.6e} 0 {WINDOW_MAX_STEP:g}\n"
               f"wrdata @DATA@ {' '.join(WINDOW_VECTORS)}\n.endc")
    return deck("VGB window", "\n".join(lines) + "\n" + control)


def flag_trips(times, vgb, flag, turn, after, edges):
    """VGB where a flag changes on the way up (before turn) and on the way down, each once.

    The comparator decides at a clock edge, and the flag follows a little later, so the trip
    lies between VGB at the deciding edge, the last before the change, and at the edge before.
    """
    trips = []
    edges = np.asarray(edges, dtype=float)
    for start, stop in ((after, turn), (turn, times[-1])):
        inside = (times >= start) & (times <= stop)
        t, level = times[inside], np.asarray(flag)[inside]
        changes = np.concatenate((measure.crossings(t, level, half, "rise"),
                                  measure.crossings(t, level, half, "fall")))
        if changes.size != 1:
            raise measure.MeasureError(f"a VGB flag changes {changes.size} times on one sweep")
        deciding = edges[edges <= changes[0]]
        if deciding.size < 2:
            raise measure.MeasureError("no clock edge before a VGB flag's change")
        trips.append(float(np.mean(np.interp(deciding[-2:], times, vgb))))
    return tuple(trips)


def window_figures(times, values, turn, after, edges):
    """The comparators' trips, (low rising, low falling, high rising, high falling), with VGB_LO
    set below its trip and VGB_HI above its own, from the clock's rising edges."""
    vgb = values["v(vgb)"]
    start = times >= after
    low_flag, high_flag = values["v(vgb_lo)"], values["v(vgb_hi)"]
    if not (low_flag[start][0] > half and high_flag[start][0] < half):
        raise measure.MeasureError("VGB_LO and VGB_HI do not read VGB low at the sweep's bottom")
    low = flag_trips(times, vgb, low_flag, turn, after, edges)
    high = flag_trips(times, vgb, high_flag, turn, after, edges)
    if not min(high) > max(low):
        raise measure.MeasureError("VGB_HI trips below VGB_LO")
    return (*low, *high)


def window_summary(trips):
    """Floor, top, window, hysteresis and window less hysteresis from the four trips."""
    low_up, low_down, high_up, high_down = trips
    hysteresis = abs(low_up - low_down) + abs(high_up - high_down)
    window = (high_up + high_down) / 2 - (low_up + low_down) / 2
    return {"floor": min(low_up, low_down), "low": (low_up + low_down) / 2,
            "high": (high_up + high_down) / 2, "window": window, "hysteresis": hysteresis,
            "usable": window - hysteresis}


def launch_window(name, temperature):
    return launch(name, window_deck(temperature), WINDOW_VECTORS)


def finish_window(job, prefix=""):
    times, values, elapsed = finish(job)
    print_cost(job[0], times.size, elapsed)
    edges = np.arange(WINDOW_FIRST_EDGE, times[-1], 2 * REF_PERIOD)
    trips = window_figures(times, values, WINDOW_WAIT + WINDOW_SWEEP, WINDOW_WAIT, edges)
    window = window_summary(trips)
    names = ("lo_rising", "lo_falling", "hi_rising", "hi_falling")
    print("# vgb_window " + " ".join(f"{name}={value:.4f}" for name, value in zip(names, trips)))
    print(f"{prefix}vgb_floor_v = {window['floor']:.4f}")
    print(f"{prefix}vgb_window_v = {window['window']:.4f}")
    print(f"{prefix}vgb_hysteresis_v = {window['hysteresis']:.4f}")
    return window


# Settled states

def settling_loop(vgb, tank, least, most, stop, chunk=CHUNK, step=STEP):
    """ngspice control lines that resume a stopped transient chunk by chunk until VGB and the
    swing have settled (state_deck), ending with the variables settled and next."""
    recent = int(chunk / 2 / step)
    whole = int(chunk / step)
    return f"""let chunks = 0
let settled = 0
let last = 0
let change = 0
let swing_last = 0
let swing_change = 1
let swing_before = 1
let next = {chunk:.6e}
stop when time = {chunk:.6e}
tran {step:g} {stop:.6e} 0 {step:g}
while settled = 0
  let n = length(time) - 1
  let first = n - {whole}
  if first < 0
    let first = 0
  end
  let now = mean({vgb}[first,n])
  let before = change
  let change = now - last
  let last = now
  let first = n - {recent}
  if first < 0
    let first = 0
  end
  let swing = vecmax({tank[0]}[first,n] - {tank[1]}[first,n])
  let swing_before = swing_change
  let swing_change = swing - swing_last
  let swing_last = swing
  let chunks = chunks + 1
  let vgb_settled = 0
  if chunks > {least}
    if abs(change) < {STILL:g}
      let vgb_settled = 1
    end
    if vgb_settled = 0 and change * before > 0 and abs(change) < abs(before)
      let ratio = change / before
      if abs(change) * ratio / (1 - ratio) < {SETTLED_TOLERANCE:g}
        let vgb_settled = 1
      end
    end
    if vgb_settled = 0 and change * before < 0 and abs(change) < {SETTLED_TOLERANCE:g} and abs(before) < {SETTLED_TOLERANCE:g}
      let vgb_settled = 1
    end
    if vgb_settled = 1 and abs(swing_change) < {SWING_STILL:g} and abs(swing_before) < {SWING_STILL:g}
      let settled = 1
    end
  end
  if settled = 0 and chunks >= {most}
    let settled = -1
  end
  if settled = 0
    let next = next + {chunk:.6e}
    delete all
    stop when time = $&next
    resume
  end
end
"""


def state_deck(band, code, state, temperature=None, track_code=None, probes=(),
               least=LEAST_CHUNKS, most=MOST_CHUNKS):
    """The oscillator at a tail code, run in chunks until VGB has settled, then the probes.

    A state of None starts from the hold's release, VGB at the supply; otherwise
    VGB, the tail and the envelope node start at the state's settled values and
    a kick puts the tank at its swing. After each chunk the run estimates how
    far VGB has still to go from its last two changes (an exponential's
    remainder) and takes VGB as settled once that is within SETTLED_TOLERANCE, or
    once VGB moved less than STILL in a chunk. The run stops once VGB has settled
    and the swing moved less than SWING_STILL in each of the last two chunks, or
    unsettled after most chunks.
    """
    names = vectors()
    stop = most * CHUNK + sum(duration for _, duration in probes) + 10e-9
    if state is None:
        lines = circuit(stop, band, code, temperature, track_code, hold=0)
        lines.append(f".ic v({VGB})={vdd:g}")
    else:
        lines = circuit(stop, band, code, temperature, track_code, hold=0,
                        kick_amps=state["amplitude"] * KICK_PER_VOLT, kick_width=SHORT_KICK_WIDTH)
        lines.append(f".ic v({VGB})={state['vgb']:.5f} v({TAIL})={state['tail']:.5f} "
                     f"v({ENVELOPE})={state['envelope']:.5f}")
    steps = []
    for changes, duration in [*probes, ([], RUN_ON)] if probes else []:
        steps += [f"alter {source} dc = {value:g}" for source, value in changes]
        steps += [f"let next = next + {duration:.6e}", "delete all", "stop when time = $&next",
                  "resume"]
    loop = settling_loop(f"v({VGB})", [f"v({node})" for node in TANK], least, most, stop)
    control = f"""
.control
set num_threads=1
save {" ".join(names)}
{loop}echo "settled $&settled $&next"
{"".join(line + chr(10) for line in steps)}wrdata @DATA@ {" ".join(names)}
.endc"""
    return deck("oscillator settling at a tail code", "\n".join(lines) + control)


def settled_end(name, log):
    """The time at which the run's VGB settled, from its log; an unsettled run fails."""
    found = re.findall(r"^settled\s+(\S+)\s+(\S+)", log, flags=re.M)
    if not found:
        raise measure.MeasureError(f"{name}: the settling loop did not finish")
    flag, moment = (float(field) for field in found[-1])
    if flag < 1:
        raise measure.MeasureError(f"{name}: VGB did not settle within {moment * 1e9:.0f} ns")
    return moment


def settling_time(times, vgb, start, settled, final):
    """Time from start until VGB comes within 1/e of its step toward final and stays there up
    to settled; None where the step is under STEP_LEAST."""
    times = np.asarray(times, dtype=float)
    vgb = np.asarray(vgb, dtype=float)
    inside = (times >= start) & (times <= settled)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("no samples between the start and the settled time")
    t, distance = times[inside], np.abs(vgb[inside] - final)
    if distance[0] < STEP_LEAST:
        return None
    outside = np.nonzero(distance > distance[0] / np.e)[0]
    return float(t[outside[-1] + 1] - start) if outside[-1] + 1 < t.size else None


def stress_start(came_from):
    return 0.0 if came_from == "top" else KICK_SETTLED


def settled_read_start(settled, came_from):
    """Start of a state run's settled read: STATE_READ before it settled, and never inside the
    kick of a run that started from another state (a TRACK end code can settle in two chunks)."""
    return max(settled - STATE_READ, stress_start(came_from))


def read_state(name, job, code, came_from):
    """Settled figures of one state run, its stress over the whole run and over the settled
    read, and the state for runs that start from it."""
    log, elapsed = wait(job)
    times, values = measure.read_wrdata(run_dir / f"{name}.dat", vectors())
    print_cost(name, times.size, elapsed)
    settled = settled_end(name, log)
    vgb = values[f"v({VGB})"]
    final = measure.average(times, vgb, settled - CHUNK, settled)
    tank = values[f"v({TANK[0]})"] - values[f"v({TANK[1]})"]
    read_from = settled_read_start(settled, came_from)
    edges = oscillator.cycle_edges(times, tank, read_from, settled)
    amplitudes = oscillator.cycle_amplitudes(times, tank, edges)
    conduction = max(oscillator.conduction_share(
        times, values[DRAIN_CURRENT.format(device=device)], edges) for device in PAIR)
    settle = settling_time(times, vgb, 0.0, settled, final)
    at_rest, _ = device_stress(times, values, read_from, settled)
    whole, _ = device_stress(times, values, stress_start(came_from), settled)
    return {
        "code": code, "from": came_from, "vgb": final, "settle": settle,
        "tail": measure.average(times, values[f"v({TAIL})"], settled - CHUNK, settled),
        "envelope": measure.average(times, values[f"v({ENVELOPE})"], settled - CHUNK, settled),
        "amplitude": float(np.mean(amplitudes)) / 2,
        "envelope_pct": oscillator.envelope_pct(amplitudes),
        "conduction": 100 * conduction,
        "frequency": measure.frequency(edges),
        "settled_at": settled, "stress": at_rest, "whole": whole,
    }


def tracker_code(vgbs, low, high):
    """The code that the tracker holds (oscillator.tracker_code) over this bench's codes."""
    return oscillator.tracker_code(vgbs, low, high, LOWEST_CODE, HIGHEST_CODE)


def window_state(vgb, window):
    if vgb > window["high"]:
        return "above"
    return "below" if vgb < window["low"] else "in"


def state_line(band, temperature, state, window):
    """One line of the VGB table: '# vgb_state name=value ...', the settled read's figures."""
    settle = "nan" if state["settle"] is None else f"{state['settle'] * 1e9:.1f}"
    fields = {"band": band, "temp": f"{temperature:g}", "code": state["code"],
              "from": state["from"], "vgb_v": f"{state['vgb']:.4f}", "settle_ns": settle,
              "amplitude_v": f"{state['amplitude']:.4f}",
              "frequency_ghz": f"{state['frequency'] / 1e9:.4f}",
              "conduction_pct": f"{state['conduction']:.2f}",
              "envelope_pct": f"{state['envelope_pct']:.3f}",
              **{name: f"{value:.3f}" for name, value in state["stress"].items()},
              "window": window_state(state["vgb"], window)}
    return "# vgb_state " + " ".join(f"{name}={fields[name]}" for name in STATE_FIELDS)


def largest_step(vgbs, top=None):
    """Largest VGB difference between neighbouring measured codes, leaving out pairs where a
    code sits at the top of VGB's range (above top), where the envelope loop no longer holds
    the swing. None where no pair counts."""
    top = vdd - TOP_MARGIN if top is None else top
    steps = [abs(vgbs[code] - vgbs[code + 1]) for code in vgbs
             if code + 1 in vgbs and max(vgbs[code], vgbs[code + 1]) < top]
    return max(steps) if steps else None


def floor_drain_gate(states, floor, top=None):
    """The pair's drain-gate peak with VGB at the window's floor: each settled state's peak
    raised by its VGB's height above the floor, the worst state, over the states below the
    top of VGB's range."""
    top = vdd - TOP_MARGIN if top is None else top
    figures = [state["stress"]["pair_vdg_v"] + max(state["vgb"] - floor, 0.0)
               for state in states if state["vgb"] < top]
    if not figures:
        raise measure.MeasureError("no settled state below the top of VGB's range")
    return max(figures)


def floor_drain_gate_wave(times, values, floor, start, end, top=None):
    """The pair's drain-gate voltage raised at each instant by VGB's height above the floor,
    its peak over [start, end] where VGB is below the top of its range; None where it never
    is."""
    top = vdd - TOP_MARGIN if top is None else top
    vgb = np.asarray(values[f"v({VGB})"], dtype=float)
    times = np.asarray(times, dtype=float)
    inside = (times >= start) & (times <= end) & (vgb < top)
    if not np.any(inside):
        return None
    height = np.maximum(vgb - floor, 0.0)
    return float(max(np.max((np.asarray(values[f"v({drain})"]) - np.asarray(values[f"v({gate})"])
                             + height)[inside]) for drain, gate in PAIR.values()))


def floor_with_holds(states, held_states, held_peak, floor):
    """The floor figure over the settled codes and the held states, and the held states' rise
    at equal VGB above the codes' own."""
    codes = floor_drain_gate(states, floor)
    held = max([floor_drain_gate(held_states, floor)]
               + ([held_peak] if held_peak is not None else []))
    return max(codes, held), max(held - codes, 0.0)


def cancel(jobs):
    """Stop runs whose results are no longer wanted."""
    for job in (jobs or {}).values():
        job[2].kill()
        job[2].wait()


def settle_codes(name, band, temperature, guess, window, extras=None):
    """Each code around the one the tracker holds, read from its settled state, side by side.

    The first run starts at the guess from the hold's release. Each later code starts from
    the settled state of its measured neighbour, one code step as the tracker takes it, so
    the codes either side of the kept one are reached one each way. extras(code, state)
    launches the kept code's other runs; they start as soon as a measured code sits inside the
    window, and again if the kept code turns out another. window may be a function that gives
    the window once the first run is under way. Returns the kept code, the states and the
    extras' jobs.
    """
    states = {}
    run = f"{name}_code{guess}"
    pending = {guess: (run, launch(run, state_deck(band, guess, None, temperature), vectors()),
                       "top")}
    extra_jobs, extra_code = None, None
    if callable(window):
        window = window()
    while pending:
        for code, (run, job, came_from) in pending.items():
            states[code] = read_state(run, job, code, came_from)
        pending = {}
        vgbs = {code: state["vgb"] for code, state in states.items()}
        kept, needed = tracker_code(vgbs, window["low"], window["high"])
        inside = [code for code, vgb in vgbs.items() if window["low"] <= vgb <= window["high"]]
        sight = kept if kept is not None else min(inside, default=None)
        wanted = set(needed) | ({sight - 1, sight + 1} if sight is not None else set())
        for code in sorted(wanted):
            if LOWEST_CODE <= code <= HIGHEST_CODE and code not in states:
                source = min(states, key=lambda measured: abs(measured - code))
                run = f"{name}_code{code}"
                pending[code] = (run, launch(run, state_deck(
                    band, code, states[source], temperature), vectors()), str(source))
        if extras is not None and sight is not None and sight != extra_code:
            cancel(extra_jobs)
            extra_jobs, extra_code = extras(sight, states[sight]), sight
    if kept is None:
        raise measure.MeasureError(f"{name}: the kept code is not decided")
    if extras is not None and extra_code != kept:
        cancel(extra_jobs)
        extra_jobs = extras(kept, states[kept])
    return kept, states, extra_jobs


def print_table(band, temperature, states, window):
    for code in sorted(states):
        print(state_line(band, temperature, states[code], window))


def step_figures(prefix, states, window):
    vgbs = {code: state["vgb"] for code, state in states.items()}
    step = largest_step(vgbs)
    if step is None:
        raise measure.MeasureError("no two neighbouring codes below the top of VGB's range")
    print(f"{prefix}vgb_step_v = {step:.4f}")
    print(f"{prefix}vgb_step_margin_v = {window['usable'] - step:.4f}")
    return window["usable"] - step


def worst(stresses, name):
    return max(stress[name] for stress in stresses)


def ci_run():
    """The lock band at the corner, the hold and release there at the lowest code, and the
    settled state of each code around the one that the tracker holds, with its held states
    and a relock's first trial band."""
    temperature = float(env["SIGNOFF_TEMP"])
    window_job = launch_window("window", temperature)
    band = lock_band(temperature)
    print(f"lock_band = {band}")
    rest_stop = HOLD + 2 * DWELL + 10e-9
    rest = start_sequence("rest", sequence_deck(rest_stop, HOLD, DWELL, 1e-9, band, temperature,
                                                most_decisions=1))
    found = {}

    def window_when_wanted():
        found.update(finish_window(window_job))
        return found

    def extras(code, state):
        """VCTRL at each rail, TRACK at each end code, and the first trial band."""
        jobs = {"held": launch(f"held{code}", state_deck(
            band, code, state, temperature, probes=extremes(), least=0, most=1), vectors())}
        for track in TRACK_ENDS:
            jobs[f"track{track}"] = launch(f"track{track}_code{code}", state_deck(
                band, code, state, temperature, track_code=track, least=1), vectors())
        jobs["trial"] = launch(f"trial{TRIAL_BAND}_code{code}", state_deck(
            TRIAL_BAND, code, state, temperature), vectors())
        return jobs

    guess = HELD_CODE.get(env.get("SIGNOFF_PROCESS", ""), HIGHEST_CODE // 2)
    kept, states, jobs = settle_codes("state", band, temperature, guess, window_when_wanted,
                                      extras)
    window = found
    print(f"# lock band {band}, tail code {kept} kept at {temperature:g} C")
    print(f"itail_code = {kept}")
    print_table(band, temperature, states, window)

    # hold and release at the lowest code
    times, values, decisions, _, elapsed = finish_sequence(rest)
    print_cost("rest", times.size, elapsed)
    _, code, low, high, vgb = decisions[0]
    print(f"# rest: {decisions[0][0] * 1e9:.0f} ns, code {code:.0f}, VGB {vgb:.3f} V, "
          f"{decision_state(low, high)}")
    print(f"rest_lowest_code_high = {int(high > half)}")
    rest_stress = rest_figures(times, values, HOLD, times[-1])

    # the kept code's settled state, and the codes that the tracker can rest at
    kept_state = states[kept]
    resting = [state for state in states.values() if window_state(state["vgb"], window) == "in"]
    print(f"itail_in_window = {int(window_state(kept_state['vgb'], window) == 'in')}")
    print(f"conduction_pct = {max(state['conduction'] for state in resting or [kept_state]):.2f}")
    print(f"envelope_pct = {max(state['envelope_pct'] for state in resting or [kept_state]):.3f}")
    print(f"amplitude_v = {kept_state['amplitude']:.4f}")
    print(f"frequency_ghz = {kept_state['frequency'] / 1e9:.4f}")
    print(f"vgb_v = {kept_state['vgb']:.4f}")
    print(f"tail_v = {kept_state['tail']:.4f}")

    # held states and the trial band
    times, values, elapsed = finish(jobs["held"])
    print_cost(jobs["held"][0], times.size, elapsed)
    held = {"held": device_stress(times, values, KICK_SETTLED, times[-1])[0]}
    held_peak = floor_drain_gate_wave(times, values, window["floor"], CHUNK, times[-1])
    end_holds("", times, values, CHUNK)
    track_states = []
    for track in TRACK_ENDS:
        job = jobs[f"track{track}"]
        state = read_state(job[0], job, kept, str(kept))
        held[f"track{track}"] = state["whole"]
        track_states.append(state)
        print(f"# TRACK at code {track}: VGB {state['vgb']:.4f} V, "
              f"swing {state['amplitude']:.4f} V")
    for run, stress in held.items():
        for name, value in stress.items():
            print(f"# {run} {name} = {value:.3f}")
    trial = read_state(jobs["trial"][0], jobs["trial"], kept, "lockband")
    print(f"# trial band {TRIAL_BAND} at code {kept}: VGB {trial['vgb']:.3f} V, "
          f"swing {trial['amplitude']:.3f} V")
    print(state_line(TRIAL_BAND, temperature, trial, window))
    print(f"trial_band = {TRIAL_BAND}")
    print(f"pair_vdg_trial_v = {trial['whole']['pair_vdg_v']:.3f}")

    # rows
    walked = [rest_stress] + [state["whole"] for state in states.values()]
    every = walked + list(held.values()) + [trial["whole"]]
    print(f"pair_vdg_v = {worst(walked, 'pair_vdg_v'):.3f}")
    print(f"pair_vdg_held_v = {worst(held.values(), 'pair_vdg_v'):.3f}")
    for name in rest_stress:
        if name != "pair_vdg_v":
            print(f"{name} = {worst(every, name):.3f}")
    floor, rise = floor_with_holds(states.values(), track_states, held_peak, window["floor"])
    print(f"# pair at the floor {window['floor']:.3f} V over the codes: "
          f"{floor_drain_gate(states.values(), window['floor']):.3f} V")
    print(f"pair_vdg_held_rise_v = {rise:.3f}")
    print(f"pair_vdg_floor_v = {floor:.3f}")
    step_figures("", states, window)


def whole_walk():
    """The whole walk from rest at the lowest code on the lock band at the logic's pace (make
    start-walk)."""
    temperature = float(env["SIGNOFF_TEMP"])
    band = lock_band(temperature)
    print(f"lock_band = {band}")
    probes = extremes() + track_ends()
    times, values, decisions, chosen, elapsed = run_sequence(
        "whole_walk", walk_deck(band, LOWEST_CODE, probes, temperature))
    steady_end = decisions[-1][0] + STEADY
    print(f"walk_minutes = {elapsed / 60:.1f}")
    figures("", times, values, decisions, chosen, HOLD, steady_end)
    end_holds("", times, values, steady_end, track=True)
    print_cost("whole_walk", times.size, elapsed)


def corner_environment():
    """The corner's files and settings, for the whole walk outside signoff."""
    names = [name for name in env if name.startswith("SIGNOFF_")] + ["SPICE_USERINIT_DIR"]
    (run_dir / "environment").write_text("".join(f"{name}={env[name]}\n" for name in names
                                                 if name in env))
    print("environment_written = 1")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "figures"
    if mode == "setup":
        corner_environment()
        return
    if mode == "walk":
        whole_walk()
    elif mode == "figures":
        ci_run()
    else:
        raise measure.MeasureError(f"unknown mode {mode}")


if __name__ == "__main__":
    run_bench("osc_start", main)

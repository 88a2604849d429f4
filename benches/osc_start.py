#!/usr/bin/env python3
"""Oscillator start from rest: hold, tail search, Class-C conduction, envelope and stress."""

import sys

import numpy as np

from decks import (REF_PERIOD, TAIL_BITS, TRACK_BITS, band_sources, bits, clock, clock_source,
                   deck, duty_sources, env, forced_vctrl, half, launch, oscillator_loads,
                   print_cost, run_bench, run_dir, supplies, track_sources, vdd, wait)
from antclk import measure, oscillator

STEP = 5e-12
BAND = 7
VCTRL = 0.9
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
# The CI run walks from two codes below the code that the start bench kept at the corner
# (signoff sim on the schematic of 7032ddc for ss and ff; at tt the walk from code 5 kept 6, not
# 7, in signoff sim of b729bb3, so the TRACK end runs ran twice); a guess too low costs a longer
# walk, one too high a second run.
CHOSEN_GUESS = {"tt": 6, "ss": 14, "ff": 0}
WALK_FROM_BELOW = 2

RUN_ON = 1e-9

# a 1 mV differential kick stands in for the noise that the transient lacks
KICK_VOLTS = 1e-3
KICK_WIDTH = 10e-12
TANK_CAPACITANCE = 0.79e-12

TANK = ("xclock.tp", "xclock.tn")
PAIR = {"m1": ("xclock.tp", "xclock.xvco.xcore.gp"), "m2": ("xclock.tn", "xclock.xvco.xcore.gn")}
TAIL = "xclock.xvco.xcore.tail"
VGB = "xclock.xvco.vgb"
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
    names = [f"v({node})" for node in (*TANK, VGB, TAIL, "vctrl_osc", "vgb_lo", "vgb_hi",
                                       "xclock.xvco.xcore.gp", "xclock.xvco.xcore.gn",
                                       *VARACTOR_GATES, *TRACK_GATES, TRACK_CHANNEL, "vss",
                                       *(node for cell in BANK.values() for node in cell))]
    names += [DRAIN_CURRENT.format(device=device) for device in PAIR]
    return names


def sequence_deck(stop, hold, dwell, steady, temperature=None, first_code=LOWEST_CODE,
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
    kick = KICK_VOLTS * TANK_CAPACITANCE / KICK_WIDTH
    lines = [
        *supplies("en"),
        *clock_source("clk", "clk", clock(5e-9, stop, 2 * REF_PERIOD, vdd)),
        *forced_vctrl(f"{VCTRL:g}", probe=True),
        f"ikick xclock.tn xclock.tp pulse(0 {kick:.4e} 1n 1p 1p {KICK_WIDTH:g} 1)",
        *oscillator_loads(vctrl="vctrl_osc"),
    ]
    if track_code is not None:
        lines = [line for line in lines if not line.startswith("vtrack")]
        lines += track_sources(track_code)
    tail = zip(reversed(range(TAIL_BITS)), bits(first_code, TAIL_BITS))
    for name, value in [("hold_vgb", 1), *[(f"itail{bit}", v) for bit, v in tail]]:
        lines += [f"v{name} {name}_source 0 {vdd * value:g}", f"r{name} {name}_source {name} 1k",
                  f"c{name} {name} 0 20f"]
    lines += band_sources(BAND)
    lines += duty_sources()
    if temperature is not None:
        lines.append(f".temp {temperature:g}")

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


def walk_deck(first_code, probes):
    return sequence_deck(walk_stop(first_code, HOLD, probes), HOLD, DWELL, STEADY,
                         first_code=first_code, probes=probes)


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


def ci_run():
    """From rest at the lowest code to the first decision, the walk from two codes below the
    corner's chosen code at the logic's pace, and a run at that code with TRACK at each end
    code, at most three runs at once."""
    guess = CHOSEN_GUESS.get(env.get("SIGNOFF_PROCESS", ""), HIGHEST_CODE // 2)
    first = max(guess - WALK_FROM_BELOW, LOWEST_CODE)
    walk = start_sequence(f"walk{first}", walk_deck(first, extremes()))
    rest_stop = HOLD + 2 * DWELL + 10e-9
    rest = start_sequence("rest", sequence_deck(rest_stop, HOLD, DWELL, 1e-9, most_decisions=1))

    def track_run(code, tail):
        return start_sequence(f"track{code}_tail{tail}", sequence_deck(
            rest_stop, HOLD, DWELL, 1e-9, first_code=tail, most_decisions=1, track_code=code))

    def track_figures(ends, tail):
        for code, job in zip(TRACK_ENDS, ends):
            times, values, _, _, elapsed = finish_sequence(job)
            stress, _ = device_stress(times, values, HOLD + TRACK_SETTLED, times[-1])
            for name, value in stress.items():
                print(f"# track {code} {name} = {value:.3f}")
            track = values[f"v({TRACK_CHANNEL})"]
            print(f"# track {code}: TRACK node at {track[-1]:.3f} V, tail code {tail}")
            stresses[f"track{code}"] = stress
            print_cost(f"track{code}_tail{tail}", times.size, elapsed)

    ends = [track_run(TRACK_ENDS[0], guess)]

    times, values, decisions, _, elapsed = finish_sequence(rest)
    _, code, low, high, vgb = decisions[0]
    print(f"# rest: {decisions[0][0] * 1e9:.0f} ns, code {code:.0f}, VGB {vgb:.3f} V, "
          f"{decision_state(low, high)}")
    print(f"rest_lowest_code_high = {int(high > half)}")
    stresses = {"rest": rest_figures(times, values, HOLD, times[-1])}
    print_cost("rest", times.size, elapsed)
    ends.append(track_run(TRACK_ENDS[1], guess))
    track_figures(ends, guess)

    # A walk that stops at its first code did not come from below, so it runs again from two
    # codes below that one.
    while True:
        times, values, decisions, chosen, elapsed = finish_sequence(walk)
        print_cost(f"walk{first}", times.size, elapsed)
        climbed = decisions[0][3] > half
        if climbed or first == LOWEST_CODE:
            break
        first = max(chosen - WALK_FROM_BELOW, LOWEST_CODE)
        print(f"# the walk stopped at its first code; again from code {first}")
        walk = start_sequence(f"walk{first}", walk_deck(first, extremes()))
    print(f"walk_first_code = {first}")

    # the TRACK runs started at the corner's guess, so they run again where the walk kept another
    if chosen != guess:
        print(f"# the walk kept code {chosen}, not {guess}; TRACK's end codes run again")
        track_figures([track_run(code, chosen) for code in TRACK_ENDS], chosen)
    steady_end = decisions[-1][0] + STEADY
    # The walk's own hold and release at its first code are no state of the logic's, so its
    # device voltages count from its first decision.
    stresses["walk"] = figures("", times, values, decisions, chosen, HOLD, steady_end,
                               stress_from=decisions[0][0], stress_end=steady_end,
                               hold_figures=False, print_stress=False)
    stresses["holds"], _ = device_stress(times, values, steady_end, times[-1])
    end_holds("", times, values, steady_end)

    # The pair's drain-gate row keeps the states it has always read; the VCTRL holds and
    # TRACK's end codes have a row of their own.
    held = [name for name in stresses if name == "holds" or name.startswith("track")]
    print(f"pair_vdg_held_v = {max(stresses[name]['pair_vdg_v'] for name in held):.3f}")
    for name in stresses["walk"]:
        runs = [run for run in stresses if name != "pair_vdg_v" or run not in held]
        print(f"{name} = {max(stresses[run][name] for run in runs):.3f}")


def whole_walk():
    """The whole walk from rest at the lowest code at the logic's pace (make start-walk)."""
    probes = extremes() + track_ends()
    times, values, decisions, chosen, elapsed = run_sequence(
        "whole_walk", walk_deck(LOWEST_CODE, probes))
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

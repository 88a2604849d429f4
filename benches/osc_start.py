#!/usr/bin/env python3
"""Oscillator start from rest: hold, tail search, Class-C conduction, envelope and stress."""

import numpy as np

from decks import (REF_PERIOD, band_sources, bits, clock, clock_source, deck, duty_sources,
                   forced_vctrl, half, launch, oscillator_loads, print_cost, run_bench, run_dir,
                   supplies, vdd, wait)
from antclk import measure, oscillator

STEP = 5e-12
BAND = 7
VCTRL = 0.9
LOWEST_CODE = 0
HIGHEST_CODE = 7

# sequence
HOLD = 60e-9
DWELL = 150e-9
STEADY = 250e-9
SETTLED_READ = 150e-9
# VCTRL held at each end of the pump's range after the steady state, five of the
# varactor gates' bias time constants (50 kohm on about 0.4 pF)
EXTREME_HOLD = 100e-9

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
                  both_ways=False, probes=()):
    """The oscillator in its place, with the start sequence run by the control block.

    The logic's outputs are sources behind 1 kohm and a wire's 20 fF, so they
    switch in about 20 ps; the control block alters them at each decision.
    The start-up search only steps up; the tracker after lock (both_ways) also
    steps down when VGB_LO is set. Each probe (source, value, time) then alters
    probe ((source, value), ...), time) then alters sources after the steady
    state and runs on for its time.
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
    for name, value in [("hold_vgb", 1), *[(f"itail{b}", v) for b, v in
                                            zip((2, 1, 0), bits(first_code, 3))]]:
        lines += [f"v{name} {name}_source 0 {vdd * value:g}", f"r{name} {name}_source {name} 1k",
                  f"c{name} {name} 0 20f"]
    lines += band_sources(BAND)
    lines += duty_sources()
    if temperature is not None:
        lines.append(f".temp {temperature:g}")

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
let next = next + {dwell:.6e}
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
  if hi > {half:g} and lo < {half:g} and code < {HIGHEST_CODE}
    let move = 1
  end
  if down > 0 and lo > {half:g} and hi < {half:g} and code > {LOWEST_CODE}
    let move = -1
  end
  let decisions = decisions + 1
  if move <> 0 and decisions <= {HIGHEST_CODE - LOWEST_CODE + 1}
    let code = code + move
    let b2 = {vdd:g} * floor(code / 4)
    let b1 = {vdd:g} * (floor(code / 2) - 2 * floor(code / 4))
    let b0 = {vdd:g} * (code - 2 * floor(code / 2))
    alter vitail2 dc = $&b2
    alter vitail1 dc = $&b1
    alter vitail0 dc = $&b0
    let next = next + {dwell:.6e}
  else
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
    for changes, duration in probes:
        steps += [f"alter {source} dc = {value:g}" for source, value in changes]
        steps += [f"let next = next + {duration:.6e}", "delete all", "stop when time = $&next",
                  "resume"]
    control = control.replace("@PROBES@", "".join(line + "\n" for line in steps))
    return deck("oscillator start from rest", "\n".join(lines) + control.rstrip("\n"))


def run_sequence(name, text):
    log, elapsed = wait(launch(name, text, vectors()))
    decisions = [line.split()[1:] for line in log.splitlines() if line.startswith("decision ")]
    decisions = [[float(field) for field in fields] for fields in decisions if fields[0] != "time"]
    chosen = [line.split()[1] for line in log.splitlines() if line.startswith("chosen_code")]
    if not decisions or not chosen:
        raise measure.MeasureError(f"{name}: the start sequence did not finish")
    times, values = measure.read_wrdata(run_dir / f"{name}.dat", vectors())
    return times, values, decisions, int(float(chosen[-1])), elapsed


def extremes():
    """VCTRL at 0 V, then at VDD, each through the bench's own source and filter."""
    return [([("vctrl", 0.0)], EXTREME_HOLD), ([("vctrl", vdd)], EXTREME_HOLD)]


def figures(prefix, times, values, decisions, chosen, hold, end=None):
    """Every figure of one start run, printed under prefix.

    The oscillator's figures and the pair's and bank's stress are read up to end,
    the steady state's end (the run's end by default). The varactors' oxides are
    read over the whole run, so any VCTRL probe after the steady state counts.
    """
    end = times[-1] if end is None else end
    tank = values[f"v({TANK[0]})"] - values[f"v({TANK[1]})"]
    for decided, code, low, high, vgb in decisions:
        state = "in window" if low < half and high < half else ("low" if low > half else "high")
        print(f"# {prefix}: {decided * 1e9:.0f} ns, code {code:.0f}, VGB {vgb:.3f} V, {state}")
    print(f"{prefix}itail_code = {chosen}")
    last_low, last_high = decisions[-1][2], decisions[-1][3]
    print(f"{prefix}itail_in_window = {int(last_low < half and last_high < half)}")

    # hold, then steady state at the chosen code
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

    # largest device voltages to the steady state, the varactors' over the whole run
    stress = {"pair_vdg_v": 0.0, "pair_vds_v": 0.0}
    for drain, gate in PAIR.values():
        stress["pair_vdg_v"] = max(stress["pair_vdg_v"], oscillator.largest_difference(
            times, values[f"v({drain})"], values[f"v({gate})"], 0.0, end))
        stress["pair_vds_v"] = max(stress["pair_vds_v"], oscillator.largest_difference(
            times, values[f"v({drain})"], values[f"v({TAIL})"], 0.0, end))
    for name, gates in (("varactor_oxide_v", THIN_VARACTOR_GATES),
                        ("thick_varactor_oxide_v", THICK_VARACTOR_GATES)):
        stress[name] = max(oscillator.largest_difference(
            times, values[f"v({gate})"], values["v(vctrl_osc)"], 0.0, times[-1]) for gate in gates)
    stress["thick_varactor_oxide_v"] = max(stress["thick_varactor_oxide_v"], *(
        oscillator.largest_difference(times, values[f"v({gate})"], values[f"v({TRACK_CHANNEL})"],
                                      0.0, times[-1]) for gate in TRACK_GATES))

    # band 7 leaves bit 3 off, so the bank's worst covers both states
    cells = {name: tuple(values[f"v({node})"] for node in nodes) for name, nodes in BANK.items()}
    (stress["bank_vdg_v"], gate_cell), (stress["bank_vds_v"], source_cell) = (
        oscillator.bank_stress(times, cells, values["v(vss)"], 0.0, end))
    print(f"# {prefix}bank: drain-gate worst in {gate_cell}, drain-source worst in {source_cell}")
    for name, value in stress.items():
        print(f"{prefix}{name} = {value:.3f}")


def main():
    stop = HOLD + (HIGHEST_CODE - LOWEST_CODE + 1) * DWELL + STEADY + 2 * EXTREME_HOLD + 10e-9
    times, values, decisions, chosen, elapsed = run_sequence(
        "start", sequence_deck(stop, HOLD, DWELL, STEADY, probes=extremes()))
    steady_end = decisions[-1][0] + STEADY
    figures("", times, values, decisions, chosen, HOLD, steady_end)

    # VCTRL reached at the end of each hold
    vctrl = values["v(vctrl_osc)"]
    for name, hold_end in (("vctrl_low_v", steady_end + EXTREME_HOLD),
                           ("vctrl_high_v", steady_end + 2 * EXTREME_HOLD)):
        print(f"{name} = {measure.average(times, vctrl, hold_end - 5e-9, hold_end):.4f}")
    print_cost("start", times.size, elapsed)


if __name__ == "__main__":
    run_bench("osc_start", main)

#!/usr/bin/env python3
"""Tank impedance and drain waveform with and without the bridging capacitor."""

import re
from pathlib import Path

import numpy as np

from decks import (BENCH_ERRORS, ROOT, bits, deck, env, launch, run, run_bench, run_dir,
                   track_sources, vdd, wait)
from antclk import measure, oscillator

BAND = 7
CODE = 10
VCTRL = 0.9
VGB_AC = 1.2
RUN = 200e-9
READ = 10e-9
STEP = 5e-12
KICK_VOLTS = 0.5
TANK_CAPACITANCE = 0.79e-12
KICK_WIDTH = 20e-12
GATE_RATIO = 0.92


def variants():
    """The core as drawn, and a copy without the bridge across the gates.

    The copy is a text edit of the bench's own netlist; the product keeps one core.
    """
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    match = re.search(r"^\.subckt vco_core .*?^\.ends.*?$", netlist, re.M | re.S | re.I)
    if not match:
        raise measure.MeasureError("vco_core is not in the netlist")
    core = match.group(0)
    bridge = [line for line in core.splitlines() if re.match(r"xc3\s+gp\s+gn\s", line, re.I)]
    if len(bridge) != 1:
        raise measure.MeasureError("the bridge (XC3 between GP and GN) is not in vco_core")
    # The bare core keeps the bridge's reflected capacitance across the drains (its side scaled
    # by the gate swing ratio, so its area by the ratio squared), so both tanks peak at about the
    # same frequency and the figures compare loss and waveform, not tuning.
    fields = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", bridge[0], re.I))
    side = {key.lower(): float(value) for key, value in fields.items()}
    if set(side) != {"w", "l"}:
        raise measure.MeasureError(f"cannot read the bridge's size: {bridge[0]}")
    moved = (f"xc3 tp tn sky130_fd_pr__cap_mim_m3_1 w={side['w'] * GATE_RATIO:.3f} "
             f"l={side['l'] * GATE_RATIO:.3f} mf=1 m=1")
    bare = core.replace(bridge[0], moved)
    bare = re.sub(r"^\.subckt vco_core ", ".subckt vco_core_bare ", bare, flags=re.M | re.I)
    level = (ROOT / "spice/vco.spice").read_text()
    level = re.sub(r"^\.subckt vco ", ".subckt vco_bare ", level, flags=re.M | re.I)
    level = re.sub(r"(^Xcore .*) vco_core\s*$", r"\1 vco_core_bare", level, flags=re.M | re.I)
    if "vco_core_bare" not in level:
        raise measure.MeasureError("the oscillator level does not instantiate vco_core")
    path = run_dir / "bare.spice"
    path.write_text(bare + "\n" + level)
    return {"with": ("vco_core", "vco"), "without": ("vco_core_bare", "vco_bare")}, path


def bridge_deck(lines, extra):
    return deck("bridge comparison", "\n".join(lines), levels=("spice/vco.spice", extra))


def sources():
    lines = [f"vdd vdd 0 {vdd:g}", f"vctrl vctrl 0 {VCTRL:g}"]
    lines += [f"vb{b} b{b} 0 {vdd * v:g}" for b, v in zip((3, 2, 1, 0), bits(BAND, 4))]
    lines += [f"vt{b} t{b} 0 {vdd * v:g}" for b, v in zip((3, 2, 1, 0), bits(CODE, 4))]
    lines += track_sources()
    # divider and buffer inputs
    lines += ["cl1 tp 0 25f", "cl2 tn 0 25f"]
    return lines


def impedance(core, extra):
    """Peak differential impedance of the passive tank, pair unbiased (IB open)."""
    lines = sources() + [
        "xcoil tp tn vdd 0 coil",
        f"xcore vdd 0 tp tn vctrl vgb t3 t2 t1 t0 ib track_set {core}",
        "xbank 0 tp tn b3 b2 b1 b0 vco_bank",
        f"vgb vgb 0 {VGB_AC:g}",
        "iib vdd ib 0",
        "iacp 0 tp dc 0 ac 0.5",
        "iacn 0 tn dc 0 ac -0.5",
        ".control", "set num_threads=1", "ac lin 801 3e9 5e9",
        "let z = 2 * mag(v(tp) - v(tn))", "let f = frequency",
        "wrdata @DATA@ z", ".endc",
    ]
    wait(launch(f"z_{core}", bridge_deck(lines, extra), []))
    table = np.loadtxt(run_dir / f"z_{core}.dat", ndmin=2)
    if table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"z_{core}: no impedance table")
    peak = int(np.argmax(table[:, 1]))
    if peak in (0, table.shape[0] - 1):
        raise measure.MeasureError(f"z_{core}: the tank's peak lies outside 3 to 5 GHz")
    return float(table[peak, 1]), float(table[peak, 0])


def waveform(level, extra):
    """Drain waveform with the envelope loop running, from near the settled state."""
    vectors = ["v(tp)", "v(tn)"]
    kick = KICK_VOLTS * 2 * TANK_CAPACITANCE / KICK_WIDTH
    lines = sources() + [
        f"ven en 0 {vdd:g}",
        "xbias vdd 0 en ibcp ibv ibe ibd4 ibd2 ibc2c ibbuf ibdac ibdet ibmon bias",
        *[f"r{name} {name} 0 30k" for name in ("ibcp", "ibd4", "ibd2", "ibc2c", "ibbuf", "ibdac",
                                               "ibdet", "ibmon")],
        f"vclk clk 0 pulse(0 {vdd:g} 1n 100p 100p 7.9n 16n)",
        f"xvco vdd 0 tp tn vctrl b3 b2 b1 b0 t3 t2 t1 t0 0 clk lo hi ibv ibe track4 track3 track2 track1 "
        f"track0 track_set {level}",
        f"ikick tn tp pulse(0 {kick:.4e} 0.2n 1p 1p {KICK_WIDTH:g} 1)",
        f".ic v(xvco.vgb)={VGB_AC:g} v(xvco.xcore.tail)={VGB_AC - 0.4:g}",
        ".control", "set num_threads=1", "save @VECTORS@",
        f"tran {STEP:g} {RUN:.4e} 0 {STEP:g}", "wrdata @DATA@ @VECTORS@", ".endc",
    ]
    times, values, elapsed = run(f"w_{level}", bridge_deck(lines, extra), vectors)
    differential = values["v(tp)"] - values["v(tn)"]
    edges = oscillator.cycle_edges(times, differential, RUN - READ, RUN)
    amplitude = float(np.mean(oscillator.cycle_amplitudes(times, differential, edges)) / 2)
    hd2 = oscillator.harmonic_ratio_db(times, values["v(tp)"], edges)
    return hd2, amplitude, measure.frequency(edges), times.size, elapsed


def main():
    cases, extra = variants()
    figures = {}
    for label, (core, level) in cases.items():
        z, f_peak = impedance(core, extra)
        hd2, amplitude, frequency, steps, elapsed = waveform(level, extra)
        figures[label] = (z, hd2)
        print(f"z_peak_{label}_ohm = {z:.1f}")
        print(f"f_peak_{label}_ghz = {f_peak / 1e9:.4f}")
        print(f"hd2_{label}_db = {hd2:.2f}")
        print(f"amplitude_{label}_v = {amplitude:.4f}")
        print(f"frequency_{label}_ghz = {frequency / 1e9:.4f}")
        print(f"waveform_{label}_steps = {steps}")
        print(f"waveform_{label}_ms_per_step = {elapsed * 1e3 / steps:.3f}")
    print(f"z_gain_db = {20 * np.log10(figures['with'][0] / figures['without'][0]):.3f}")
    print(f"hd2_gain_db = {figures['without'][1] - figures['with'][1]:.3f}")


if __name__ == "__main__":
    run_bench("bridge", main, (*BENCH_ERRORS, OSError))

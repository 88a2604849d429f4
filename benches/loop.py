#!/usr/bin/env python3
"""Closed loop of antclk on transistors, from the preset band with a phase step."""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from antclk import measure  # noqa: E402

LEVELS = ["spice/vco.spice", "spice/divider.spice", "spice/output.spice", "spice/pll.spice"]
F_TARGET = 4.0e9
REF_PERIOD = 8e-9
EDGE = 100e-12
PHASE_STEP = 0.6e-9
SETTLED_CYCLES = 16
LOCK_RUN = 1.5e-6
MAX_STEP = 5e-12
HOLD_VGB_RELEASE = 20e-9
WARMUP = 120e-9
PRESET_WARMUP = 150e-9
BAND_DWELL = 8e-9
VCTRL_DWELL = 8e-9
VCTRL_POINTS = np.round(np.arange(0.4, 1.401, 0.1), 2)
TRIM_BAND = 7
TRIM_RUN = 200e-9
DUTY_CODE = 32

env = os.environ
run_dir = Path(env["SIGNOFF_DIR"])
vdd = float(env["SIGNOFF_VDD"])


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def level(bit):
    return f"{vdd * bit:g}"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def steps(start, dwell, values, edge=100e-12):
    """PWL points that hold each value for dwell, starting at start."""
    points = [(0.0, values[0])]
    for k, value in enumerate(values[1:], start=1):
        t = start + k * dwell
        points += [(t, values[k - 1]), (t + edge, value)]
    return points


def clock(first_edge, stop, period, high):
    """Square wave with 100 ps edges whose rising midpoints fall at first_edge + k * period."""
    points = [(0.0, 0.0)]
    t = first_edge - EDGE / 2
    while t < stop:
        points += [(t, 0.0), (t + EDGE, high), (t + period / 2, high), (t + period / 2 + EDGE, 0.0)]
        t += period
    return points


def deck(title, body):
    levels = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    return (f"* {title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            f"{levels}\n.options method=trap klu\n{body}\n.end\n")


def launch(name, text, vectors):
    """Start one deck in the bench's folder; finish() waits for it."""
    path = run_dir / f"{name}.sp"
    data = run_dir / f"{name}.dat"
    path.write_text(text.replace("@DATA@", str(data)).replace("@VECTORS@", " ".join(vectors)))
    data.unlink(missing_ok=True)
    # ngspice's banner goes to stdout, where the sign-off tool reads figures
    with open(run_dir / f"{name}.out", "w") as console:
        process = subprocess.Popen(["ngspice", "-b", "-o", f"{name}.log", path.name],
                                   cwd=run_dir, stdout=console, stderr=subprocess.STDOUT)
    return name, vectors, process, time.monotonic()


def finish(job):
    """Time, vectors and wall seconds of a launched deck."""
    name, vectors, process, started = job
    returncode = process.wait()
    elapsed = time.monotonic() - started
    log = (run_dir / f"{name}.log").read_text(errors="replace")
    log += (run_dir / f"{name}.out").read_text(errors="replace")
    if returncode != 0 or "simulation(s) aborted" in log or "Error" in log:
        raise measure.MeasureError(f"{name}: ngspice failed, see {run_dir / (name + '.log')}")
    times, values = measure.read_wrdata(run_dir / f"{name}.dat", vectors)
    return times, values, elapsed


def simulate(name, text, vectors):
    return finish(launch(name, text, vectors))


def code_sources(itail):
    """The logic's outputs held at the tail and duty codes."""
    tail = zip((2, 1, 0), bits(itail, 3))
    duty = zip(range(5, -1, -1), bits(DUTY_CODE, 6))
    return ([f"vitail{bit} itail{bit} 0 {level(value)}" for bit, value in tail]
            + [f"vd{bit} d{bit} 0 {level(value)}" for bit, value in duty])


def control(stop):
    return (f".control\nsave @VECTORS@\ntran {MAX_STEP:g} {stop:.6e} 0 {MAX_STEP:g}\n"
            "wrdata @DATA@ @VECTORS@\n.endc\n")


def oscillator_bench(name, band_values, vctrl_values, dwell, itail,
                     stop=None, vectors=("v(tp)", "v(tn)")):
    """Oscillator in its place (bias, divider and buffer on the tank) with VCTRL forced.

    Each band or VCTRL value holds for dwell after a warm-up.
    """
    points = max(len(band_values), len(vctrl_values))
    stop = stop or PRESET_WARMUP + dwell * points
    codes = [bits(band, 4) for band in band_values]
    lines = [
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"ven en 0 {vdd:g}",
        f"vhold hold_vgb 0 {pwl([(0, vdd), (HOLD_VGB_RELEASE, vdd), (HOLD_VGB_RELEASE + EDGE, 0)])}",
        f"vclk clk_src 0 {pwl(clock(5e-9, stop, 2 * REF_PERIOD, vdd))}",
        "rclk clk_src clk 50",
        f"vctrl vctrl 0 {pwl(steps(PRESET_WARMUP, dwell, list(vctrl_values)))}",
    ]
    for bit in range(4):
        values = [vdd * code[3 - bit] for code in codes]
        lines.append(f"vband{bit} band{bit} 0 {pwl(steps(PRESET_WARMUP, dwell, values))}")
    lines += code_sources(itail)
    lines += [
        "vchop chop 0 0",
        "xbias vdd vss en ib_cp ib_vco ib_env ib_div4 ib_div2 ib_c2c ib_buf ib_dac ib_det ib_mon bias",
        "xvco vdd vss tp tn vctrl band3 band2 band1 band0 itail2 itail1 itail0 hold_vgb clk "
        "vgb_lo vgb_hi ib_vco ib_env vco",
        "xdiv vdd vss tp tn fb ib_div4 ib_div2 ib_c2c divider",
        "xout vdd vss tp tn outp outn en d5 d4 d3 d2 d1 d0 chop clk cmp ib_buf ib_dac ib_det output",
        "cfb fb 0 5f",
        "coutp outp 0 200f",
        "coutn outn 0 200f",
        "rcp ib_cp vss 30k",
        "rmon ib_mon vss 30k",
        control(stop),
    ]
    return launch(name, deck(name, "\n".join(lines)), list(vectors))


def tail_trim():
    """ITAIL code whose settled VGB sits inside the window, by successive approximation.

    VGB_HI says the swing is short with VGB near the supply, so the tail needs
    more current; VGB_LO says the tail is squeezed, so it needs less.
    """
    code, step = 4, 2
    for trial in range(4):
        job = oscillator_bench(f"trim{code}", [TRIM_BAND], [0.9], 0, code, stop=TRIM_RUN,
                               vectors=("v(vgb_lo)", "v(vgb_hi)", "v(xvco.vgb)"))
        times, values, _ = finish(job)
        low = values["v(vgb_lo)"][-1] > vdd / 2
        high = values["v(vgb_hi)"][-1] > vdd / 2
        if low == high or step == 0:
            return code, int(not (low or high)), float(values["v(xvco.vgb)"][-1])
        code = min(7, code + step) if high else max(0, code - step)
        step //= 2
    return code, 0, float(values["v(xvco.vgb)"][-1])


def frequencies(job, points, dwell):
    """Frequency of each point from the last half of its dwell."""
    times, values, _ = finish(job)
    edges = measure.crossings(times, values["v(tp)"] - values["v(tn)"], 0.0)
    result = []
    for k in range(points):
        end = PRESET_WARMUP + (k + 1) * dwell
        result.append(measure.frequency(edges[(edges > end - dwell / 2) & (edges < end)]))
    return np.array(result)


def preset(itail):
    """Band whose lock VCTRL is nearest 0.9 V, that VCTRL and the local gain."""
    bands = list(range(16))
    at_middle = frequencies(oscillator_bench("preset_bands", bands, [0.9], BAND_DWELL, itail),
                            len(bands), BAND_DWELL)
    above = [band for band in bands if at_middle[band] >= F_TARGET]
    below = [band for band in bands if at_middle[band] < F_TARGET]
    if not above or not below:
        raise measure.MeasureError("no band brackets 4 GHz at VCTRL 0.9 V")
    candidates = [min(above, key=lambda b: at_middle[b]), max(below, key=lambda b: at_middle[b])]
    jobs = [oscillator_bench(f"preset_band{band}", [band], VCTRL_POINTS, VCTRL_DWELL, itail)
            for band in candidates]
    best = None
    for band, job in zip(candidates, jobs):
        curve = frequencies(job, len(VCTRL_POINTS), VCTRL_DWELL)
        np.savetxt(run_dir / f"tuning_band{band}.csv", np.column_stack([VCTRL_POINTS, curve]),
                   header="vctrl_v,f_hz", delimiter=",", comments="")
        if not curve.min() <= F_TARGET <= curve.max():
            continue
        slope = np.sign(curve[-1] - curve[0])
        order = np.argsort(slope * curve)
        lock_vctrl = float(np.interp(slope * F_TARGET, slope * curve[order], VCTRL_POINTS[order]))
        gain = float(np.interp(lock_vctrl, VCTRL_POINTS[1:] - 0.05, np.diff(curve) / 0.1))
        if best is None or abs(lock_vctrl - 0.9) < abs(best[1] - 0.9):
            best = (band, lock_vctrl, gain)
    if best is None:
        raise measure.MeasureError("neither neighbouring band reaches 4 GHz over 0.4 to 1.4 V")
    return best


def loop_bench(name, band, itail, ref_first_edge, hold_release, stop):
    lines = [
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"ven_bias en_bias 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        f"vref ref_src 0 {pwl(clock(ref_first_edge, stop, REF_PERIOD, vdd))}",
        "rref ref_src ref_in 50",
        f"vhold_vgb hold_vgb 0 {pwl([(0, vdd), (HOLD_VGB_RELEASE, vdd), (HOLD_VGB_RELEASE + EDGE, 0)])}",
        f"vhold_vctrl hold_vctrl 0 {pwl([(0, vdd), (hold_release, vdd), (hold_release + EDGE, 0)])}",
        "vchop chop 0 0",
    ]
    for bit, value in zip((3, 2, 1, 0), bits(band, 4)):
        lines.append(f"vband{bit} band{bit} 0 {level(value)}")
    lines += code_sources(itail)
    lines += [
        "xpll vdd vss ref_in outp outn en_bias band3 band2 band1 band0 itail2 itail1 itail0 "
        "hold_vctrl hold_vgb en d5 d4 d3 d2 d1 d0 chop clk62 fb lock_win vlo vmid vhi vgb_lo vgb_hi "
        "cmp pll",
        "coutp outp 0 200f",
        "coutn outn 0 200f",
        "cclk62 clk62 0 20f",
        control(stop),
    ]
    vectors = ["v(ref_in)", "v(xpll.ref)", "v(fb)", "v(xpll.vctrl)", "i(vdd)"]
    return simulate(name, deck(name, "\n".join(lines)), vectors)


def main():
    itail, in_window, vgb = tail_trim()
    print(f"preset_itail = {itail}")
    print(f"preset_itail_in_window = {in_window}")
    print(f"preset_vgb_v = {vgb:.3f}")
    band, lock_vctrl, kvco = preset(itail)
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {lock_vctrl:.4f}")
    print(f"preset_kvco_mhz_per_v = {kvco / 1e6:.1f}")

    # Warm-up with VCTRL held: FB's edges do not depend on REF's phase here
    times, values, _ = loop_bench("warmup", band, itail, 2e-9, 2 * WARMUP, WARMUP)
    half = vdd / 2
    ref_in = measure.crossings(times, values["v(ref_in)"], half)
    ref = measure.crossings(times, values["v(xpll.ref)"], half)
    fb = measure.crossings(times, values["v(fb)"], half)
    buffer_delay = float(np.median(measure.edge_offsets(ref_in, ref, REF_PERIOD)))
    fb_edge = fb[fb < WARMUP - 4e-9][-1]

    # REF lags FB by the step from the first cycle; the hold lifts after that edge
    ref_edge = fb_edge + PHASE_STEP
    first_edge = ref_edge - buffer_delay
    first_edge -= np.floor((first_edge - 2e-9) / REF_PERIOD) * REF_PERIOD
    release = ref_edge + 2e-9
    stop = release + LOCK_RUN
    times, values, elapsed = loop_bench("lock", band, itail, first_edge, release, stop)
    ref = measure.crossings(times, values["v(xpll.ref)"], half)
    fb = measure.crossings(times, values["v(fb)"], half)
    ref_after = ref[ref > release]
    offsets = measure.edge_offsets(ref_after, fb, REF_PERIOD)
    phase_error = measure.worst_offset(offsets, SETTLED_CYCLES)
    start_error = abs(offsets[0])
    window_start = ref_after[-SETTLED_CYCLES - 1]
    power = measure.mean_power(times, -values["i(vdd)"], vdd, window_start, ref_after[-1])
    measure.require_finite(phase_error=phase_error, start_error=start_error, power=power)

    np.savetxt(run_dir / "lock.csv", np.column_stack([ref_after - release, offsets,
               np.interp(ref_after, times, values["v(xpll.vctrl)"])]),
               header="time_after_release_s,fb_minus_ref_s,vctrl_v", delimiter=",", comments="")
    print(f"phase_error_ps = {phase_error * 1e12:.2f}")
    print(f"start_error_ps = {start_error * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"ref_buffer_delay_ps = {buffer_delay * 1e12:.1f}")
    print(f"steps = {times.size}")
    print(f"ms_per_step = {elapsed * 1e3 / times.size:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, IndexError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Detector and pump of antclk at one corner: static phase, pump current, spur, LOCK_WIN and a lost
reference."""

from pathlib import Path

import numpy as np

from decks import (EDGE, F_REF, REF_PERIOD, band_sources, bias, bias_loads, bias_loads_except, bits,
                   clock, clock_at, clock_path, clock_source, code_sources, deck, env, finish,
                   forced_vctrl, gate_bias_hold, half, launch, print_cost, pwl, run, run_bench,
                   run_dir, steps, supplies, transient, vdd, wait)
from antclk import measure, pump

FIRST_EDGE = 3e-9
VMID = 0.9
STEP = 20e-12

# detector run: FB offsets against REF at the sources, each held for some reference cycles
STATIC_SEGMENTS = [(0.0, 5), (0.1e-9, 3)]
STATIC_READ = 2
LOCK_WIN_SEGMENTS = [(0.2e-9, 8), (-0.2e-9, 8), (1e-9, 8), (-1e-9, 8)]
CHARGE_BEFORE = 2e-9

# lock run: FB at the zero-charge offset, ripple read over the last cycles
LOCK_CYCLES = 8
LOCK_READ = 3
RIPPLE_CYCLES = 2

# reference-loss run: REF stops low for the outage while FB runs on, then comes back ahead of FB
LOST_CYCLES_BEFORE = 6
OUTAGE = 1e-6
# FB's edges set the step at each edge; between them a 20 ps limit would cost about 400 steps a
# cycle for nothing that the hold's figures read
LOST_STEP = 100e-12
HOLD_SETTLE = 200e-9
RETURN_LEAD = 1e-9
RETURN_CYCLES = 6
RETURN_READ = 3

# pump current against VCTRL, and the window where the pump must match
CURRENT_POINTS = np.round(np.arange(0.3, 1.501, 0.05), 2)
MATCH_WINDOW = (0.7, 1.1)
PULSE = 3e-9
PULSE_READ = (1e-9, 2.8e-9)

# tuning run: each band at VMID -/+ 0.05 V after the oscillator's warm-up
HOLD_VGB_RELEASE = 20e-9
WARMUP = 120e-9
WARMUP_BAND = 8
ITAIL_CODE = 10
BAND_DWELL = 5e-9
BAND_READ = 3.5e-9
TUNING_STEP = 5e-12
KVCO_OFFSET = 0.05

header = Path(env["SIGNOFF_HEADER"])
mismatch_sample = ".param MC_MM_SWITCH=1" in header.read_text()


# Detector, pump, filter and the oscillator's VCTRL port

def detector_reset(path="xpfd"):
    """Both detector flip-flops reset: the operating point alone leaves them in any state.

    The reference watch starts cleared and disarmed as well, since a watch
    stage left set by the operating point would hold the detector in reset
    until REF first falls.
    """
    detector = [f"v({path}.{flop}.{node})={value:g}"
                for flop in ("xup", "xdn") for node, value in (("y", vdd), ("x", vdd))]
    watch = [f"v({path}.{flop}.{node})={value:g}"
             for flop in ("xlow1", "xlow2", "xhigh1", "xhigh2")
             for node, value in (("y", vdd), ("x", 0))]
    return detector + watch


def divider_start():
    return [f"v({buffer}.{node})={value:g}"
            for buffer in ("xref", "xfbpath") for node, value in (("half", 0), ("half_n", vdd))]


def pump_path(ref_edges, fb_edges, vctrl):
    """REF and FB from 50 ohm sources through matched buffers into pfd, cp and the loads on VCTRL.

    The oscillator's core stands still with its tank nodes at the supply, so
    VCTRL sees the varactors, their coupling capacitors and bias resistors.
    """
    lines = [
        *supplies("en_bias"),
        "vhold_vctrl hold_vctrl 0 0",
        *clock_source("ref", "ref_in", clock_at(ref_edges, REF_PERIOD, vdd)),
        *clock_source("fb", "fb_in", clock_at(fb_edges, REF_PERIOD, vdd)),
        bias("en_bias"),
        "xref vdd vss ref_in ref clk62 ref_buf",
        "xfbpath vdd vss fb_in fb fb_half ref_buf",
        "xpfd vdd vss ref fb clk62 up upb dn dnb lock_win ib_cp pfd",
        "xcp vdd vss up upb dn dnb vctrl_pump ib_cp hold_vctrl cp",
        "vpump vctrl_pump vctrl 0",
        "xfilter vctrl vss loop_filter",
        "xmon vdd vss vctrl clk62 vlo vmid vhi ib_mon vctrl_mon",
        "xvaractor vdd vss vdd vdd vctrl vss vss vss vss vss ib_vco vdd vco_core",
        # wire loads of the loop's path and the logic's inputs; FB gets REF's wire, so
        # the two paths from the sources match and the figure is the detector's and pump's
        "cw_ref ref vss 10f",
        "cw_fb fb vss 10f",
        "cw_up up vss 5f",
        "cw_upb upb vss 5f",
        "cw_dn dn vss 5f",
        "cw_dnb dnb vss 5f",
        "cw_vctrl vctrl vss 21f",
        "cw_clk62 clk62 vss 60f",
        "cw_fb_half fb_half vss 60f",
        "cw_lock_win lock_win vss 5f",
        "cw_vlo vlo vss 5f",
        "cw_vmid vmid vss 5f",
        "cw_vhi vhi vss 5f",
        "cw_ib_cp ib_cp vss 20f",
        "cw_ib_mon ib_mon vss 20f",
        "cw_ib_vco ib_vco vss 20f",
    ]
    lines += bias_loads_except({"ib_cp", "ib_mon", "ib_vco"})
    # the dividers of both buffers start from one state, which the operating point
    # can leave halfway
    lines.append(f".ic v(vctrl)={vctrl:.4f} v(xfilter.zero)={vctrl:.4f} "
                 + " ".join(detector_reset() + divider_start()))
    return lines


def segment_edges(segments):
    """REF edges, FB source offsets and the segment index of each reference cycle."""
    offsets, index = [], []
    for k, (offset, cycles) in enumerate(segments):
        offsets += [offset] * cycles
        index += [k] * cycles
    ref = FIRST_EDGE + REF_PERIOD * np.arange(len(offsets))
    return ref, np.array(offsets), np.array(index)


def pin_offsets(times, values, count):
    ref = measure.crossings(times, values["v(ref)"], half)
    fb = measure.crossings(times, values["v(fb)"], half)
    if ref.size < count:
        raise measure.MeasureError(f"REF made {ref.size} edges of {count}")
    ref = ref[:count]
    return ref, measure.edge_offsets(ref, fb, REF_PERIOD)


def detector_run(segments):
    ref_source, source_offsets, index = segment_edges(segments)
    stop = ref_source[-1] + REF_PERIOD - CHARGE_BEFORE + 1e-9
    lines = pump_path(ref_source, ref_source + source_offsets, VMID)
    lines.append(transient(stop, STEP))
    vectors = ["v(ref)", "v(fb)", "i(vpump)", "v(vctrl)", "v(clk62)", "v(lock_win)"]
    times, values, elapsed = run("detector", deck("detector", "\n".join(lines), levels=()),
                                 vectors)
    print_cost("detector", times.size, elapsed)
    ref, offsets = pin_offsets(times, values, ref_source.size)
    charges = pump.cycle_charges(times, values["i(vpump)"], ref, CHARGE_BEFORE,
                                 REF_PERIOD - CHARGE_BEFORE)
    return times, values, ref, offsets, source_offsets, index, charges


def static_phase(offsets, source_offsets, charges):
    """Zero-charge offset at the detector's pins, from the last cycles of the first two segments.

    VCTRL must barely move while the charge is read, because the replica
    servo follows it slowly, so the two offsets are only 0.1 ns apart.
    """
    first, second = STATIC_SEGMENTS[0][1], sum(cycles for _, cycles in STATIC_SEGMENTS[:2])
    chosen = np.r_[first - STATIC_READ:first, second - STATIC_READ:second]
    zero, gain = pump.zero_charge_offset(offsets[chosen], charges[chosen])
    path_skew = float(np.median(offsets - source_offsets))
    return zero, gain, path_skew


def lock_win_reads(times, values, segments, index, ref):
    """LOCK_WIN at each CLK62 edge whose two reference cycles lie within one segment.

    The logic reads at an edge what LOCK_WIN captured at the edge before, so
    an edge is read only if the edge two before it falls inside the segment.
    """
    clk62 = measure.crossings(times, values["v(clk62)"], half)
    reads = {}
    for k, (offset, _) in enumerate(segments):
        if k < len(STATIC_SEGMENTS):
            continue
        cycles = ref[index == k]
        start, stop = cycles[0] - REF_PERIOD / 2, cycles[-1] + REF_PERIOD / 2
        inside = clk62[(clk62 > start) & (clk62 < stop)]
        usable = inside[2:]
        if usable.size == 0:
            raise measure.MeasureError(f"no CLK62 edge to read in the segment at {offset:g} s")
        reads.setdefault(offset, []).extend(
            pump.levels_at(times, values["v(lock_win)"], usable, half).tolist())
    return reads


def lock_run(source_offset):
    """FB held at the zero-charge offset: residual charge and VCTRL ripple."""
    ref_source = FIRST_EDGE + REF_PERIOD * np.arange(LOCK_CYCLES)
    stop = ref_source[-1] + REF_PERIOD - CHARGE_BEFORE + 1e-9
    lines = pump_path(ref_source, ref_source + source_offset, VMID)
    lines.append(transient(stop, STEP))
    vectors = ["v(ref)", "v(fb)", "i(vpump)", "v(vctrl)"]
    times, values, elapsed = run("lock", deck("lock", "\n".join(lines), levels=()), vectors)
    print_cost("lock", times.size, elapsed)
    ref, offsets = pin_offsets(times, values, LOCK_CYCLES)
    charges = pump.cycle_charges(times, values["i(vpump)"], ref, CHARGE_BEFORE,
                                 REF_PERIOD - CHARGE_BEFORE)
    start = ref[-RIPPLE_CYCLES] - CHARGE_BEFORE
    ripple = pump.fundamental(times, values["v(vctrl)"], start, REF_PERIOD, RIPPLE_CYCLES)
    return offsets, charges, ripple


def ref_lost_run():
    """REF stops low for the outage and FB runs on from its source, then REF returns ahead of FB.

    The detector's reference watch must hold both flip-flops in reset from
    the second FB edge without REF, so the filter keeps VCTRL. It lets go
    when REF first falls after its return, and from the next REF edge the
    pump must answer the 1 ns lead with UP.
    """
    missing = round(OUTAGE / REF_PERIOD)
    fb_source = FIRST_EDGE + REF_PERIOD * np.arange(LOST_CYCLES_BEFORE + missing + RETURN_CYCLES)
    ref_source = np.r_[fb_source[:LOST_CYCLES_BEFORE], fb_source[-RETURN_CYCLES:] - RETURN_LEAD]
    stop = ref_source[-1] + REF_PERIOD - CHARGE_BEFORE + 1e-9
    lines = pump_path(ref_source, fb_source, VMID)
    lines.append(transient(stop, LOST_STEP))
    vectors = ["v(ref)", "v(fb)", "i(vpump)", "v(vctrl)"]
    times, values, elapsed = run("ref_lost", deck("ref_lost", "\n".join(lines), levels=()),
                                 vectors)
    print_cost("ref_lost", times.size, elapsed)

    ref = measure.crossings(times, values["v(ref)"], half)
    if ref.size != ref_source.size:
        raise measure.MeasureError(f"REF made {ref.size} edges of {ref_source.size}")
    last, back = ref[LOST_CYCLES_BEFORE - 1], ref[LOST_CYCLES_BEFORE:]
    if back[0] - last < OUTAGE:
        raise measure.MeasureError("REF came back before the outage ended")
    vctrl = values["v(vctrl)"]
    move = pump.held_move(times, vctrl, (last - REF_PERIOD, last),
                          (last + HOLD_SETTLE, back[0]))
    outage = (times >= last) & (times <= back[0])
    lowest = float(np.min(vctrl[outage]))
    charges = pump.cycle_charges(times, values["i(vpump)"], back, CHARGE_BEFORE,
                                 REF_PERIOD - CHARGE_BEFORE)
    return move, lowest, float(np.mean(charges[-RETURN_READ:]))


# Pump current against VCTRL

def current_run():
    """UP and DN together, then UP alone, for 3 ns at each VCTRL.

    A pulse of one switch alone leaves the replica node with one current and
    pulls the servo off for many nanoseconds, so DN is read as the UP current
    less the net current of both together.
    """
    both_on, up_on = 2e-9, 8e-9
    stop = 12e-9
    low, high = 0.0, vdd

    def pulse(start, idle, active):
        return pwl([(0, idle), (start, idle), (start + EDGE, active),
                    (start + PULSE, active), (start + PULSE + EDGE, idle)])

    def pulse_pair(first, second, idle, active):
        return pwl([(0, idle), (first, idle), (first + EDGE, active),
                    (first + PULSE, active), (first + PULSE + EDGE, idle),
                    (second, idle), (second + EDGE, active),
                    (second + PULSE, active), (second + PULSE + EDGE, idle)])

    points = " ".join(f"{v:g}" for v in CURRENT_POINTS)
    lines = [
        *supplies("en_bias"),
        "vhold_vctrl hold_vctrl 0 0",
        bias("en_bias"),
        f"vup up 0 {pulse_pair(both_on, up_on, low, high)}",
        f"vupb upb 0 {pulse_pair(both_on, up_on, high, low)}",
        f"vdn dn 0 {pulse(both_on, low, high)}",
        f"vdnb dnb 0 {pulse(both_on, high, low)}",
        "xcp vdd vss up upb dn dnb vctrl_pump ib_cp hold_vctrl cp",
        "vpump vctrl_pump vctrl 0",
        f"vvctrl vctrl 0 {VMID:g}",
        "cw_ib_cp ib_cp vss 20f",
        *bias_loads_except({"ib_cp"}),
        ".control",
        f"foreach level {points}",
        "  alter vvctrl dc = $level",
        f"  tran {STEP:g} {stop:.6e} 0 {STEP:g}",
        f"  meas tran net_current avg i(vpump) from={both_on + PULSE_READ[0]:.4e} "
        f"to={both_on + PULSE_READ[1]:.4e}",
        f"  meas tran up_current avg i(vpump) from={up_on + PULSE_READ[0]:.4e} "
        f"to={up_on + PULSE_READ[1]:.4e}",
        "  meas tran idle_current avg i(vpump) from=0.5e-9 to=1.5e-9",
        "  echo point $level $&up_current $&net_current $&idle_current",
        "  destroy all",
        "end",
        ".endc",
    ]
    log, elapsed = wait(launch("current", deck("current", "\n".join(lines), levels=()), []))
    rows = []
    for line in log.splitlines():
        if line.startswith("point "):
            try:
                rows.append([float(word) for word in line.split()[1:5]])
            except ValueError as error:
                raise measure.MeasureError(f"current: unreadable line {line!r}") from error
    table = np.array(rows)
    if table.shape != (CURRENT_POINTS.size, 4) or not np.allclose(table[:, 0], CURRENT_POINTS):
        raise measure.MeasureError("current: not every VCTRL point was measured")
    vctrl, up, net, idle = table.T
    up, down = up - idle, up - net
    np.savetxt(run_dir / "pump_current.csv", np.column_stack([vctrl, up, down]),
               header="vctrl_v,up_a,down_a", delimiter=",", comments="", fmt="%.6g")
    return vctrl, up, down, elapsed


# Oscillator gain: every band at VMID -/+ 0.05 V, in place with its loads

def tuning_run():
    levels = [VMID - KVCO_OFFSET, VMID + KVCO_OFFSET]
    bands = [band for band in range(16) for _ in levels]
    vctrl = levels * 16
    stop = WARMUP + BAND_DWELL * len(bands)
    lines = [
        *supplies("en"),
        gate_bias_hold(HOLD_VGB_RELEASE),
        *clock_source("clk", "clk", clock(FIRST_EDGE, stop, 2 * REF_PERIOD, vdd)),
        # VCTRL is forced through 200 ohm onto the loop filter, as the pump's output
        # impedance sets what the varactors' tank current does to it
        *forced_vctrl(pwl([(0, VMID)] + steps(WARMUP, BAND_DWELL, vctrl)[1:])),
        "vchop chop 0 0",
        *clock_path(resistors=False),
        *bias_loads(("ib_cp", "ib_mon")),
    ]
    codes = [bits(WARMUP_BAND, 4)] + [bits(band, 4) for band in bands]
    for bit in range(4):
        values = [vdd * code[3 - bit] for code in codes]
        points = [(0, values[0])] + steps(WARMUP, BAND_DWELL, values[1:])[1:]
        lines.append(f"vband{bit} band{bit} 0 {pwl(points)}")
    lines += code_sources(ITAIL_CODE)
    lines.append(transient(stop, TUNING_STEP))
    vectors = ["v(xclock.tp)", "v(xclock.tn)"]
    times, values, elapsed = run("tuning", deck("tuning", "\n".join(lines)), vectors)
    print_cost("tuning", times.size, elapsed)
    differential = values["v(xclock.tp)"] - values["v(xclock.tn)"]
    edges = measure.crossings(times, differential, 0.0)
    frequencies = []
    for k in range(len(bands)):
        stop_read = WARMUP + (k + 1) * BAND_DWELL
        inside = edges[(edges > stop_read - BAND_READ) & (edges <= stop_read)]
        frequencies.append(measure.frequency(inside))
    table = np.array(frequencies).reshape(16, 2)
    np.savetxt(run_dir / "tuning.csv",
               np.column_stack([np.arange(16), table]),
               header=f"band,f_at_{levels[0]:.2f}v_hz,f_at_{levels[1]:.2f}v_hz",
               delimiter=",", comments="", fmt="%.6g")
    centre = table.mean(axis=1)
    band = int(np.argmin(np.abs(centre - 32 * F_REF)))
    return band, centre[band]


def kvco_deck(band, level):
    """The kept band with VCTRL held at one level from the operating point, so that the
    varactor gates' bias ladder (about 65 ns at ss and 125 C) starts settled."""
    stop = WARMUP + BAND_DWELL
    lines = [
        *supplies("en"),
        gate_bias_hold(HOLD_VGB_RELEASE),
        *clock_source("clk", "clk", clock(FIRST_EDGE, stop, 2 * REF_PERIOD, vdd)),
        *forced_vctrl(f"{level:g}"),
        "vchop chop 0 0",
        *clock_path(resistors=False),
        *bias_loads(("ib_cp", "ib_mon")),
        *band_sources(band),
        *code_sources(ITAIL_CODE),
        transient(stop, TUNING_STEP),
    ]
    return deck(f"kvco at {level:g} V", "\n".join(lines))


def kvco_run(band):
    """Oscillator gain of the kept band from two runs at VMID -/+ 0.05 V, each read over the
    last BAND_READ of its run.

    The band sweep moves VCTRL every 5 ns, well inside three of the varactor
    gates' bias time constant, so its steps read about 12 % short; here each
    level starts from its own operating point."""
    levels = [VMID - KVCO_OFFSET, VMID + KVCO_OFFSET]
    vectors = ["v(xclock.tp)", "v(xclock.tn)"]
    jobs = [launch(f"kvco{k}", kvco_deck(band, level), vectors) for k, level in enumerate(levels)]
    frequencies = []
    stop = WARMUP + BAND_DWELL
    for job in jobs:
        times, values, elapsed = finish(job)
        print_cost(job[0], times.size, elapsed)
        edges = measure.crossings(times, values["v(xclock.tp)"] - values["v(xclock.tn)"], 0.0)
        frequencies.append(measure.frequency(edges[(edges > stop - BAND_READ) & (edges <= stop)]))
    return pump.slope(levels, frequencies)


def main():
    segments = STATIC_SEGMENTS if mismatch_sample else STATIC_SEGMENTS + LOCK_WIN_SEGMENTS
    times, values, ref, offsets, source_offsets, index, charges = detector_run(segments)
    zero, gain, path_skew = static_phase(offsets, source_offsets, charges)
    measure.require_finite(static_phase=zero, charge_gain=gain)
    print(f"charge_gain_ua = {gain * 1e6:.1f}")
    print(f"path_skew_ps = {path_skew * 1e12:.2f}")
    if mismatch_sample:
        # a mismatch sample judges the static phase alone
        print(f"static_phase_ps = {abs(zero) * 1e12:.2f}")
        print(f"static_phase_signed_ps = {zero * 1e12:.2f}")
        return

    reads = lock_win_reads(times, values, segments, index, ref)
    print(f"lock_win_fb_ahead = {min(reads[-1e-9])}")
    print(f"lock_win_fb_behind = {min(reads[1e-9])}")
    print(f"lock_win_fb_near = {max(reads[0.2e-9] + reads[-0.2e-9])}")
    print(f"lock_win_reads = {sum(len(r) for r in reads.values())}")

    move, lowest, back_charge = ref_lost_run()
    measure.require_finite(ref_lost_move=move, ref_lost_lowest=lowest, ref_return=back_charge)
    print(f"ref_lost_vctrl_move_mv = {abs(move) * 1e3:.2f}")
    print(f"ref_lost_vctrl_move_signed_mv = {move * 1e3:.2f}")
    print(f"ref_lost_vctrl_lowest_v = {lowest:.4f}")
    print(f"ref_return_charge_fc = {back_charge * 1e15:.1f}")

    # FB held at the estimate; what charge is left moves it by one more step
    lock_offsets, lock_charges, ripple = lock_run(zero - path_skew)
    offset = float(np.mean(lock_offsets[-LOCK_READ:]))
    residual = float(np.mean(lock_charges[-LOCK_READ:]))
    zero = offset - residual / gain
    measure.require_finite(static_phase=zero, ripple=ripple)
    print(f"static_phase_ps = {abs(zero) * 1e12:.2f}")
    print(f"static_phase_signed_ps = {zero * 1e12:.2f}")
    print(f"lock_residual_fc = {residual * 1e15:.3f}")
    print(f"ripple_uv = {ripple * 1e6:.2f}")

    vctrl, up, down, elapsed = current_run()
    print(f"current_ms_per_point = {elapsed * 1e3 / vctrl.size:.0f}")
    window = (vctrl >= MATCH_WINDOW[0] - 1e-9) & (vctrl <= MATCH_WINDOW[1] + 1e-9)
    mid = int(np.argmin(np.abs(vctrl - VMID)))
    print(f"pump_up_ua = {up[mid] * 1e6:.2f}")
    print(f"pump_down_ua = {down[mid] * 1e6:.2f}")
    print(f"pump_mismatch_pct = {pump.mismatch_pct(up[window], down[window]):.2f}")

    band, frequency = tuning_run()
    kvco = kvco_run(band)
    print(f"kvco_band = {band}")
    print(f"kvco_band_frequency_ghz = {frequency / 1e9:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"spur_dbc = {pump.spur_dbc(abs(kvco), ripple, F_REF):.1f}")


if __name__ == "__main__":
    run_bench("pump", main, (measure.MeasureError,))

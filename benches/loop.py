#!/usr/bin/env python3
"""Closed loop of antclk at one corner: the preset, the settling run and the transistor run."""

import sys
from pathlib import Path

import numpy as np

import osc_start
from decks import (BENCH_ERRORS, BIAS_OUTPUTS, EDGE, F_REF, HELD_CODE, REF_PERIOD, TAIL_BITS,
                   band_sources, bias, bias_loads, bias_loads_except, bits, clock, clock_path,
                   clock_source, code_sources, deck, env, finish, finish_levels, forced_vctrl,
                   gate_bias_hold, half, launch, oscillator_loads, print_cost, pwl, run_bench,
                   run_dir, steps, supplies, track_sources, transient, vdd)
from antclk import measure, oscillator
from antclk.pump import window_delay
from antclk.model import (Params, ParamsError, departure_pct,
                          filter_from_impedance, pump_from_pulses, step_response)

RATIO = 32
F_TARGET = RATIO * F_REF
PHASE_STEP = 0.6e-9
SETTLED_CYCLES = 16

# preset
HOLD_VGB_RELEASE = 20e-9
PRESET_WARMUP = 150e-9
BAND_DWELL = 8e-9
# the tuning sweeps: every 0.05 V, each point read over the last half of its dwell
TUNING_GRID = np.round(np.arange(0.4, 1.401, 0.05), 2)
SWEEP_DWELL = 6e-9
TAIL_CODES = 2 ** TAIL_BITS
# Each tail code is held on the lock band from a settled state (.ic). VGB settles with a time
# constant of up to about 0.5 us, so the run does not wait for it: the settled VGB and the time
# constant come through one exponential from three averages 100 ns apart at the run's end.
TAIL_RUN = 400e-9
TAIL_READS = (200e-9, 300e-9, 400e-9)
# a VGB that moves by less than this between the last two reads has settled
SETTLED_MOVE = 1e-3
TAIL_VECTORS = ("v(xclock.xvco.vgb)", "v(xclock.xvco.xcore.tail)", "v(xclock.xvco.xenv.env)",
                "v(xclock.tp)", "v(xclock.tn)")
# The sweeps start from the held code's settled state, which the envelope loop holds within
# 50 ns, where a start from rest takes 150 ns.
WARM_NODES = ("xclock.xvco.vgb", "xclock.xvco.xcore.tail", "xclock.xvco.xenv.env")
WARM_START = 50e-9
WARM_READ = 10e-9

# fit of the phase model: f(VCTRL) every 0.05 V around the lock point
FIT_OFFSETS = 0.05 * np.arange(-3, 4)
# The fit starts from the held code's settled state. From rest the envelope loop still moved the
# swing by 3 % at ss between 180 and 300 ns, and VGB had not settled at 330 ns (1.372 V at tt
# against 1.300 V settled, above the window), so the transistor run started in a state that the
# tracker leaves.
FIT_WARMUP = 120e-9
FIT_DWELL = 30e-9
FIT_READ = 10e-9

# settling run: the loop's path on transistors around the phase model
SETTLING_RUN = 1.6e-6
SETTLING_STEP = 20e-12
SETTLING_FIRST_FB = 6e-9

# transistor run: every block on transistors, started in lock
TRANSISTOR_CYCLES = 10
TRANSISTOR_STEP = 5e-12
PRESTEP_RUN = 12e-9
FIRST_FB_EARLIEST = 5e-9
KICK_WIDTH = 20e-12
KICK_READ = (0.1e-9, 1.1e-9)
GATE_READ = (2e-9, 4e-9)
# AC-coupled gates of the varactors, the pair and the TRACK varactors: the kick moves their
# averages
COUPLED_GATES = [f"xclock.xvco.xcore.{node}"
                 for node in ("vp0", "vn0", "vp1", "vn1", "vp2", "vn2", "gp", "gn")]
COUPLED_GATES += [f"xclock.xvco.xtrack.{side}{group}" for group in range(4) for side in ("gp", "gn")]
MAX_STEP_FREQUENCY_ERROR = 2e6
MAX_STEP_SWING_ERROR = 0.01


def report_cost(name, times, elapsed):
    print_cost(name, times.size, elapsed)


# Oscillator in its place: bias and the tank's next stages, or the whole clock path

def oscillator_bench(name, band_values, vctrl_values, dwell, itail, stop=None,
                     vectors=("v(xclock.tp)", "v(xclock.tn)"), warmup=PRESET_WARMUP,
                     temperature=None, whole_path=False, warm=None):
    """VCTRL forced; each band or VCTRL value holds for dwell after the warm-up.

    Only a run that reads the divider or FB needs whole_path. A temperature
    other than the corner's is set after the corner's header, since ngspice
    keeps the last .temp line. A warm run starts from a settled state (see
    settled_state) with no hold on VGB.
    """
    points = max(len(band_values), len(vctrl_values))
    stop = stop or warmup + dwell * points
    codes = [bits(band, 4) for band in band_values]
    lines = [
        *supplies("en"),
        *(warm_start(warm) if warm else [gate_bias_hold(HOLD_VGB_RELEASE)]),
        *clock_source("clk", "clk", clock(5e-9, stop, 2 * REF_PERIOD, vdd)),
        # The varactors carry tank current into VCTRL, so the frequency depends on
        # VCTRL's impedance near 2 f0 (5.7 MHz at ff between an ideal source and the
        # filter). VCTRL is forced through 200 ohm onto the loop filter, as in the PLL,
        # and a probe reads the oscillator's own VCTRL current.
        *forced_vctrl(pwl(steps(warmup, dwell, list(vctrl_values))), probe=True),
    ]
    for bit in range(4):
        values = [vdd * code[3 - bit] for code in codes]
        lines.append(f"vband{bit} band{bit} 0 {pwl(steps(warmup, dwell, values))}")
    lines += code_sources(itail)
    if whole_path:
        lines += ["vchop chop 0 0", *clock_path(vctrl="vctrl_osc")]
    else:
        lines += oscillator_loads(vctrl="vctrl_osc")
    lines.append(transient(stop, TRANSISTOR_STEP))
    if temperature is not None:
        lines.insert(0, f".temp {temperature:g}")
    return launch(name, deck(name, "\n".join(lines)), list(vectors))


def start_code():
    return HELD_CODE.get(env.get("SIGNOFF_PROCESS", ""), TAIL_CODES // 2)


def settled_value(times, wave, reads=TAIL_READS, width=WARM_READ):
    """VGB's settled value and time constant from a tail run (measure.settled_value)."""
    return measure.settled_value(times, wave, reads, width, SETTLED_MOVE)


def settling_time(times, wave, final):
    """Time from the run's start until the wave is within 1/e of its start's distance from
    final; None where it starts within SETTLED_MOVE of it."""
    distance = np.abs(np.asarray(wave) - final)
    if distance[0] < 20 * SETTLED_MOVE:
        return None
    inside = np.nonzero(distance <= distance[0] / np.e)[0]
    if inside.size == 0:
        raise measure.MeasureError("VGB does not come within 1/e of its settled value")
    return float(times[inside[0]] - times[0])


def tail_run(band, code, warm, temperature=None, name=None):
    """One tail code held on one band from a settled state."""
    return oscillator_bench(name or f"tail_band{band}_code{code}", [band], [0.9], 0, code,
                            stop=TAIL_RUN, vectors=TAIL_VECTORS, temperature=temperature,
                            warm=warm)


def tail_state(job):
    """Settled VGB, its time constant, and the run's settled state for the next runs."""
    times, values, elapsed = finish(job)
    report_cost(job[0], times, elapsed)
    wave = values["v(xclock.xvco.vgb)"]
    vgb, constant = settled_value(times, wave)
    state = settled_state(times, values, TAIL_RUN)
    state["state"]["xclock.xvco.vgb"] = vgb
    return {"vgb": vgb, "constant": constant, "from_start": settling_time(times, wave, vgb),
            **state}


def held_code(band, start, guess, window):
    """The tail code that the tracker holds on the band, each code run from a settled state.

    The start keeps the lowest code whose VGB is not above VGB_HI and the tracker steps one
    code while VGB stays out of its window, so the held code is the lowest whose settled VGB is
    not above the window; it is inside it unless that VGB is below VGB_LO too, where no code
    holds: the start then gives it back (the tracker moves between it and the code below), the
    rule of osc_start.tracker_code, which both benches take. The guess and the code below
    it run first, side by side, from start, then one code at a time further on, each from its
    neighbour's settled state. Returns the band, the code, whether VGB is inside the
    window there, each run code's settled VGB, VGB's time constant and the held state.
    """
    low, high = window
    runs = {}

    def collect(jobs):
        for code, job in jobs.items():
            runs[code] = tail_state(job)
            print(f"tail{code}_vgb_v = {runs[code]['vgb']:.4f}")

    first = (guess - 1, guess) if guess > 0 else (0, 1)
    collect({code: tail_run(band, code, start) for code in first})
    while True:
        lowest = max((code + 1 for code, run in runs.items() if run["vgb"] > high), default=0)
        highest = min((code for code, run in runs.items() if run["vgb"] <= high),
                      default=TAIL_CODES)
        if lowest >= highest:
            break
        code = lowest if lowest - 1 in runs else highest - 1
        collect({code: tail_run(band, code, runs[code - 1 if code - 1 in runs else code + 1])})
    code, missing = osc_start.tracker_code({c: run["vgb"] for c, run in runs.items()}, low, high)
    if code is None:
        raise measure.MeasureError(f"the held code needs codes {missing} run as well")
    return {"band": band, "code": code, "in_window": bool(low <= runs[code]["vgb"] <= high),
            "vgb": {c: run["vgb"] for c, run in runs.items()},
            "settle": vgb_time_constant(runs.values()),
            "settles": code_settling_times(runs),
            "state": runs[code]["state"], "swing": runs[code]["swing"]}


def vgb_time_constant(runs):
    """VGB's settling time: the median of the time constants fitted where VGB still moved at the
    end of its run, else of the times to 1/e from each run's start."""
    for key in ("constant", "from_start"):
        found = [run[key] for run in runs if run[key] is not None]
        if found:
            return float(np.median(found))
    raise measure.MeasureError("no tail run moved VGB, so its settling time is not measured")


def code_settling_times(runs):
    """Each code's settling time: the time constant fitted where VGB still moved at the end of
    its run, else the time to 1/e from its start; a code whose VGB hardly moved has none."""
    found = {}
    for code, run in sorted(runs.items()):
        time = run["constant"] if run["constant"] is not None else run["from_start"]
        if time is not None:
            found[code] = time
            print(f"tail{code}_settle_ns = {time * 1e9:.1f}")
    return found


def settled_state(times, values, stop):
    """The envelope loop's nodes, averaged over the run's last 10 ns, and the tank's swing."""
    state = {node: measure.average(times, values[f"v({node})"], stop - WARM_READ, stop)
             for node in WARM_NODES}
    tank = values["v(xclock.tp)"] - values["v(xclock.tn)"]
    return {"state": state, "swing": measure.peak_amplitude(times, tank, stop - WARM_READ, stop)}


def warm_start(warm):
    """No hold on VGB, the envelope loop's nodes at their settled values, and a kick that puts
    a tank near 4 GHz at the settled swing."""
    kick = warm["swing"] * tank_capacitance(F_TARGET)
    return ["vhold hold_vgb 0 0",
            ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in warm["state"].items()),
            f"ikick xclock.tn xclock.tp pulse(0 {kick / KICK_WIDTH:.5e} 0 1p 1p {KICK_WIDTH:g} 1)"]


def frequencies(job, points, dwell, read=None, warmup=PRESET_WARMUP):
    """Frequency of each point from the end of its dwell (its last half by default)."""
    times, values, elapsed = finish(job)
    edges = measure.crossings(times, values["v(xclock.tp)"] - values["v(xclock.tn)"], 0.0)
    read = read or dwell / 2
    result = []
    for k in range(points):
        end = warmup + (k + 1) * dwell
        result.append(measure.frequency(edges[(edges > end - read) & (edges < end)]))
    return np.array(result), times, values, elapsed


def lock_point(vctrl, curve):
    """VCTRL where the curve meets the target and the local gain there."""
    if not np.min(curve) <= F_TARGET <= np.max(curve):
        raise measure.MeasureError(f"4 GHz is outside the curve's {np.min(curve) / 1e9:.4f} to "
                                   f"{np.max(curve) / 1e9:.4f} GHz over {vctrl[0]:g} to "
                                   f"{vctrl[-1]:g} V")
    slope = np.sign(curve[-1] - curve[0])
    order = np.argsort(slope * curve)
    lock = float(np.interp(slope * F_TARGET, slope * curve[order], vctrl[order]))
    gain = float(np.interp(lock, (vctrl[1:] + vctrl[:-1]) / 2, np.diff(curve) / np.diff(vctrl)))
    return lock, gain


def launch_band_run():
    """Every band at VCTRL 0.9 V, from rest at the corner's start code."""
    vectors = ("v(xclock.tp)", "v(xclock.tn)", *(f"v({node})" for node in WARM_NODES))
    return oscillator_bench("preset_bands", list(range(16)), [0.9], BAND_DWELL, start_code(),
                            vectors=vectors)


def band_frequencies(job):
    """Each band's frequency at VCTRL 0.9 V, and the state that the band run ends in."""
    at_middle, times, values, elapsed = frequencies(job, 16, BAND_DWELL)
    report_cost("bands", times, elapsed)
    np.savetxt(run_dir / "bands.csv", np.column_stack([range(16), at_middle]),
               header="band,f_hz", delimiter=",", comments="")
    return at_middle, settled_state(times, values, times[-1])
def nearest_middle(vctrl, curves):
    """Band whose lock VCTRL is nearest 0.9 V, and that VCTRL, from each band's curve
    (oscillator.lock_band); a band that does not reach 4 GHz over the curve is not kept."""
    band, locks = oscillator.lock_band({b: dict(zip(vctrl, curve)) for b, curve in curves.items()},
                                       F_TARGET, span=(vctrl[0], vctrl[-1]))
    for candidate in sorted(locks):
        print(f"# band {candidate}: lock VCTRL {locks[candidate]:.3f} V")
    return band, locks[band]


def nearest_band(at_middle):
    """The band nearest 4 GHz at VCTRL 0.9 V."""
    return int(np.argmin(np.abs(at_middle - F_TARGET)))


def neighbours(band):
    return [b for b in (band - 1, band, band + 1) if 0 <= b < 16]


def sweep(band, itail, warm):
    """f(VCTRL) of one band on the 0.05 V grid, from the held code's settled state."""
    return oscillator_bench(f"sweep_band{band}", [band], TUNING_GRID, SWEEP_DWELL, itail,
                            warmup=WARM_START, warm=warm)


def swept(bands, itail, warm, curves):
    """The sweeps of bands not yet in curves, side by side; each curve goes into curves."""
    jobs = {b: sweep(b, itail, warm) for b in bands if b not in curves}
    for b, job in jobs.items():
        curves[b], times, _, elapsed = frequencies(job, TUNING_GRID.size, SWEEP_DWELL,
                                                   warmup=WARM_START)
        report_cost(f"sweep_band{b}", times, elapsed)
        np.savetxt(run_dir / f"tuning_band{b}.csv", np.column_stack([TUNING_GRID, curves[b]]),
                   header="vctrl_v,f_hz", delimiter=",", comments="")
    return curves


def lock_band_and_code(band_job, thresholds):
    """The band whose lock VCTRL lies nearest 0.9 V and the tail code that the tracker holds on
    it, the logic's rule, which the model follows too.

    The band run at the start code gives the band nearest 4 GHz at 0.9 V. The tail runs on that
    band find the held code, and the sweeps of the band and its neighbours at that code pick the
    band. Where they pick another one, the tail runs again on that band, once; the band is not
    searched again after that, as the logic does not search again when the tracker moves.
    Returns the band, the tail (held_code), every band at 0.9 V, the curves swept at the held
    code and the band's coarse lock VCTRL.
    """
    window = thresholds[3:5]
    at_middle, start = band_frequencies(band_job)
    band, code = nearest_band(at_middle), start_code()
    print(f"band_run_itail = {code}")
    print(f"band_run_band = {band}")
    swept_code, curves = None, {}
    for attempt in (1, 2):
        tail = held_code(band, start, code, window)
        if tail["code"] != swept_code:
            swept_code, curves = tail["code"], {}
        swept(neighbours(band), tail["code"], tail, curves)
        found, coarse = nearest_middle(TUNING_GRID, {b: curves[b] for b in neighbours(band)})
        if found == band or attempt == 2:
            break
        print(f"the sweeps at code {tail['code']} keep band {found}, not {band}; the tail runs "
              "again there", file=sys.stderr)
        band, code, start = found, tail["code"], tail
    if found != band:
        print(f"the sweeps at code {tail['code']} keep band {found}; band {band} stays, where "
              "the tail was run", file=sys.stderr)
        coarse, _ = lock_point(TUNING_GRID, curves[band])
    print(f"kept_band = {band}")
    print(f"kept_itail = {tail['code']}")
    print(f"kept_itail_in_window = {int(tail['in_window'])}")
    print(f"kept_vgb_v = {tail['vgb'][tail['code']]:.4f}")
    print(f"vgb_settle_ns = {tail['settle'] * 1e9:.1f}")
    return band, tail, at_middle, curves, coarse
def divider_delay(times, values, start):
    """Tank to FB latency, summed stage by stage.

    Each stage's delay is read from the last input crossing before each output
    crossing, so it must be shorter than the time between two such crossings.
    The TSPC stages count on the falling edge of the converter's output.
    """
    window = times >= start
    t = times[window]

    def both(wave, threshold=0.0):
        return np.sort(np.concatenate([measure.crossings(t, wave, threshold, "rise"),
                                       measure.crossings(t, wave, threshold, "fall")]))

    def differential(name):
        return values[f"v(xclock.xdiv.{name}p)"][window] - values[f"v(xclock.xdiv.{name}n)"][window]

    tank = both(values["v(xclock.tp)"][window] - values["v(xclock.tn)"][window])
    by_four, by_eight = both(differential("d4")), both(differential("d2"))
    clock_edges = both(values["v(xclock.xdiv.ck)"][window], half)
    clock_falls = measure.crossings(t, values["v(xclock.xdiv.ck)"][window], half, "fall")
    fb_rises = measure.crossings(t, values["v(fb)"][window], half)
    return (measure.stage_delay(tank, by_four) + measure.stage_delay(by_four, by_eight)
            + measure.stage_delay(by_eight, clock_edges)
            + measure.stage_delay(clock_falls, fb_rises))


def launch_fit(band, itail, warmup_vctrl, held):
    """The phase model's parameters at this corner, and the oscillator's settled state at lock.

    One run starts from the held code's settled state at the preset's lock VCTRL,
    read from the coarse curve, then steps through the fit points in 0.05 V steps. The closed-loop runs take
    their lock VCTRL from those points. The charge into the oscillator's VCTRL
    pin at each step gives its VCTRL input capacitance.
    """
    points = np.round(warmup_vctrl + FIT_OFFSETS, 4)
    vctrl = np.concatenate(([warmup_vctrl], points))
    vectors = ("v(xclock.tp)", "v(xclock.tn)", "v(fb)", "v(xclock.xdiv.d4p)", "v(xclock.xdiv.d4n)",
               "v(xclock.xdiv.d2p)", "v(xclock.xdiv.d2n)", "v(xclock.xdiv.ck)", "i(vvctrl_probe)",
               "v(xclock.xvco.vgb)", "v(xclock.xvco.xcore.tail)", "v(xclock.xvco.xenv.env)",
               *[f"v({gate})" for gate in COUPLED_GATES])
    job = oscillator_bench("fit", [band], vctrl, FIT_DWELL, itail, vectors=vectors,
                           warmup=FIT_WARMUP, whole_path=True, warm=held)
    return job, points, vctrl


def fit(band, itail, warmup_vctrl, held):
    return finish_fit(*launch_fit(band, itail, warmup_vctrl, held))


def finish_fit(job, points, vctrl):
    curve, times, values, elapsed = frequencies(job, len(vctrl), FIT_DWELL, read=FIT_READ,
                                                warmup=FIT_WARMUP)
    report_cost("fit", times, elapsed)
    settled = FIT_WARMUP + FIT_DWELL
    state = {name: float(np.interp(settled, times, values[f"v({name})"]))
             for name in ("xclock.xvco.vgb", "xclock.xvco.xcore.tail", "xclock.xvco.xenv.env")}
    gates = {gate: measure.average(times, values[f"v({gate})"], settled - FIT_READ, settled)
             for gate in COUPLED_GATES}
    tank = values["v(xclock.tp)"] - values["v(xclock.tn)"]
    swing = measure.peak_amplitude(times, tank, settled - FIT_READ, settled)

    # charge into VCTRL over each 0.05 V step of the sweep
    capacitance = []
    for k in range(2, len(vctrl)):
        start = FIT_WARMUP + k * FIT_DWELL - EDGE
        moved = measure.charge(times, values["i(vvctrl_probe)"], start, start + FIT_DWELL)
        capacitance.append(moved / (vctrl[k] - vctrl[k - 1]))

    window = (times > settled - FIT_READ) & (times < settled)
    fb_rise = measure.rise_time(times[window], values["v(fb)"][window], 0.0, vdd)
    delay = divider_delay(times, values, settled - FIT_READ)
    np.savetxt(run_dir / "fit.csv", np.column_stack([points, curve[1:]]),
               header="vctrl_v,f_hz", delimiter=",", comments="")
    return {
        "vctrl": points, "f": curve[1:], "f_warmup": curve[0], "swing": swing, "state": state,
        "gates": gates,
        "cin": float(np.median(capacitance)), "delay": delay, "fb_rise": fb_rise,
    }


# Blocks that the model takes from this corner: pump, detector, filter and monitors

PUMP_LEVELS = np.round(np.arange(0.4, 1.401, 0.1), 2)
PUMP_SKEWS = (1e-9, -1e-9, 0.0)
PUMP_CYCLES = 2
PUMP_STEP = 20e-12
PUMP_FIRST_REF = 2e-9


def run_levels(name, body, settings, vectors, analysis, solver="klu"):
    """One deck whose control block reruns an analysis after each set of alter commands."""
    commands = [f"save {' '.join(vectors)}"]
    files = []
    for k, alters in enumerate(settings):
        files.append(run_dir / f"{name}_{k}.dat")
        files[-1].unlink(missing_ok=True)
        commands += [f"alter {alter}" for alter in alters]
        commands += [analysis, f"wrdata {files[-1]} {' '.join(vectors)}"]
    text = deck(name, body + "\n.control\n" + "\n".join(commands) + "\n.endc\n", solver)
    return launch(name, text, list(vectors)), files


def pump_bench():
    """ref_buf, pfd and cp on the bias, VCTRL forced at each level, FB at each skew after REF.

    REF_IN and FB come through 50 ohm with 100 ps edges; one FB source for
    each skew, and the others are cut off by their series resistors. Each
    level starts from its own operating point, where the replica amplifier
    has settled at that VCTRL: its 2 uA tails would take about 0.4 us to
    slew 0.1 V.
    """
    stop = PUMP_FIRST_REF + PUMP_CYCLES * REF_PERIOD
    lines = [
        *supplies("en_bias"),
        "vhold_vctrl hold_vctrl 0 0",
        *clock_source("ref", "ref_in", clock(PUMP_FIRST_REF, stop, REF_PERIOD, vdd)),
        "vvctrl vctrl 0 dc 0.9",
        bias("en_bias"),
        "xref vdd vss ref_in ref clk62 ref_buf",
        "xpfd vdd vss ref fb clk62 up upb dn dnb lock_win ib_cp pfd",
        "xcp vdd vss up upb dn dnb vctrl ib_cp hold_vctrl cp",
        # wire loads of the loop path
        "cw_ref ref 0 10f", "cw_fb fb 0 25f", "cw_up up 0 5f", "cw_upb upb 0 5f",
        "cw_dn dn 0 5f", "cw_dnb dnb 0 5f", "cw_vctrl vctrl 0 15f", "cw_clk62 clk62 0 40f",
        *bias_loads(BIAS_OUTPUTS[1:]),
        ".ic " + " ".join(detector_reset("xpfd")),
    ]
    for k, skew in enumerate(PUMP_SKEWS):
        lines += [f"vfb{k} fb_src{k} 0 {pwl(clock(PUMP_FIRST_REF + skew, stop, REF_PERIOD, vdd))}",
                  f"rfb{k} fb_src{k} fb 1e12"]
    skews = range(len(PUMP_SKEWS))
    settings = [[f"vvctrl dc = {level:g}"]
                + [f"rfb{j} resistance = {50 if j == k else 1e12:g}" for j in skews]
                for k in skews for level in PUMP_LEVELS]
    analysis = f"tran {PUMP_STEP:g} {stop:.6e} 0 {PUMP_STEP:g}"
    return run_levels("pump", "\n".join(lines), settings,
                      ["i(vvctrl)", "v(up)", "v(dn)", "v(ref)", "v(xpfd.diff)", "v(xpfd.late)"],
                      analysis)


def pulse_widths(times, wave, start, stop):
    rises = measure.crossings(times, wave, half, "rise")
    falls = measure.crossings(times, wave, half, "fall")
    rises = rises[(rises > start) & (rises < stop)]
    if rises.size != 1:
        raise measure.MeasureError(f"expected one pulse in {start:.3e}..{stop:.3e}, "
                                   f"found {rises.size}")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise measure.MeasureError("a pump pulse does not end")
    return float(falls[0] - rises[0])


def pump_currents(pending):
    """Up and down current against VCTRL, the switching charge, the detector's overlap and
    LOCK_WIN's delay.

    With FB late the UP pulse is long and DN lasts only the overlap, with FB
    early the other way round, and with FB on time both last the overlap.
    The charge of one reference cycle at each skew is
    I_up w_up - I_down w_down + q, three equations for the currents and
    the charge q that the switches inject each cycle.
    """
    runs, elapsed = finish_levels(*pending)
    levels = len(PUMP_LEVELS)
    up, down, injected, overlaps, steps = [], [], [], [], 0
    # LOCK_WIN's delay, from the runs with FB a whole nanosecond off
    window = [window_delay(times, values["v(xpfd.diff)"], values["v(xpfd.late)"], half)
              for k, skew in enumerate(PUMP_SKEWS) if abs(skew) >= 1e-9
              for times, values in runs[k * levels:(k + 1) * levels]]
    for k in range(levels):
        rows, charges = [], []
        for times, values in runs[k::levels]:
            steps += times.size
            ref = measure.crossings(times, values["v(ref)"], half)
            start = ref[-1] - REF_PERIOD / 4
            stop = start + REF_PERIOD
            widths = [pulse_widths(times, values[f"v({node})"], start, stop)
                      for node in ("up", "dn")]
            rows.append(widths)
            charges.append(measure.charge(times, values["i(vvctrl)"], start, stop))
            overlaps.append(min(widths))
        # the pump's current into VCTRL flows into the forcing source's positive node
        current_up, current_down, charge = pump_from_pulses(rows, charges)
        up.append(float(current_up))
        down.append(float(current_down))
        injected.append(float(charge))
    up, down = np.array(up), np.array(down)
    if np.any(up <= 0) or np.any(down <= 0):
        raise measure.MeasureError(f"pump currents of the wrong sign: up {up}, down {down}")
    np.savetxt(run_dir / "pump.csv", np.column_stack([PUMP_LEVELS, up, down, injected]),
               header="vctrl_v,up_a,down_a,charge_c", delimiter=",", comments="")
    print(f"pump_steps = {steps}")
    print(f"pump_ms_per_step = {elapsed * 1e3 / steps:.3f}")
    print(f"lock_win_delay_ps = {np.median(window) * 1e12:.1f}")
    return up, down, np.array(injected), float(np.median(overlaps)), float(np.median(window))


def filter_values():
    """R, C1 and C2 fitted to the filter's impedance at VCTRL, and its open-circuit noise."""
    body = "\n".join([
        "vss vss 0 0",
        "xfilter vctrl vss loop_filter",
        "iac 0 vctrl dc 0 ac 1",
        # a DC path for the operating point that adds no noise
        "rdc vctrl 0 1e12 noisy=0",
        ".control",
        "ac dec 20 1k 10g",
        "let zr = real(v(vctrl))",
        "let zi = imag(v(vctrl))",
        f"wrdata {run_dir / 'filter_ac.dat'} zr zi",
        "noise v(vctrl) iac dec 10 1k 10g",
        "setplot noise1",
        f"wrdata {run_dir / 'filter_noise.dat'} onoise_spectrum",
        ".endc",
    ])
    for name in ("filter_ac.dat", "filter_noise.dat"):
        (run_dir / name).unlink(missing_ok=True)
    job = launch("filter", deck("filter", body, "sparse"), [])
    finish_levels(job, [])
    frequency, impedance = measure.read_wrdata(run_dir / "filter_ac.dat", ["zr", "zi"])
    r, c1, c2 = filter_from_impedance(frequency, impedance["zr"] + 1j * impedance["zi"])
    noise_frequency, noise = measure.read_wrdata(run_dir / "filter_noise.dat",
                                                 ["onoise_spectrum"])
    return r, c1, c2, noise_frequency, noise["onoise_spectrum"] ** 2


def monitor_thresholds():
    """VLO, VMID and VHI of vctrl_mon, the VGB window of env_amp and the pump's hold voltage.

    The operating point has HOLD_VCTRL high, so the pump's follower sets
    VCTRL on the filter with the monitor on it.
    """
    nodes = ["v(xmon.ref_low)", "v(xmon.ref_mid)", "v(ib_mon)", "v(xenv.vlo)", "v(xenv.vhi)",
             "v(vctrl)"]
    body = "\n".join([
        *supplies("en_bias"),
        "vclk clk 0 0",
        f"vhold_vctrl hold_vctrl 0 {vdd:g}",
        "vup up 0 0", f"vupb upb 0 {vdd:g}", "vdn dn 0 0", f"vdnb dnb 0 {vdd:g}",
        bias("en_bias"),
        "xcp vdd vss up upb dn dnb vctrl ib_cp hold_vctrl cp",
        "xfilter vctrl vss loop_filter",
        "xmon vdd vss vctrl clk vlo vmid vhi ib_mon vctrl_mon",
        f"vtp tp 0 {vdd:g}",
        f"vtn tn 0 {vdd:g}",
        "vhold_vgb hold_vgb 0 0",
        "xenv vdd vss tp tn vgb hold_vgb clk vgb_lo vgb_hi ib_env env_amp",
        "vsweep sweep 0 0",
        *bias_loads_except(("ib_cp", "ib_mon", "ib_env")),
    ])
    # a two-point sweep of an unconnected source, since wrdata of one operating point is one row
    job, files = run_levels("monitors", body, [[]], nodes, "dc vsweep 0 0.01 0.01")
    runs, _ = finish_levels(job, files)
    _, values = runs[0]
    return [float(values[node][0]) for node in nodes]


# The model at this corner

# The model's duty corrector is nominal (mid-scale code at 50 %, 0.05 % of duty a code, 0.3 % of
# comparator offset); the duty bench measures the circuit itself.
DUTY = {"duty_mid_pct": 50.0, "duty_pct_per_code": -0.05, "comparator_offset_pct": 0.3}
TEMPERATURE_ENDS = (-40.0, 125.0)


def launch_far_end(tail):
    """The held code on the lock band again at the end of the temperature range farther from the
    corner's own, from the held state, for VGB's slope with temperature."""
    own = float(env["SIGNOFF_TEMP"])
    other = max(TEMPERATURE_ENDS, key=lambda end: abs(end - own))
    name = f"tail{tail['code']}_{'hot' if other > own else 'cold'}"
    return other, tail_run(tail["band"], tail["code"], tail, temperature=other, name=name)


def vgb_slope(pending, tail):
    from antclk.model import temperature_slope
    other, job = pending
    name = job[0]
    far = tail_state(job)
    log = (run_dir / f"{name}.log").read_text(errors="replace")
    log += (run_dir / f"{name}.out").read_text(errors="replace")
    if f"analysis at TEMP = {other:f}" not in log:
        raise measure.MeasureError(f"{name} did not run at {other:g} C")
    slope = temperature_slope(tail["vgb"][tail["code"]], float(env["SIGNOFF_TEMP"]), far["vgb"],
                              other)
    print(f"{name}_vgb_v = {far['vgb']:.4f}")
    print(f"vgb_mv_per_c = {slope * 1e3:.3f}")
    return slope


def vgb_table(tail):
    """The settled VGB and settling time of each code run on the lock band, as the model's table
    at the corner's temperature."""
    from antclk.model import VgbTable
    codes = sorted(tail["vgb"])
    settles = sorted(tail["settles"])
    if not settles:
        raise measure.MeasureError("no tail run moved VGB, so its settling time is not measured")
    return VgbTable(band=tail["band"], temperature_c=float(env["SIGNOFF_TEMP"]), codes=codes,
                    vgb_v=[float(tail["vgb"][code]) for code in codes], settle_codes=settles,
                    settle_s=[float(tail["settles"][code]) for code in settles])


def model_params(tail, at_middle, band, tuning, fit, pump, filter_fit, thresholds, slope=None,
                 **noise):
    """Params of the model from this corner's measurements.

    tuning maps each measured band to its f(VCTRL) on one grid, already moved
    onto the fit run's points.
    """
    grid = next(iter(tuning.values()))[0]
    bands = sorted(tuning)
    up, down, injected, overlap, window = pump
    r, c1, c2 = filter_fit[:3]
    vlo, vmid, vhi, vgb_low, vgb_high, hold = thresholds
    return Params(
        corner=env["SIGNOFF_CORNER"], temperature_c=float(env["SIGNOFF_TEMP"]), vdd=vdd,
        f_ref=F_REF, ratio=RATIO,
        pump_vctrl_v=[float(v) for v in PUMP_LEVELS], pump_up_a=list(map(float, up)),
        pump_down_a=list(map(float, down)), pump_charge_c=list(map(float, injected)),
        hold_vctrl_v=hold,
        r_ohm=r, c1_f=c1, c2_f=c2, oscillator_input_f=fit["cin"],
        band=band, tuning_vctrl_v=[float(v) for v in grid], tuning_bands=bands,
        tuning_f_hz=[[float(f) for f in tuning[b][1]] for b in bands],
        band_vctrl_v=0.9, band_f_hz=[float(f) for f in at_middle],
        divider_delay_s=fit["delay"], reset_overlap_s=overlap,
        lock_win_delay_s=window, vlo_v=vlo, vmid_v=vmid, vhi_v=vhi,
        vgb_tables=[vgb_table(tail)], vgb_v_per_c=slope,
        vgb_low_v=vgb_low, vgb_high_v=vgb_high,
        **DUTY, **noise)


def model_step(params, lock, settling, transistor):
    """The model on the runs' 0.6 ns step, and its largest departure from each run."""
    cycles = max(settling.size, transistor.size)
    trajectory = step_response(params, lock, PHASE_STEP, cycles)
    np.savetxt(run_dir / "model.csv",
               np.column_stack([np.arange(cycles) * REF_PERIOD, trajectory]),
               header="time_after_step_s,fb_minus_ref_s", delimiter=",", comments="")
    errors = [departure_pct(trajectory, run, PHASE_STEP) for run in (settling, transistor)]
    print(f"model_error_settling_pct = {errors[0]:.2f}")
    print(f"model_error_transistor_pct = {errors[1]:.2f}")
    print(f"model_error_pct = {max(errors):.2f}")


# Settling run

def phase_model(model, first_fb):
    """Behavioural oscillator and dividers fitted at this corner.

    The node dev is f(VCTRL) / (32 f_ref) - 1, and adv integrates it into a
    1 nF capacitor, so adv's voltage is FB's time advance in ns. FB is a
    tanh-shaped clock with the measured 20 to 80 % rise time. It follows the
    advance that the tank had one divider latency earlier, taken to first
    order as adv minus the latency times dev.
    """
    vctrl, deviation = model["vctrl"], model["f"] / F_TARGET - 1
    slope_low = (deviation[1] - deviation[0]) / (vctrl[1] - vctrl[0])
    slope_high = (deviation[-1] - deviation[-2]) / (vctrl[-1] - vctrl[-2])
    # straight ends so that a large excursion keeps a gain of the right sign
    table = [(0.0, deviation[0] - slope_low * vctrl[0])]
    table += list(zip(vctrl, deviation))
    table += [(vdd, deviation[-1] + slope_high * (vdd - vctrl[-1]))]
    points = ", ".join(f"{v:.4f}, {d:.6e}" for v, d in table)
    width = model["fb_rise"] * F_REF / 0.2206
    phase = (first_fb * F_REF) % 1
    return "\n".join([
        ".subckt phase_model VCTRL FB VSS",
        f"cin VCTRL VSS {model['cin']:.4e}",
        f"bdev dev VSS v = pwl(v(VCTRL), {points})",
        "bfreq VSS adv i = v(dev)",
        "cadv adv VSS 1n",
        "radv adv VSS 1e15",
        f"bfb FB VSS v = {half:g} * (1 + tanh(sin(2 * pi * ({F_REF:g} * time"
        f" + {F_REF * 1e-9:g} * (v(adv) - {model['delay'] * 1e9:.4f} * v(dev)) - {phase:.6f}))"
        f" / {width:.5f}))",
        ".ends phase_model",
    ])


def detector_reset(pfd):
    """Both detector flip-flops and the reference watch reset and disarmed.

    An armed flop whose clock input starts high (FB does, after the divider's
    preset) fires at once, so the arming node starts low. A watch stage left
    set would hold the detector in reset until REF first falls.
    """
    return [f"v({pfd}.{flop}.{node})={value:g}"
            for flop in ("xup", "xdn", "xlow1", "xlow2", "xhigh1", "xhigh2")
            for node, value in (("y", vdd), ("x", 0))]


def settling_bench(name, model, lock, ref_first_edge, stop):
    """The loop's path on transistors, the oscillator and dividers as the phase model."""
    lines = [
        phase_model(model, SETTLING_FIRST_FB),
        *supplies("en_bias"),
        "vhold_vctrl hold_vctrl 0 0",
        *clock_source("ref", "ref_in", clock(ref_first_edge, stop, REF_PERIOD, vdd)),
        "xloop vdd vss ref_in fb vctrl en_bias hold_vctrl clk62 lock_win vlo vmid vhi "
        "ib_vco ib_env ib_div4 ib_div2 ib_c2c ib_buf ib_dac ib_det loop_path",
        "xosc vctrl fb vss phase_model",
        "cclk62 clk62 0 20f",
    ]
    # the bias outputs of the blocks that the phase model stands for end in mirror inputs
    lines += bias_loads_except(("ib_cp", "ib_mon"))
    # the filter charged to the lock VCTRL and the detector reset
    reset = " ".join(detector_reset("xloop.xpfd"))
    lines.append(f".ic v(vctrl)={lock:.5f} v(xloop.xfilter.zero)={lock:.5f} v(xosc.adv)=0 {reset}")
    lines.append(transient(stop, SETTLING_STEP))
    return launch(name, deck(name, "\n".join(lines)),
                  ["v(ref_in)", "v(xloop.ref)", "v(fb)", "v(vctrl)"])


def reference_delay(model, lock):
    """REF_IN to REF through ref_buf, with the detector as its load."""
    times, values, _ = finish(settling_bench("reference_delay", model, lock, 2e-9, 12e-9))
    ref_in = measure.crossings(times, values["v(ref_in)"], half)
    ref = measure.crossings(times, values["v(xloop.ref)"], half)
    return float(np.median(measure.edge_offsets(ref_in, ref, REF_PERIOD)))


def settling_run(model, lock, ref_delay):
    """REF 0.6 ns behind FB from the first edge, then at least 1.5 us of settling."""
    ref_edge = SETTLING_FIRST_FB + PHASE_STEP
    return settling_bench("settling", model, lock, ref_edge - ref_delay, SETTLING_RUN)


def settling_figures(job):
    times, values, elapsed = finish(job)
    ref = measure.crossings(times, values["v(xloop.ref)"], half)
    fb = measure.crossings(times, values["v(fb)"], half)
    offsets = measure.edge_offsets(ref, fb, REF_PERIOD)
    phase_error = measure.worst_offset(offsets, SETTLED_CYCLES)
    start_error = abs(offsets[0])
    measure.require_finite(phase_error=phase_error, start_error=start_error)
    np.savetxt(run_dir / "settling.csv",
               np.column_stack([ref - ref[0], offsets, np.interp(ref, times, values["v(vctrl)"])]),
               header="time_after_step_s,fb_minus_ref_s,vctrl_v", delimiter=",", comments="")
    print(f"phase_error_ps = {phase_error * 1e12:.2f}")
    print(f"start_error_ps = {start_error * 1e12:.2f}")
    print(f"settling_vctrl_end_v = {values['v(vctrl)'][-1]:.4f}")
    report_cost("settling", times, elapsed)
    return offsets


# Transistor run

# The TSPC stages count down on their clocks' rising edges (CK1 is CK inverted)
# and start here in the evaluate phase, so each stage's X and Y nodes must agree
# with its output or the stage flips at release. This state is FB just risen;
# the next FB edge comes eight CK periods later.
TSPC_STATE = {"q1b": 0, "x1": 0, "y1": 1, "q2b": 0, "x2": 0, "y2": 1, "q3b": 1, "x3": 0, "y3": 0}


def transistor_bench(name, band, itail, lock, model, kick, ref_first_edge, stop, gates=None,
                     vectors=(), vctrl_start=None):
    """Every block on transistors, from the oscillator's settled state at the lock VCTRL.

    The filter is charged to the lock VCTRL, the envelope loop's nodes start at
    the values of the open-loop run, the divider starts just after an FB edge,
    and a short current kick puts the tank at its settled swing.
    """
    lines = [
        *supplies("en_bias", "en"),
        "vhold_vctrl hold_vctrl 0 0",
        "vhold_vgb hold_vgb 0 0",
        "vchop chop 0 0",
        *band_sources(band),
        *code_sources(itail),
        "xpll vdd vss ref_in outp outn en_bias band3 band2 band1 band0 itail3 itail2 itail1 itail0 "
        "hold_vctrl hold_vgb en d5 d4 d3 d2 d1 d0 chop clk62 fb lock_win vlo vmid vhi "
        "vgb_lo vgb_hi cmp track4 track3 track2 track1 track0 track_set pll",
        *track_sources(),
        "coutp outp 0 200f",
        "coutn outn 0 200f",
        "cclk62 clk62 0 20f",
        f"ikick xpll.xclock.tn xpll.xclock.tp "
        f"pulse(0 {kick / KICK_WIDTH:.5e} 0 1p 1p {KICK_WIDTH:g} 1)",
    ]
    if ref_first_edge is None:
        lines.append("vref ref_in 0 0")
    else:
        lines += clock_source("ref", "ref_in", clock(ref_first_edge, stop, REF_PERIOD, vdd))
    state = model["state"]
    vctrl_start = lock if vctrl_start is None else vctrl_start
    initial = [f"v(xpll.vctrl)={vctrl_start:.5f}", f"v(xpll.xloop.xfilter.zero)={lock:.5f}"]
    initial += [f"v(xpll.{node})={value:.5f}" for node, value in state.items()]
    initial += [f"v(xpll.{node})={value:.5f}" for node, value in (gates or {}).items()]
    initial += detector_reset("xpll.xloop.xpfd")
    initial += [f"v(xpll.xclock.xdiv.xtspc.{node})={vdd * high:g}"
                for node, high in TSPC_STATE.items()]
    lines.append(".ic " + " ".join(initial))
    lines.append(transient(stop, TRANSISTOR_STEP))
    vectors = ["v(xpll.xclock.tp)", "v(xpll.xclock.tn)", "v(fb)", "v(xpll.xloop.ref)",
               "v(xpll.vctrl)", "i(vdd)", *vectors]
    return launch(name, deck(name, "\n".join(lines)), vectors)


def tank_capacitance(frequency):
    """Differential tank capacitance against the coil's 2 nH."""
    return 1 / (2e-9 * (2 * np.pi * frequency) ** 2)


def start(band, itail, lock, model):
    """The kick, the coupled gates' start and FB's first edge.

    A short run scales the kick from the tank's first nanosecond. It also shows
    how far the kick and the swing's onset move the average of each gate that
    is AC-coupled to the tank (varactors and pair): the gates return to their
    bias only over nanoseconds to tens of nanoseconds, so they start that much
    away from the fit run's settled averages. Left uncorrected, the pair's
    gates start 8 mV low at ss, the tail node follows them, and its step
    through the tail device's overlap pulls VGB 4 mV down, which leaves the
    swing 1.5 % short at the step. A second run, where the reference stays
    low, gives FB's first edge and the jump that the swing's onset puts on
    VCTRL through the varactors (9 mV at ss, about 1.1 MHz). VCTRL starts that
    much below the lock point, where the filter's zero node stays.
    """
    kick = model["swing"] * tank_capacitance(model["f_warmup"])
    gate_vectors = [f"v(xpll.{gate})" for gate in COUPLED_GATES]
    times, values, _ = finish(transistor_bench("kick", band, itail, lock, model, kick, None,
                                               GATE_READ[1], vectors=gate_vectors))
    tank = values["v(xpll.xclock.tp)"] - values["v(xpll.xclock.tn)"]
    kick *= model["swing"] / measure.peak_amplitude(times, tank, *KICK_READ)
    gates = {}
    for gate, settled in model["gates"].items():
        wave = values[f"v(xpll.{gate})"]
        gates[gate] = settled - (measure.average(times, wave, *GATE_READ) - wave[0])

    times, values, elapsed = finish(transistor_bench("prestep", band, itail, lock, model, kick,
                                                     None, PRESTEP_RUN, gates))
    report_cost("prestep", times, elapsed)
    fb = measure.crossings(times, values["v(fb)"], half)
    if fb.size == 0 or fb[0] < FIRST_FB_EARLIEST:
        raise measure.MeasureError(f"the divider's first FB edge is not after "
                                   f"{FIRST_FB_EARLIEST * 1e9:g} ns: {fb}")

    # VCTRL's jump before the first FB edge, taken off its start
    vctrl = values["v(xpll.vctrl)"]
    jump = measure.average(times, vctrl, *GATE_READ) - vctrl[0]
    print(f"start_vctrl_jump_mv = {jump * 1e3:.2f}")
    return kick, gates, float(fb[0]), lock - jump


def transistor_figures(job, model, lock, first_fb):
    times, values, elapsed = finish(job)
    tank = values["v(xpll.xclock.tp)"] - values["v(xpll.xclock.tn)"]
    cycles = measure.crossings(times, tank, 0.0)
    ref = measure.crossings(times, values["v(xpll.xloop.ref)"], half)
    fb = measure.crossings(times, values["v(fb)"], half)
    fb = fb[fb > first_fb - REF_PERIOD / 2]

    # the oscillator at the step against the open-loop run
    before = (first_fb - 3e-9, first_fb)
    frequency = measure.frequency(cycles[(cycles > before[0]) & (cycles < before[1])])
    swing = measure.peak_amplitude(times, tank, *before)
    frequency_error = frequency - np.interp(lock, model["vctrl"], model["f"])
    swing_error = swing / model["swing"] - 1
    print(f"step_frequency_error_mhz = {frequency_error / 1e6:.3f}")
    print(f"step_swing_error_pct = {swing_error * 100:.3f}")

    offsets = measure.edge_offsets(ref, fb, REF_PERIOD)
    counts = measure.cycle_counts(cycles, fb[:TRANSISTOR_CYCLES + 1])
    correction = measure.correction_pct(offsets, TRANSISTOR_CYCLES)
    power = measure.mean_power(times, -values["i(vdd)"], vdd, ref[0], ref[TRANSISTOR_CYCLES])
    np.savetxt(run_dir / "transistor.csv",
               np.column_stack([ref - ref[0], offsets,
                                np.interp(ref, times, values["v(xpll.vctrl)"])]),
               header="time_after_step_s,fb_minus_ref_s,vctrl_v", delimiter=",", comments="")
    print(f"count_error = {measure.count_error(counts, RATIO)}")
    print(f"transistor_start_error_ps = {abs(offsets[0]) * 1e12:.2f}")
    print(f"correction_pct = {correction:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    report_cost("transistor", times, elapsed)
    if abs(frequency_error) > MAX_STEP_FREQUENCY_ERROR or abs(swing_error) > MAX_STEP_SWING_ERROR:
        raise measure.MeasureError("the transistor run did not start in the open-loop run's state")
    return offsets[:TRANSISTOR_CYCLES + 1]


def corner_environment():
    """The corner's files and settings, for a run of this script outside signoff."""
    names = [name for name in env if name.startswith("SIGNOFF_")] + ["SPICE_USERINIT_DIR"]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).read_text().strip():
            raise measure.MeasureError(f"{env[name]} is empty")
    (run_dir / "environment").write_text("".join(f"{name}={env[name]}\n" for name in names
                                                 if name in env))
    print("environment_written = 1")


def measured_model(tail, at_middle, band, model, pump_pending, thresholds):
    pump = pump_currents(pump_pending)
    filter_fit = filter_values()
    print(f"model_reset_overlap_ps = {pump[3] * 1e12:.1f}")
    return model_params(tail, at_middle, band, {band: (model["vctrl"], model["f"])}, model,
                        pump, filter_fit, thresholds)


def preset_and_fit():
    # the pump's runs and the monitors' operating point beside the band run and the tail runs
    pump_pending = pump_bench()
    band_job = launch_band_run()
    thresholds = monitor_thresholds()
    band, tail, at_middle, curves, warmup_vctrl = lock_band_and_code(band_job, thresholds)
    itail = tail["code"]
    print(f"preset_itail = {itail}")
    print(f"preset_itail_in_window = {int(tail['in_window'])}")
    print(f"preset_vgb_v = {tail['vgb'][itail]:.3f}")

    model = fit(band, itail, warmup_vctrl, tail)
    lock, kvco = lock_point(model["vctrl"], model["f"])
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {lock:.4f}")
    print(f"preset_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"model_vctrl_capacitance_pf = {model['cin'] * 1e12:.3f}")
    print(f"model_divider_delay_ps = {model['delay'] * 1e12:.1f}")
    print(f"model_fb_rise_ps = {model['fb_rise'] * 1e12:.1f}")
    print(f"open_loop_swing_v = {model['swing']:.4f}")
    print(f"fit_warmup_vctrl_v = {warmup_vctrl:.4f}")
    print(f"fit_warmup_frequency_ghz = {model['f_warmup'] / 1e9:.5f}")
    for node, value in model["state"].items():
        print(f"open_loop_{node.split('.')[-1]}_v = {value:.4f}")
    return itail, tail, band, at_middle, model, lock, kvco, pump_pending, thresholds
def split_runs():
    """The settling run and ten cycles on transistors, and the model on the same step."""
    itail, tail, band, at_middle, model, lock, _, pump_pending, thresholds = preset_and_fit()
    params = measured_model(tail, at_middle, band, model, pump_pending, thresholds)
    ref_delay = reference_delay(model, lock)
    print(f"ref_buffer_delay_ps = {ref_delay * 1e12:.1f}")
    settling = settling_run(model, lock, ref_delay)

    kick, gates, first_fb, vctrl_start = start(band, itail, lock, model)
    ref_edge = first_fb + PHASE_STEP
    stop = ref_edge + TRANSISTOR_CYCLES * REF_PERIOD + 1e-9
    transistor = transistor_bench("transistor", band, itail, lock, model, kick,
                                  ref_edge - ref_delay, stop, gates, vctrl_start=vctrl_start)

    settling_offsets = settling_figures(settling)
    transistor_offsets = transistor_figures(transistor, model, lock, first_fb)
    model_step(params, lock, settling_offsets, transistor_offsets)


# The whole loop on transistors, outside CI: 0.8 us at the nominal 110 MHz/V, longer in
# proportion where the measured gain is lower
FULL_CYCLES = 100
NOMINAL_KVCO = 110e6


def full_run():
    itail, tail, band, at_middle, model, lock, kvco, pump_pending, thresholds = preset_and_fit()
    params = measured_model(tail, at_middle, band, model, pump_pending, thresholds)
    ref_delay = reference_delay(model, lock)
    cycles = int(np.ceil(FULL_CYCLES * max(1.0, NOMINAL_KVCO / kvco)))
    kick, gates, first_fb, vctrl_start = start(band, itail, lock, model)
    ref_edge = first_fb + PHASE_STEP
    stop = ref_edge + cycles * REF_PERIOD + 1e-9
    times, values, elapsed = finish(transistor_bench("full", band, itail, lock, model, kick,
                                                     ref_edge - ref_delay, stop, gates,
                                                     vctrl_start=vctrl_start))
    tank = values["v(xpll.xclock.tp)"] - values["v(xpll.xclock.tn)"]
    ref = measure.crossings(times, values["v(xpll.xloop.ref)"], half)
    fb = measure.crossings(times, values["v(fb)"], half)
    fb = fb[fb > first_fb - REF_PERIOD / 2]
    offsets = measure.edge_offsets(ref, fb, REF_PERIOD)
    counts = measure.cycle_counts(measure.crossings(times, tank, 0.0), fb[:cycles + 1])
    np.savetxt(run_dir / "full.csv",
               np.column_stack([ref - ref[0], offsets,
                                np.interp(ref, times, values["v(xpll.vctrl)"])]),
               header="time_after_step_s,fb_minus_ref_s,vctrl_v", delimiter=",", comments="")
    trajectory = step_response(params, lock, PHASE_STEP, offsets.size)
    np.savetxt(run_dir / "model.csv",
               np.column_stack([np.arange(offsets.size) * REF_PERIOD, trajectory]),
               header="time_after_step_s,fb_minus_ref_s", delimiter=",", comments="")
    print(f"full_cycles = {offsets.size}")
    print(f"full_start_error_ps = {abs(offsets[0]) * 1e12:.2f}")
    print(f"full_phase_error_ps = {measure.worst_offset(offsets, SETTLED_CYCLES) * 1e12:.2f}")
    print(f"full_count_error = {measure.count_error(counts, RATIO)}")
    print(f"full_correction_pct = {measure.correction_pct(offsets, TRANSISTOR_CYCLES):.2f}")
    power = measure.mean_power(times, -values["i(vdd)"], vdd, ref[0], ref[-1])
    print(f"full_power_mw = {power * 1e3:.3f}")
    print(f"full_model_error_pct = {departure_pct(trajectory, offsets, PHASE_STEP):.2f}")
    report_cost("full", times, elapsed)


RUNS = {"split": split_runs, "setup": corner_environment, "full": full_run}


if __name__ == "__main__":
    run_bench("loop", lambda: RUNS[sys.argv[1] if len(sys.argv) > 1 else "split"](),
              (*BENCH_ERRORS, ParamsError))

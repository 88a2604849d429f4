#!/usr/bin/env python3
"""The model of antclk at one corner, fed by its blocks measured at that corner."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from antclk import measure, model  # noqa: E402
from antclk.model import ParamsError  # noqa: E402

NOISE_SWEEP = "dec 10 1k 10g"
PUMP_SENSE = 1e3
# The jitter rows are stated at the slow corner alone, and the oscillator's estimate costs about
# seven minutes, so the other corners leave it out.
JITTER_CORNERS = ("ss",)
REFERENCE_STEP = 2e-12
REFERENCE_RUN = 12e-9
REFERENCE_RAMP = 10e-9

run_dir = loop.run_dir
vdd, half = loop.vdd, loop.half


# Oscillator

def moved_onto(fit_vctrl, fit_f, curve):
    """The short-dwell curve moved onto the fit run's points, which replace it where they reach."""
    offset = float(np.mean(fit_f - np.interp(fit_vctrl, loop.TUNING_GRID, curve)))
    moved = curve + offset
    inside = (loop.TUNING_GRID >= fit_vctrl[0]) & (loop.TUNING_GRID <= fit_vctrl[-1])
    moved[inside] = np.interp(loop.TUNING_GRID[inside], fit_vctrl, fit_f)
    return moved, offset


# Noise of the pump, the filter and the reference path

def pump_noise(vctrl):
    """The pump's output current noise with both switches on at the lock VCTRL."""
    body = "\n".join([
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"ven_bias en_bias 0 {vdd:g}",
        "vhold_vctrl hold_vctrl 0 0",
        f"vup up 0 {vdd:g}", "vupb upb 0 0", f"vdn dn 0 {vdd:g}", "vdnb dnb 0 0",
        "xbias vdd vss en_bias " + " ".join(loop.BIAS_OUTPUTS) + " bias",
        "xcp vdd vss up upb dn dnb vctrl ib_cp hold_vctrl cp",
        "cw_vctrl vctrl 0 15f",
        f"vsense sense 0 dc {vctrl:.4f} ac 1",
        # the sense resistor is silent, so VCTRL's noise is the pump's current through it
        f"rsense vctrl sense {PUMP_SENSE:g} noisy=0",
        *loop.bias_loads(loop.BIAS_OUTPUTS[1:]),
        ".control",
        f"noise v(vctrl) vsense {NOISE_SWEEP}",
        "setplot noise1",
        f"wrdata {run_dir / 'pump_noise.dat'} onoise_spectrum",
        ".endc",
    ])
    return noise_run("pump_noise", body, lambda density: density / PUMP_SENSE ** 2)


def reference_noise():
    """Timing noise of REF: ref_buf's first inverter output noise over its slew at the crossing.

    The first run finds REF_IN's trip point on a slow ramp and the
    inverter's slew on real edges; the second takes .noise with REF_IN held
    at the trip point. A DC sweep does not serve: ref_buf's toggling flop
    has no steady state, and at ff its solution jumped so that the first
    inverter's output crossed half the supply 22 times.
    """
    # The detector loads REF. Its lock-window ramp is left unbiased (a diode on its input),
    # because the bias block's start-up slowed the trip-point search several times over.
    load = [*loop.bias_loads(["ib_cp"]),
            "xpfd vdd vss ref fb clk62 up upb dn dnb lock_win ib_cp pfd", "vfb fb 0 0",
            "cw_ref ref 0 10f", "cw_clk62 clk62 0 40f",
            "cw_up up 0 5f", "cw_upb upb 0 5f", "cw_dn dn 0 5f", "cw_dnb dnb 0 5f"]
    # 0.3 to 0.7 of the supply in 10 ns: 0.07 V/ns, so the first inverter's few tens of
    # picoseconds of delay put its crossing within about 2 mV of the static trip point
    ramp = loop.pwl([(0.0, 0.3 * vdd), (REFERENCE_RAMP, 0.7 * vdd)])
    clock = loop.pwl(loop.clock(2e-9, REFERENCE_RUN, loop.REF_PERIOD, vdd))
    trip_file, edge_file = run_dir / "reference_trip.dat", run_dir / "reference_tran.dat"
    for name, source, stop, saved in (("reference_trip", ramp, REFERENCE_RAMP, trip_file),
                                      ("reference_edge", clock, REFERENCE_RUN, edge_file)):
        saved.unlink(missing_ok=True)
        body = "\n".join([
            f"vdd vdd 0 {vdd:g}",
            "vss vss 0 0",
            f"vref ref_src 0 dc 0 {source}",
            "rref ref_src ref_in 50",
            "xref vdd vss ref_in ref clk62 ref_buf",
            *load,
            ".control",
            f"tran {REFERENCE_STEP:g} {stop:g} 0 {REFERENCE_STEP:g}",
            f"wrdata {saved} v(ref_in) v(xref.ref_n)",
            ".endc",
        ])
        loop.finish_levels(loop.launch(name, loop.deck(name, body), []), [])
    times, values = measure.read_wrdata(trip_file, ["v(ref_in)", "v(xref.ref_n)"])
    trips = measure.crossings(times, values["v(xref.ref_n)"], half, "fall")
    if trips.size != 1:
        raise measure.MeasureError(f"ref_buf's first inverter crosses {trips.size} times "
                                   "on the slow ramp")
    trip = float(np.interp(trips[0], times, values["v(ref_in)"]))
    print(f"reference_trip_v = {trip:.4f}")
    times, values = measure.read_wrdata(edge_file, ["v(ref_in)", "v(xref.ref_n)"])
    wave = values["v(xref.ref_n)"]
    falls = measure.crossings(times, wave, half, "fall")
    if falls.size == 0:
        raise measure.MeasureError("REF_IN's edges do not switch ref_buf")
    slopes = np.gradient(wave, times)
    slew = float(np.median(np.abs(np.interp(falls, times, slopes))))

    body = "\n".join([
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"vref ref_src 0 dc {trip:.6f} ac 1",
        "rref ref_src ref_in 50",
        "xref vdd vss ref_in ref clk62 ref_buf",
        *load,
        ".control",
        f"noise v(xref.ref_n) vref {NOISE_SWEEP}",
        "setplot noise1",
        f"wrdata {run_dir / 'reference_noise.dat'} onoise_spectrum",
        ".endc",
    ])
    frequency, density = noise_run("reference_noise", body, lambda density: density)
    print(f"reference_slew_v_per_ns = {slew * 1e-9:.2f}")
    return frequency, model.sampled_timing_density(frequency, density, slew, loop.F_REF)


def noise_run(name, body, scale):
    (run_dir / f"{name}.dat").unlink(missing_ok=True)
    loop.finish_levels(loop.launch(name, loop.deck(name, body, "sparse"), []), [])
    frequency, values = measure.read_wrdata(run_dir / f"{name}.dat", ["onoise_spectrum"])
    return frequency, scale(values["onoise_spectrum"] ** 2)


def oscillator_noise(held, band, itail, vctrl):
    """The oscillator's phase noise near the lock point, from the impulse sensitivity and .noise.

    The estimate starts from the held tail code's settled state at the sweep's lock VCTRL, so
    that it runs beside the fit, and writes its decks into a folder of its own.
    """
    if loop.env["SIGNOFF_CORNER"] not in JITTER_CORNERS:
        return None
    from antclk import noise
    prefix = "xclock.xvco."
    state = {node[len(prefix):]: value for node, value in held["state"].items()}
    point = noise.OperatingPoint(band, itail, vctrl, state, held["swing"])
    result = noise.oscillator_phase_noise(run_dir / "oscillator_noise", loop.env["SIGNOFF_HEADER"],
                                          loop.env["SIGNOFF_NETLIST"], point, vdd)
    for name, (steps, seconds) in result.cost.items():
        if name != "noise":
            report_sweep_cost(f"oscillator_{name}", steps, seconds)
    print(f"oscillator_pn_1mhz_dbc = {result.at(1e6):.2f}")
    return result.offsets, result.total


def on_grid(grid, frequency, density):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


# Figures

def report_sweep_cost(name, steps, elapsed):
    print(f"{name}_steps = {steps}")
    print(f"{name}_ms_per_step = {elapsed * 1e3 / steps:.3f}")


def main(for_params=False):
    """The model's figures; for_params adds what only `make params` reads: VGB's slope with
    temperature and the noise of the pump and the reference path at every corner."""
    pump_pending = loop.pump_bench()
    band_job = loop.launch_band_run()
    thresholds = loop.monitor_thresholds()
    band, tail, at_middle, curves, coarse_lock = loop.lock_band_and_code(band_job, thresholds)
    itail = tail["code"]
    print(f"itail = {itail}")
    print(f"itail_in_window = {int(tail['in_window'])}")
    fit_job = loop.launch_fit(band, itail, coarse_lock, tail)
    far_end = loop.launch_far_end(tail) if for_params else None
    oscillator = oscillator_noise(tail, band, itail, coarse_lock)
    fit = loop.finish_fit(*fit_job)
    slope = loop.vgb_slope(far_end, tail) if for_params else None

    # every curve moved onto the fit run's points around the lock
    moved, offset = moved_onto(fit["vctrl"], fit["f"], curves[band])
    tuning = {b: (loop.TUNING_GRID, moved if b == band else curve + offset)
              for b, curve in curves.items()}
    lock, _ = loop.lock_point(fit["vctrl"], fit["f"])

    pump = loop.pump_currents(pump_pending)
    filter_fit = loop.filter_values()

    # The jitter rows read the noise at the slow corner alone.
    noise = {}
    if for_params or loop.env["SIGNOFF_CORNER"] in JITTER_CORNERS:
        grid = np.logspace(3, 9, 61)
        noise["noise_frequency_hz"] = [float(f) for f in grid]
        for name, (frequency, density) in {
                "pump_noise_a2_hz": pump_noise(lock),
                "filter_noise_v2_hz": filter_fit[3:],
                "reference_noise_s2_hz": reference_noise()}.items():
            noise[name] = [float(d) for d in on_grid(grid, frequency, density)]
    if oscillator is not None:
        # dBc/Hz is interpolated on a logarithmic frequency scale as it stands
        offsets, dbc = oscillator
        noise["oscillator_noise_dbc_hz"] = [
            float(d) for d in np.interp(np.log(grid), np.log(offsets), dbc)]

    params = loop.model_params(tail, at_middle, band, tuning, fit, pump, filter_fit, thresholds,
                               slope, **noise)
    params.save(run_dir / "params.toml",
                f"Parameters of the antclk model at {params.corner}, written by benches/model.py\n"
                f"(bench model) from its own block runs at that corner; `make params` copies\n"
                f"them into tests/cases.")

    icp, kvco, vctrl = model.loop_figures(params)
    print(f"band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"icp_up_ua = {params.pump_currents(vctrl)[0] * 1e6:.2f}")
    print(f"icp_down_ua = {params.pump_currents(vctrl)[1] * 1e6:.2f}")
    print(f"icp_r_v = {icp * params.r_ohm:.4f}")
    print(f"r_kohm = {params.r_ohm / 1e3:.3f}")
    print(f"c1_pf = {params.c1_f * 1e12:.3f}")
    print(f"c2_pf = {params.c2_f * 1e12:.4f}")
    print(f"vctrl_capacitance_pf = {params.oscillator_input_f * 1e12:.4f}")
    print(f"divider_delay_ps = {params.divider_delay_s * 1e12:.1f}")
    print(f"reset_overlap_ps = {params.reset_overlap_s * 1e12:.1f}")
    print(f"band_step_mhz = {abs(np.mean(np.diff(params.band_f_hz))) / 1e6:.2f}")

    # a loop that never locks is a result, not a failed simulation, so it prints no lock_us
    result = model.lock_time_us(params)
    print(f"lock_band = {result.band}")
    print(f"lock_itail = {result.itail}")
    print(f"lock_itail_in_window = {int(result.itail_in_window)}")
    if result.cal_fail or not math.isfinite(result.lock_us):
        print(f"the model does not lock from reset: {result}", file=sys.stderr)
    else:
        print(f"lock_us = {result.lock_us:.3f}")

    # the rows judge every value printed, so the band that the search keeps is judged too
    for loop_band in sorted({band, result.band}):
        icp, kvco, vctrl = model.loop_figures(params, band=loop_band)
        print(f"band{loop_band}_lock_vctrl_v = {vctrl:.4f}")
        print(f"band{loop_band}_kvco_mhz_per_v = {kvco / 1e6:.2f}")
        print(f"bw_mhz = {model.bandwidth_hz(params, band=loop_band) / 1e6:.3f}")
        print(f"pm_deg = {model.phase_margin_deg(params, band=loop_band):.2f}")
        try:
            jitter, shares = model.jitter_s(params, band=loop_band)
        except ValueError as missing:
            print(f"jitter not estimated: {missing}", file=sys.stderr)
            continue
        print(f"jitter_ps = {jitter * 1e12:.3f}")
        for name, share in shares.items():
            print(f"band{loop_band}_jitter_{name}_pct = {share * 100:.1f}")


RUNS = {"figures": main, "params": lambda: main(for_params=True), "setup": loop.corner_environment}


if __name__ == "__main__":
    try:
        RUNS[sys.argv[1] if len(sys.argv) > 1 else "figures"]()
    except (measure.MeasureError, ParamsError, KeyError, IndexError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

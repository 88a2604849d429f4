"""The corner's settings, deck text and ngspice runs that the command benches share."""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from antclk import measure, slots  # noqa: E402

LEVELS = ("spice/vco.spice", "spice/divider.spice", "spice/output.spice", "spice/pll.spice",
          "spice/loads.spice")
F_REF = 125e6
REF_PERIOD = 1 / F_REF
EDGE = 100e-12
# the duty corrector's code at reset
DUTY_CODE = 32
TRACK_BITS = 5
TRACK_CENTRE = 16
TAIL_BITS = 4
# the tail code that the tracker holds on each corner's lock band (the loop and start benches);
# benches start their tail runs there, and a wrong guess costs more runs
HELD_CODE = {"tt": 5, "ss": 10, "ff": 1}
BIAS_OUTPUTS = ("ib_cp", "ib_vco", "ib_env", "ib_div4", "ib_div2", "ib_c2c", "ib_buf", "ib_dac",
                "ib_det", "ib_mon")
BENCH_ERRORS = (measure.MeasureError, KeyError, IndexError, ValueError)

env = os.environ
run_dir = Path(env["SIGNOFF_DIR"])
vdd = float(env["SIGNOFF_VDD"])
half = vdd / 2


# Values and waveforms

def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def level(bit):
    return f"{vdd * bit:g}"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def steps(start, dwell, values):
    """PWL points that hold each value for dwell, starting at start."""
    points = [(0.0, values[0])]
    for k, value in enumerate(values[1:], start=1):
        t = start + k * dwell
        points += [(t, values[k - 1]), (t + EDGE, value)]
    return points


def clock(first_edge, stop, period, high):
    """Square wave with 100 ps edges whose rising midpoints fall at first_edge + k * period."""
    starts = []
    t = first_edge - EDGE / 2
    while t < stop:
        starts.append(t)
        t += period
    return square(starts, period, high)


def clock_at(edges, period, high):
    """Square wave with 100 ps edges, rising midpoints at the given times, half a period high."""
    return square([edge - EDGE / 2 for edge in edges], period, high)


def square(starts, period, high):
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + EDGE, high),
                   (start + period / 2, high), (start + period / 2 + EDGE, 0.0)]
    return points


# Deck lines

def supplies(*enables):
    return [f"vdd vdd 0 {vdd:g}", "vss vss 0 0"] + [f"v{name} {name} 0 {vdd:g}" for name in enables]


def clock_source(name, node, points):
    """A clock from a 50 ohm source."""
    return [f"v{name} {name}_src 0 {pwl(points)}", f"r{name} {name}_src {node} 50"]


def gate_bias_hold(release):
    """HOLD_VGB high from the start, released at release."""
    return f"vhold hold_vgb 0 {pwl([(0, vdd), (release, vdd), (release + EDGE, 0)])}"


def forced_vctrl(source, probe=False):
    """VCTRL forced through 200 ohm onto the loop filter.

    The probe, a zero-volt source, reads the current into the oscillator's VCTRL pin.
    """
    lines = [f"vctrl vctrl_source 0 {source}", "rvctrl vctrl_source vctrl 200",
             "xfilter vctrl vss loop_filter"]
    if probe:
        lines.append("vvctrl_probe vctrl vctrl_osc 0")
    return lines


def band_sources(band):
    return [f"vband{bit} band{bit} 0 {level(value)}"
            for bit, value in zip((3, 2, 1, 0), bits(band, 4))]


def duty_sources(code=DUTY_CODE):
    return [f"vd{bit} d{bit} 0 {level(value)}"
            for bit, value in zip(range(5, -1, -1), bits(code, 6))]


def track_sources(code=TRACK_CENTRE):
    """TRACK at its centre code with the filter bypassed, as the logic holds it until lock."""
    return [f"vtrack{bit} track{bit} 0 {level(value)}"
            for bit, value in zip(reversed(range(TRACK_BITS)), bits(code, TRACK_BITS))] + [
        f"vtrack_set track_set 0 {level(1)}"]


def code_sources(itail):
    """The logic's outputs held at the tail code and the duty code at reset."""
    tail = zip(reversed(range(TAIL_BITS)), bits(itail, TAIL_BITS))
    return [f"vitail{bit} itail{bit} 0 {level(value)}" for bit, value in tail] + duty_sources()


def bias(enable):
    return f"xbias vdd vss {enable} {' '.join(BIAS_OUTPUTS)} bias"


def bias_loads(outputs):
    """Mirror inputs on the bias outputs of blocks that a deck leaves out."""
    return [f"xload_{output} {output} {output} vss vss sky130_fd_pr__nfet_01v8 "
            "l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58" for output in outputs]


def bias_loads_except(used):
    return bias_loads([output for output in BIAS_OUTPUTS if output not in used])


def clock_path(vctrl="vctrl", enable="en", fb_input="hd_inv_2", resistors=True):
    """Bias and clock path, the detector's FB input inverter, the FB wire and the output loads.

    The pump's and monitor's bias outputs end in 30 kohm unless the caller
    loads them itself.
    """
    lines = [
        bias(enable),
        f"xclock vdd vss {vctrl} band3 band2 band1 band0 itail3 itail2 itail1 itail0 hold_vgb "
        "clk vgb_lo vgb_hi en d5 d4 d3 d2 d1 d0 chop cmp outp outn fb "
        "ib_vco ib_env ib_div4 ib_div2 ib_c2c ib_buf ib_dac ib_det track4 track3 track2 track1 track0 "
        "track_set clock_path",
        *track_sources(),
        f"xfbin fb vss vss vdd vdd fb_n {fb_input}",
        "cfb fb 0 25f",
        "coutp outp 0 200f",
        "coutn outn 0 200f",
    ]
    if resistors:
        lines += ["rcp ib_cp vss 30k", "rmon ib_mon vss 30k"]
    return lines


def oscillator_loads(vctrl="vctrl", enable="en"):
    """Bias and the oscillator with its next stages, for decks that need no FB.

    Instance and node names follow clock_path, so probes such as xclock.tp and
    xclock.xvco.vgb read the same nodes in both.
    """
    return [
        bias(enable),
        f"xclock vdd vss {vctrl} band3 band2 band1 band0 itail3 itail2 itail1 itail0 hold_vgb "
        "clk vgb_lo vgb_hi en d5 d4 d3 d2 d1 d0 ib_vco ib_env ib_div4 ib_div2 ib_c2c ib_buf ib_dac "
        "track4 track3 track2 track1 track0 track_set loaded_vco",
        *track_sources(),
        *bias_loads(["ib_det"]),
        "rcp ib_cp vss 30k",
        "rmon ib_mon vss 30k",
    ]


def transient(stop, step):
    return (f".control\nsave @VECTORS@\ntran {step:g} {stop:.6e} 0 {step:g}\n"
            "wrdata @DATA@ @VECTORS@\n.endc\n")


def deck(title, body, solver="klu", levels=LEVELS):
    """A deck on the corner's header and cells. KLU breaks .noise, which needs sparse."""
    included = "".join(f".include {ROOT / level}\n" for level in levels)
    return (f"* {title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            f"{included}.options method=trap {solver}\n{body}\n.end\n")


# ngspice runs

def start_ngspice(name):
    """ngspice on the deck name.sp in the bench's folder."""
    command = ["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"]
    # ngspice's banner goes to stdout, where the sign-off tool reads figures
    with open(run_dir / f"{name}.out", "w") as console:
        return slots.start(subprocess.Popen, command, cwd=run_dir, stdout=console,
                           stderr=subprocess.STDOUT)


def launch(name, text, vectors):
    """Start one deck in the bench's folder; finish() waits for it."""
    path = run_dir / f"{name}.sp"
    data = run_dir / f"{name}.dat"
    path.write_text(text.replace("@DATA@", str(data)).replace("@VECTORS@", " ".join(vectors)))
    data.unlink(missing_ok=True)
    process = start_ngspice(name)
    return name, vectors, process, time.monotonic()


def checked_log(name, returncode):
    """The run's log and console output, or an error where ngspice failed."""
    log = (run_dir / f"{name}.log").read_text(errors="replace")
    log += (run_dir / f"{name}.out").read_text(errors="replace")
    if returncode != 0 or "simulation(s) aborted" in log or "Error" in log:
        raise measure.MeasureError(f"{name}: ngspice failed, see {run_dir / (name + '.log')}")
    return log


def wait(job):
    """Log and wall seconds of a launched deck."""
    name, _, process, started = job
    returncode = process.wait()
    elapsed = time.monotonic() - started
    return checked_log(name, returncode), elapsed


def finish(job):
    """Time, vectors and wall seconds of a launched deck."""
    name, vectors, _, _ = job
    _, elapsed = wait(job)
    times, values = measure.read_wrdata(run_dir / f"{name}.dat", vectors)
    return times, values, elapsed


def run(name, text, vectors):
    """One deck run to its end: time, vectors and wall seconds."""
    return finish(launch(name, text, vectors))


def finish_levels(job, files):
    """Data of each level and the run's CPU seconds, which count its cost while it overlaps
    other runs."""
    name, vectors, process, _ = job
    _, status, usage = os.wait4(process.pid, 0)
    returncode = process.returncode = os.waitstatus_to_exitcode(status)
    elapsed = usage.ru_utime + usage.ru_stime
    checked_log(name, returncode)
    return [measure.read_wrdata(path, vectors) for path in files], elapsed


def print_cost(name, steps_taken, elapsed):
    print(f"{name}_steps = {steps_taken}")
    print(f"{name}_ms_per_step = {elapsed * 1e3 / steps_taken:.3f}")


def run_bench(name, main, errors=BENCH_ERRORS):
    """A bench's main; a failed simulation or measurement ends it with exit status 1."""
    try:
        main()
    except errors as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)

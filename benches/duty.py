#!/usr/bin/env python3
"""Output buffer and duty corrector of antclk at one corner or mismatch sample."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from decks import (bias, bias_loads_except, bits, clock, clock_path, clock_source, deck,
                   duty_sources, env, forced_vctrl, gate_bias_hold, half, print_cost, run_bench,
                   run_dir, supplies, TAIL_BITS, vdd)
from antclk import duty, measure, slots

F_OUT = 4.0e9
PERIOD = 1 / F_OUT
STEP = PERIOD / 50
CLOCK_PERIOD = 16e-9
BITS = 6
RESET_CODE = 32

# oscillator run: the real clock path, VCTRL held, output disabled
VGB = "xclock.xvco.vgb"
START_BAND = 7
TEST_VCTRL = 0.9
HOLD_RELEASE = 10e-9
TAIL_DWELL = 10e-9
TAIL_READ = 3e-9
# the envelope loop aims at 0.55 V a side
ENVELOPE_AIM = 1.1
BAND_DWELL = 5e-9
BAND_READ = 3e-9
# The envelope loop takes a few hundred ns to settle after the walk, so the kept band runs in
# chunks until the swing holds, and the calibration takes the settled swing.
SETTLE_CHUNK = 50e-9
SETTLE_CHUNKS = 16
SETTLED_MOVE = 0.002
TRACKER_MOVES = 2
QUIET_READ = 20e-9
DRIFT_READ = 10e-9
ENABLE_RUN = 10e-9

# The nominal run hands its settled state to its mismatch samples, which start beside it: a
# sample waits for the claim that the nominal run makes as it starts, then for the state, and
# settles an oscillator of its own where the nominal run ends without one.
STATE_FILE = "settled_state.json"
CLAIM_FILE = "settled_state.claim"
STATE_POLL = 2.0
CLAIM_POLLS = 60

# calibration run: the output block driven through an equivalent tank
TANK_MIM_UM = 27.9
DRIVE_GUESS = 2e-3
SCALE_READS = ((3e-9, 5e-9), (7e-9, 9e-9), (11e-9, 13e-9))
MAX_DRIVE_ERROR = 0.03
FIRST_CLOCK_RISE = 4e-9
CALIBRATION_START = FIRST_CLOCK_RISE + 1.5 * CLOCK_PERIOD
TRIAL = 2 * CLOCK_PERIOD
FINAL_SETTLE = 3e-9
FINAL_READ = 10e-9
SWEEP_CODES = (0, 63, 0, 16, 31, 32, 48, 63, 32)
SWEEP_DWELL = 5e-9
SWEEP_READ = 3.5e-9


def logic_output(name, level):
    """A logic output as a kit inverter, so that each change the bench makes has a real edge."""
    return [f"v{name}_n {name}_n 0 {vdd * (1 - level):g}",
            f"x{name}_driver {name}_n vss vss vdd vdd {name} hd_inv_1"]


class Session:
    """One ngspice process in pipe mode, which the bench pauses, alters and resumes.

    The logic's searches read the comparators at each pause, so a whole search
    runs in one transient.
    """

    def __init__(self, name, text, stop, vectors):
        self.name = name
        self.stop = stop
        path = run_dir / f"{name}.sp"
        path.write_text(text)
        self.log = open(run_dir / f"{name}.log", "w")
        self.process = slots.start(subprocess.Popen, ["ngspice", "-p", path.name], cwd=run_dir,
                                   stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.started = time.monotonic()
        self.running = False
        self.command("set num_threads=1", f"save {' '.join(vectors)}")

    def command(self, *lines):
        text = "\n".join(lines)
        self.process.stdin.write(text + "\necho @@ready@@\n")
        self.process.stdin.flush()
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise measure.MeasureError(f"{self.name}: ngspice stopped, see {self.log.name}")
            self.log.write(line)
            if line.strip() == "@@ready@@":
                break
            answer.append(line.rstrip())
        failed = [line for line in answer
                  if re.search(r"error|no such|aborted|not found|unknown", line, re.I)]
        if failed:
            self.log.flush()
            raise measure.MeasureError(f"{self.name}: ngspice said {failed[0]!r} to {text!r}")
        return answer

    def run_to(self, moment):
        """Start or resume the transient and pause at moment.

        ngspice once stepped past a 'time =' stop (a mismatch sample at tt, 445 ns into the
        calibration run), so once the run is under way a 'time >' stop backs it up. That stop
        would hold at every later point, so the stops already passed are deleted first. The
        commands before the transient stay as they were, since a deleting command there moved
        the mismatch that a sample draws.
        """
        stops = [f"stop when time = {moment:.6e}"]
        if self.running:
            stops = ["delete all", *stops, f"stop when time > {moment:.6e}"]
        self.command(*stops, self.go())
        now = self.value("time")
        if abs(now - moment) > STEP:
            raise measure.MeasureError(f"{self.name}: paused at {now:.4e} s, not {moment:.4e} s")

    def finish(self):
        self.command("delete all", self.go())
        end = self.value("time")
        if abs(end - self.stop) > STEP:
            raise measure.MeasureError(f"{self.name}: the run ended at {end:.4e} s")

    def go(self):
        if self.running:
            return "resume"
        self.running = True
        return f"tran {STEP:g} {self.stop:.6e} 0 {STEP:g}"

    def value(self, vector):
        return self.scalar(f"{vector}[length({vector})-1]")

    def scalar(self, expression):
        answer = self.command(f"print {expression}")
        for line in answer:
            match = re.search(r"=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                return float(match.group(1))
        raise measure.MeasureError(f"{self.name}: no value of {expression} in {answer}")

    def high(self, node):
        return self.value(f"v({node})") > half

    def set_logic(self, name, level):
        self.command(f"alter v{name}_n dc = {vdd * (1 - level):g}")

    def set_code(self, code):
        for bit, level in zip(range(BITS - 1, -1, -1), bits(code, BITS)):
            self.set_logic(f"d{bit}", level)

    def waves(self, vectors):
        data = run_dir / f"{self.name}.dat"
        data.unlink(missing_ok=True)
        self.command(f"wrdata {data} {' '.join(vectors)}")
        return measure.read_wrdata(data, vectors)

    def close(self):
        steps = int(self.scalar("length(time)"))
        elapsed = time.monotonic() - self.started
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait()
        self.log.close()
        print_cost(self.name, steps, elapsed)
        print(f"{self.name}_minutes = {elapsed / 60:.2f}")


# Oscillator run

def oscillator_run(publish=False):
    """The tank's swing at the tail code and band the logic would keep, with the output quiet.

    The logic steps ITAIL up from its lowest code with the gate bias released;
    the bench keeps the first code whose swing reaches the envelope loop's aim
    (code 15 when none does), then searches the band nearest 4 GHz at VCTRL
    0.9 V. The output stays disabled while the swing settles, then EN rises and
    the frequency step that it causes is read. Where VGB settles outside its
    window the bench moves the code as the tracker after lock would. The
    nominal run publishes the settled swing for its mismatch samples (publish).
    """
    stop = (HOLD_RELEASE + 2 ** TAIL_BITS * TAIL_DWELL + 4 * BAND_DWELL
            + (TRACKER_MOVES + 1) * SETTLE_CHUNKS * SETTLE_CHUNK + ENABLE_RUN)
    lines = [
        *supplies("en_bias"),
        gate_bias_hold(HOLD_RELEASE),
        *clock_source("clk", "clk", clock(FIRST_CLOCK_RISE, stop, CLOCK_PERIOD, vdd)),
        *forced_vctrl(f"{TEST_VCTRL:g}"),
        "vchop chop 0 0",
        *duty_sources(RESET_CODE),
    ]
    for bit, level in zip((3, 2, 1, 0), bits(START_BAND, 4)):
        lines += logic_output(f"band{bit}", level)
    for bit in range(TAIL_BITS):
        lines += logic_output(f"itail{bit}", 0)
    lines += logic_output("en", 0)
    lines += clock_path(enable="en_bias")
    vectors = ["v(xclock.tp)", "v(xclock.tn)", "v(outp)", "v(outn)", f"v({VGB})", "v(vgb_lo)",
               "v(vgb_hi)"]
    session = Session("oscillator", deck("oscillator", "\n".join(lines)), stop, vectors)

    def tank(start, stop):
        times, values = session.waves(vectors[:2])
        wave = values["v(xclock.tp)"] - values["v(xclock.tn)"]
        edges = measure.crossings(times, wave, 0.0)
        return (measure.peak_amplitude(times, wave, start, stop),
                measure.frequency(edges[(edges > start) & (edges < stop)]))

    # tail codes from the lowest up
    moment = HOLD_RELEASE
    for tail in range(2 ** TAIL_BITS):
        for bit, level in zip(reversed(range(TAIL_BITS)), bits(tail, TAIL_BITS)):
            session.set_logic(f"itail{bit}", level)
        moment += TAIL_DWELL
        session.run_to(moment)
        times, values = session.waves(vectors[:2])
        wave = values["v(xclock.tp)"] - values["v(xclock.tn)"]
        if measure.peak_amplitude(times, wave, moment - TAIL_READ, moment) >= ENVELOPE_AIM:
            break

    # band nearest 4 GHz from above; a higher band code adds capacitance
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        for position, level in zip((3, 2, 1, 0), bits(trial, 4)):
            session.set_logic(f"band{position}", level)
        moment += BAND_DWELL
        session.run_to(moment)
        if tank(moment - BAND_READ, moment)[1] > F_OUT:
            band = trial
    for position, level in zip((3, 2, 1, 0), bits(band, 4)):
        session.set_logic(f"band{position}", level)

    def settle(moment):
        swings = []
        while not duty.settled(swings, SETTLED_MOVE):
            if len(swings) == SETTLE_CHUNKS:
                raise measure.MeasureError(f"the swing still moved after {len(swings)} chunks: "
                                           + ", ".join(f"{value:.4f}" for value in swings))
            moment += SETTLE_CHUNK
            session.run_to(moment)
            swings.append(tank(moment - SETTLE_CHUNK, moment)[0])
            print(f"# settling at code {tail}: {moment * 1e9:.0f} ns, swing {swings[-1]:.4f} V, "
                  f"VGB {session.value(f'v({VGB})'):.4f} V")
        return moment, swings[-1], session.high("vgb_lo"), session.high("vgb_hi")

    # quiet output while the swing settles, then the tracker's code: one code at a time while
    # VGB sits outside its window, never back to a code already left
    moment, swing, low, high = settle(moment)
    visited = [tail]
    while (low or high) and len(visited) <= TRACKER_MOVES:
        code = tail - 1 if low else tail + 1
        if not 0 <= code < 2 ** TAIL_BITS or code in visited:
            break
        print(f"# tracker: VGB {'below' if low else 'above'} its window at code {tail}, "
              f"to code {code}")
        tail = code
        visited.append(tail)
        for bit, level in zip(reversed(range(TAIL_BITS)), bits(tail, TAIL_BITS)):
            session.set_logic(f"itail{bit}", level)
        moment, swing, low, high = settle(moment)
    enable = moment
    if publish:
        duty.publish_state(run_dir / STATE_FILE, {"swing_v": swing, "tail_code": tail,
                                                  "band": band, "settled_ns": enable * 1e9})

    # then enable
    session.set_logic("en", 1)
    end = enable + ENABLE_RUN
    session.run_to(end)
    times, values = session.waves(vectors)
    session.close()

    edges = measure.crossings(times, values["v(xclock.tp)"] - values["v(xclock.tn)"], 0.0)

    def frequency(start, stop):
        return measure.frequency(edges[(edges > start) & (edges < stop)])

    quiet = max(duty.peak_to_peak(times, values[name], enable - QUIET_READ, enable)
                for name in ("v(outp)", "v(outn)"))

    # the gate bias still drifts, so the step is read against the drift before EN
    window = DRIFT_READ / 2
    before = frequency(enable - DRIFT_READ, enable - window)
    later = frequency(enable - window, enable)
    after = frequency(end - window, end)
    expected = later + (later - before) * (end - enable) / window
    print(f"oscillator_walk_code = {visited[0]}")
    print(f"oscillator_tail_code = {tail}")
    print(f"oscillator_band = {band}")
    print(f"oscillator_frequency_ghz = {later / 1e9:.5f}")
    print(f"oscillator_swing_v = {swing:.4f}")
    print(f"oscillator_settled_ns = {enable * 1e9:.0f}")
    vgb = measure.average(times, values[f"v({VGB})"], enable - SETTLE_CHUNK, enable)
    print(f"oscillator_vgb_v = {vgb:.4f}")
    print(f"oscillator_vgb_in_window = {int(not low and not high)}")
    print(f"quiet_mv = {quiet * 1e3:.3f}")
    print(f"enable_step_mhz = {(after - expected) / 1e6:.2f}")
    return swing


# Calibration run

def calibration_run(swing):
    """The chopped duty search on transistors, then the duty, the swing and code steps.

    The output block hangs on an equivalent tank (the coil and a MIM pair tuned
    near 4 GHz) driven by a 4 GHz current, scaled in the first nanoseconds to the
    oscillator run's swing. A trial's code changes on CLK62's falling edge and
    the comparator decides on the second rising edge after it; the bench reads
    it just before the next falling edge.

    Each ngspice run of a mismatch sample draws its own mismatch, so an
    oscillator run of the sample's would be another draw, not this one's; the
    sample calibrates at the nominal run's settled swing, and its mismatch
    acts in this run alone.
    """
    trials_end = CALIBRATION_START + 2 * BITS * TRIAL
    sweep_start = trials_end + FINAL_SETTLE + FINAL_READ
    stop = sweep_start + len(SWEEP_CODES) * SWEEP_DWELL
    size = f"w={TANK_MIM_UM:g} l={TANK_MIM_UM:g}"
    lines = [
        *supplies("en_bias"),
        *clock_source("clk", "clk", clock(FIRST_CLOCK_RISE, stop, CLOCK_PERIOD, vdd)),
        f"ven en 0 {vdd:g}",
        bias("en_bias"),
        # equivalent tank
        "xcoil tp tn vdd vss coil",
        f"xcp tp vss sky130_fd_pr__cap_mim_m3_1 {size}",
        f"xcn tn vss sky130_fd_pr__cap_mim_m3_1 {size}",
        f"vscale scale 0 {DRIVE_GUESS:g}",
        f"bdrive tn tp i = v(scale) * sin(2 * pi * {F_OUT:g} * time)",
        "xout vdd vss tp tn outp outn en d5 d4 d3 d2 d1 d0 chop clk cmp ib_buf ib_dac ib_det "
        "output",
        "coutp outp 0 200f",
        "coutn outn 0 200f",
        "cclk clk 0 20f",
        # the logic's input on the comparator
        "xcmp_load cmp vss vss vdd vdd cmp_n hd_inv_1",
    ]
    for bit, level in zip(range(BITS - 1, -1, -1), bits(RESET_CODE, BITS)):
        lines += logic_output(f"d{bit}", level)
    lines += logic_output("chop", 0)
    # bias outputs of the blocks left out end in mirror inputs
    lines += bias_loads_except(("ib_buf", "ib_dac", "ib_det"))
    vectors = ["v(tp)", "v(tn)", "v(outp)", "v(outn)", "v(cmp)", "v(xout.xdet.sp)", "v(xout.xdet.sn)"]
    session = Session("calibration", deck("calibration", "\n".join(lines)), stop, vectors)

    # drive scaled to the oscillator's swing
    drive = DRIVE_GUESS
    for start, end in SCALE_READS:
        session.run_to(end)
        times, values = session.waves(["v(tp)", "v(tn)"])
        reached = measure.peak_amplitude(times, values["v(tp)"] - values["v(tn)"], start, end)
        drive *= swing / reached
        session.command(f"alter vscale dc = {drive:.6e}")

    # chopped successive approximation
    codes = []
    moment = CALIBRATION_START
    for chop in (0, 1):
        session.set_logic("chop", chop)
        search = duty.DutySearch(chop, BITS)
        while not search.done:
            session.set_code(search.trial)
            moment += TRIAL
            session.run_to(moment)
            search.decide(session.high("cmp"))
        codes.append(search.code)
        print(f"code_chop_{'high' if chop else 'low'} = {search.code}")
    final = duty.chopped_code(*codes, bits=BITS)
    session.set_code(final)

    # code steps
    schedule = [(sweep_start + k * SWEEP_DWELL, code) for k, code in enumerate(SWEEP_CODES)]
    for moment, code in schedule:
        session.run_to(moment)
        session.set_code(code)
    session.finish()
    times, values = session.waves(vectors)
    session.close()

    outp, outn = values["v(outp)"], values["v(outn)"]
    read = (trials_end + FINAL_SETTLE, sweep_start)
    drive_swing = measure.peak_amplitude(times, values["v(tp)"] - values["v(tn)"], *read)
    output_swing = min(duty.cycle_swing(times, outp, *read), duty.cycle_swing(times, outn, *read))
    shortest = duty.min_half_pct(times, outp, outn, CALIBRATION_START, stop, PERIOD)
    print(f"duty_code = {final}")
    print(f"drive_swing_v = {drive_swing:.4f}")
    if abs(drive_swing / swing - 1) > MAX_DRIVE_ERROR:
        raise measure.MeasureError(f"the equivalent tank reached {drive_swing:.4f} V, "
                                   f"not the oscillator's {swing:.4f} V")
    print(f"duty_pct = {duty.duty_pct(times, outp, outn, *read):.3f}")
    print(f"swing_mv = {output_swing * 1e3:.1f}")
    print(f"min_half_pct = {shortest:.2f}")
    measured = {}
    for moment, code in schedule:
        end = moment + SWEEP_DWELL
        measured[code] = duty.duty_pct(times, outp, outn, end - SWEEP_READ, end)
    for code in sorted(measured):
        print(f"duty_at_code_{code}_pct = {measured[code]:.3f}")
    np.savetxt(run_dir / "duty_against_code.csv",
               [(code, measured[code]) for code in sorted(measured)],
               header="code,duty_pct", delimiter=",", comments="", fmt=["%d", "%.3f"])


# Settled state of the nominal run

def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def claim_state():
    part = run_dir / f"{CLAIM_FILE}.part"
    part.write_text(f"{os.getpid()}\n")
    os.replace(part, run_dir / CLAIM_FILE)


def nominal_state(folder, polls=CLAIM_POLLS, poll=STATE_POLL):
    """The settled state that the nominal run in folder publishes, or None where it makes no
    claim within polls or ends without a state."""
    claim, state = folder / CLAIM_FILE, folder / STATE_FILE
    for _ in range(polls):
        if claim.exists():
            break
        time.sleep(poll)
    else:
        return None
    try:
        owner = int(claim.read_text())
    except ValueError as error:
        raise measure.MeasureError(f"cannot read the claim {claim}") from error
    while not state.exists():
        if not alive(owner):
            return duty.read_state(state) if state.exists() else None
        time.sleep(poll)
    return duty.read_state(state)


def main():
    """The nominal run settles its oscillator and publishes the state; a mismatch sample
    calibrates at the nominal run's settled swing (own: at its own oscillator's)."""
    mode = sys.argv[1] if len(sys.argv) > 1 else "figures"
    if mode not in ("figures", "own"):
        raise measure.MeasureError(f"unknown mode {mode}")
    if ".param MC_MM_SWITCH=1" not in Path(env["SIGNOFF_HEADER"]).read_text():
        claim_state()
        calibration_run(oscillator_run(publish=True))
        return
    nominal = run_dir.parent / env["SIGNOFF_CORNER"]
    state = nominal_state(nominal) if mode == "figures" else None
    if state is None:
        print("# this sample settles its own oscillator")
        calibration_run(oscillator_run())
        return
    print(f"# drive: the nominal run's settled swing, {state['swing_v']:.4f} V at tail code "
          f"{state['tail_code']} on band {state['band']}")
    calibration_run(state["swing_v"])


if __name__ == "__main__":
    run_bench("duty", main)

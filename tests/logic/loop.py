"""Closed loop of the RTL and the plant model, one CLK62 period at a time."""

import os
from dataclasses import dataclass
from pathlib import Path

from cocotb.triggers import Timer

from antclk.model import TRACK_CENTRE, Controls, Plant, load_params

ROOT = Path(__file__).resolve().parents[2]

# The committed parameter sets, unless a folder of other sets is named for a trial run.
PARAMS_VARIABLE = "ANTCLK_PARAMS_DIR"

# CLK62 leaves ref_buf this long after REF, and the clocked comparators change this long after CLK62.
CLOCK_DELAY_S = 0.3e-9
MONITOR_DELAY_S = 1.0e-9

OUTPUTS = ("band", "itail", "track", "track_set", "hold_vctrl", "hold_vgb", "en", "duty_code", "chop",
           "locked", "cal_fail")

# sequencer states: the walk, with the loop locked, and the tail's clear before a walk after lock
WALK_STATE = 1
LOCKED_STATES = (6, 7)
REWALK_STATE = 10


def params_folder():
    return Path(os.environ.get(PARAMS_VARIABLE) or ROOT / "tests" / "cases")


def track_timing(dut):
    """TRACK's wait after a step and its window, in CLK62 periods, from the RTL's own parameters."""
    control = dut.track_control
    window = int(control.WINDOW_CYCLES.value)
    return int(control.WAIT_WINDOWS.value) * window, window


def tail_timing(dut):
    """The walk's settling wait, and the tracker's wait after a step and its window, in CLK62
    periods, from the RTL's own parameters."""
    control = dut.tail_control
    window = int(control.TRACK_CYCLES.value)
    return (int(control.WAIT_CYCLES.value), int(control.STEP_WAIT_WINDOWS.value) * window, window)


@dataclass
class Sample:
    """RTL outputs at the start of a CLK62 period and the plant's state at its end."""

    time: float
    reset: bool
    ref_present: bool
    band: int
    itail: int
    hold_vctrl: bool
    hold_vgb: bool
    en: bool
    duty_code: int
    chop: bool
    locked: bool
    cal_fail: bool
    state: int
    track: int = TRACK_CENTRE
    track_set: bool = True
    vctrl: float = 0.0
    frequency_hz: float = 0.0
    phase_error_s: float = 0.0
    vgb: float = 0.0
    lock_win: bool = False
    vlo: bool = False
    vhi: bool = False
    vgb_lo: bool = False
    vgb_hi: bool = False
    track_offset_hz: float = 0.0


class Loop:
    """Drives the RTL's inputs from the plant and the plant from the RTL's outputs.

    Each CLK62 period the plant advances two reference periods with the controls that the RTL
    held at the period's start, so the controls reach the plant one CLK62 period late. FB toggles
    at the plant's edge times, and the monitors change just after the CLK62 edge that follows the
    period they describe, as clocked comparators do.
    """

    def __init__(self, dut, corner="tt", temperature=None):
        self.dut = dut
        self.params = load_params(params_folder() / f"params_{corner}.toml")
        self.plant = Plant(self.params, temperature=temperature)
        self.clock_delay_s = CLOCK_DELAY_S
        self.time = 0.0
        self.samples = []
        self.failures = []
        self.release_time = None
        self.pending = None
        self.reset_periods = 0
        self.on_period = None
        self.last_track_step = None
        self.last_tail_step = None

        # From one TRACK step to the earliest next: the wait and the window that decides it. The
        # wait must cover three of the set's time constants, or the tracker winds up.
        wait, window = track_timing(dut)
        self.track_step_periods = wait + window
        if self.params.track is not None:
            wait_s = wait * 2 / self.params.f_ref
            self.expect(wait_s >= 3 * self.params.track.tau_s,
                        f"TRACK's wait of {wait_s * 1e6:.1f} us is short of three time constants "
                        f"of {self.params.track.tau_s * 1e6:.2f} us")

        # The walk's wait and the tail tracker's must cover three of the set's settling times.
        self.walk_wait_periods, wait, window = tail_timing(dut)
        self.tail_step_periods = wait + window
        clk62_s = 2 / self.params.f_ref
        slowest = self.params.slowest_vgb_settle_s
        for name, periods in (("walk", self.walk_wait_periods), ("tail tracker", wait)):
            self.expect(periods * clk62_s >= 3 * slowest,
                        f"the {name}'s wait of {periods * clk62_s * 1e6:.2f} us is short of three "
                        f"of the slowest settling times, {slowest * 1e6:.2f} us")

    # checks
    def expect(self, condition, message):
        if not condition:
            self.failures.append(f"{self.time * 1e6:.3f} us: {message}")
            self.dut._log.warning("%s", self.failures[-1])
        return condition

    def conclude(self):
        assert not self.failures, f"{len(self.failures)} failed checks, first: {self.failures[0]}"

    # RTL ports
    def read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.expect(False, f"{name} is unknown ({value})")
            return 0
        return int(value)

    def controls(self):
        values = {name: self.read(name) for name in OUTPUTS}
        state = self.dut.sequencer.state.value
        sample = Sample(
            time=self.time,
            reset=self.reset_periods > 0,
            ref_present=self.plant.ref_present,
            band=values["band"],
            itail=values["itail"],
            hold_vctrl=bool(values["hold_vctrl"]),
            hold_vgb=bool(values["hold_vgb"]),
            en=bool(values["en"]),
            duty_code=values["duty_code"],
            chop=bool(values["chop"]),
            locked=bool(values["locked"]),
            cal_fail=bool(values["cal_fail"]),
            state=int(state) if state.is_resolvable else -1,
            track=values["track"],
            track_set=bool(values["track_set"]),
        )
        control = Controls(
            band=sample.band,
            itail=sample.itail,
            hold_vctrl=sample.hold_vctrl,
            hold_vgb=sample.hold_vgb,
            en=sample.en,
            duty_code=sample.duty_code,
            chop=sample.chop,
            track=sample.track,
            track_set=sample.track_set,
        )
        return sample, control

    def drive_monitors(self, observations):
        first, second = observations
        self.dut.lock_win.value = int(first.lock_win or second.lock_win)
        self.dut.vlo.value = int(second.vlo)
        self.dut.vmid.value = int(second.vmid)
        self.dut.vhi.value = int(second.vhi)
        self.dut.vgb_lo.value = int(second.vgb_lo)
        self.dut.vgb_hi.value = int(second.vgb_hi)
        self.dut.cmp.value = int(second.cmp)

    # invariants held at every period
    def check_invariants(self, sample):
        previous = self.samples[-1] if self.samples else None
        self.expect(not (sample.en and not sample.locked), "EN on without lock")
        self.expect(not (sample.locked and sample.cal_fail), "lock and CAL_FAIL together")
        if previous is None:
            return
        cleared = sample.itail == 0 and (sample.hold_vgb or previous.state == REWALK_STATE)
        self.expect(abs(sample.itail - previous.itail) <= 1 or cleared,
                    f"ITAIL jumped {previous.itail} to {sample.itail}")
        if sample.hold_vgb and not previous.hold_vgb:
            recent_reset = any(s.reset for s in self.samples[-8:]) or sample.reset
            self.expect(recent_reset or self.allow_cold_start, "HOLD_VGB set again without a reset")
        self.check_track(sample, previous)
        self.check_tail(sample, previous)

    def check_tail(self, sample, previous):
        if not (sample.locked and previous.locked):
            self.last_tail_step = None
            return
        if sample.itail == previous.itail:
            return
        self.last_tail_step = self.spaced(self.last_tail_step, self.tail_step_periods,
                                          "ITAIL stepped again after {} periods, within the tracker's wait")

    def spaced(self, last, periods, message):
        """Checks a step's distance from the last one; returns this step's index."""
        index = len(self.samples)
        if last is not None:
            gap = index - last
            self.expect(gap >= periods, message.format(gap))
        return index

    def check_track(self, sample, previous):
        if sample.track_set:
            self.last_track_step = None
        if previous.state not in LOCKED_STATES:
            self.expect(sample.track == TRACK_CENTRE and sample.track_set,
                        f"TRACK {sample.track}, TRACK_SET {int(sample.track_set)} outside lock")
        if sample.track == previous.track:
            return
        if sample.track_set:
            self.expect(sample.track == TRACK_CENTRE, f"TRACK_SET with TRACK at {sample.track}")
            return
        self.expect(abs(sample.track - previous.track) == 1,
                    f"TRACK jumped {previous.track} to {sample.track}")
        self.last_track_step = self.spaced(self.last_track_step, self.track_step_periods,
                                           "TRACK stepped again after {} periods, within its wait")

    allow_cold_start = False

    # one CLK62 period
    async def period(self):
        sample, control = self.controls()
        period = 1.0 / self.plant.ref_frequency_hz
        ref_present = self.plant.ref_present
        first = self.plant.cycle(control)
        second = self.plant.cycle(control)

        events = []
        for offset, observations in ((0.0, first), (period, second)):
            events += [(offset + t, 0, 1) for t in observations.fb_edges]
            events += [(offset + t, 0, 0) for t in observations.fb_falls]
        if ref_present:
            events.append((self.clock_delay_s, 1, 1))
            events.append((self.clock_delay_s + period, 1, 0))
            if self.pending is not None:
                events.append((self.clock_delay_s + MONITOR_DELAY_S, 2, self.pending))
        events.sort(key=lambda event: (event[0], event[1]))

        now = 0
        for time, kind, value in events:
            step = round(time * 1e12)
            if step > now:
                await Timer(step - now, unit="ps")
                now = step
            if kind == 0:
                self.dut.fb.value = value
            elif kind == 1:
                self.dut.clk62.value = value
            else:
                self.drive_monitors(value)
        end = round(2 * period * 1e12)
        if end > now:
            await Timer(end - now, unit="ps")

        if ref_present:
            self.pending = (first, second)
        sample.vctrl = second.vctrl
        sample.frequency_hz = second.frequency_hz
        sample.phase_error_s = second.phase_error_s
        sample.vgb = second.vgb
        sample.lock_win = first.lock_win or second.lock_win
        sample.vlo = second.vlo
        sample.vhi = second.vhi
        sample.vgb_lo = second.vgb_lo
        sample.vgb_hi = second.vgb_hi
        sample.track_offset_hz = second.track_offset_hz
        self.check_invariants(sample)
        self.samples.append(sample)
        self.time += 2 * period
        if self.reset_periods > 0:
            self.reset_periods -= 1
            if self.reset_periods == 0:
                self.dut.rst_n.value = 1
                self.release_time = self.time
        if self.on_period is not None:
            self.on_period(self, sample)
        return sample

    async def run(self, seconds, until=None):
        """Runs for a time, or until a sample meets a condition; returns that sample or None."""
        end = self.time + seconds
        while self.time < end:
            sample = await self.period()
            if until is not None and until(sample):
                return sample
        return None

    async def reset(self, seconds=0.25e-6):
        self.dut.rst_n.value = 0
        self.reset_periods = max(2, round(seconds * self.plant.ref_frequency_hz / 2))
        await Timer(1, unit="ps")
        await self.run(seconds + 0.1e-6, until=lambda s: self.reset_periods == 0)

    async def start(self):
        """Drives every input to a known level, then resets the RTL with the loop running."""
        dut = self.dut
        dut.clk62.value = 0
        dut.fb.value = 0
        for name in ("lock_win", "vlo", "vmid", "vhi", "vgb_lo", "vgb_hi", "cmp"):
            getattr(dut, name).value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        await self.reset()

    async def lock(self, seconds=40e-6):
        """Runs until lock; returns the lock time from the last reset release, or None."""
        start = self.time
        sample = await self.run(seconds, until=lambda s: s.locked)
        if sample is None:
            return None
        origin = self.release_time if self.release_time is not None and self.release_time >= start else start
        return sample.time - origin

    # APB
    async def apb_write(self, address, data):
        dut = self.dut
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        dut.penable.value = 0
        await self.period()
        dut.penable.value = 1
        await self.period()
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def apb_read(self, address):
        dut = self.dut
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        dut.penable.value = 0
        await self.period()
        dut.penable.value = 1
        await self.period()
        error = self.read("pslverr")
        data = self.read("prdata")
        dut.psel.value = 0
        dut.penable.value = 0
        return data, error

    # views of the record
    def since(self, time):
        return [s for s in self.samples if s.time >= time]

    def edges(self, name, rising, samples=None):
        samples = self.samples if samples is None else samples
        return [b.time for a, b in zip(samples, samples[1:])
                if getattr(a, name) != getattr(b, name) and getattr(b, name) == rising]

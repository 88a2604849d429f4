"""Logic bench cases: the RTL closes its loops around the plant model."""

import cocotb

from antclk.model import ITAIL_CODES, TRACK_CENTRE, TRACK_TOP, VGB_FLOOR
from loop import LOCKED_STATES, REWALK_STATE, WALK_STATE, Loop

LOCK_LIMIT_S = 20e-6
CONTROLLED_RANGE_V = (0.55, 1.25)
STATUS_LOCKED = 0x01
STATUS_CAL_FAIL = 0x02
STATUS_DRIFT = 0x04
STATUS_DUTY_DONE = 0x20

# The plan's temperature slew, 165 C in 500 us each way: at ss 78 MHz of drift, 0.16 MHz/us,
# against TRACK's step of about 7 MHz in 33 windows (34 us), 0.21 MHz/us. The hold lets the last
# step settle.
RAMP_PERIODS = 31250
HOLD_PERIODS = 3750


# plant views
def band_frequency(loop, band, vctrl):
    return loop.params.frequency(band, vctrl, loop.plant.temperature)


def thresholds(loop):
    params = loop.params
    return params.vlo_v, params.vmid_v, params.vhi_v


def target_reference(loop, frequency):
    loop.plant.ref_frequency_hz = frequency / loop.params.ratio


def settled_vgb(loop, code):
    return loop.params.vgb(code, loop.plant.temperature)


def vgb_codes(loop):
    """Settled VGB at every tail code at the plant's temperature."""
    return [settled_vgb(loop, code) for code in range(ITAIL_CODES)]


def move_tables(params, tables, vgb=None, settle_s=None):
    """The set's VGB tables replaced by the given ones, each VGB passed through vgb."""
    params.vgb_tables = [table.moved(vgb, settle_s) for table in tables]


def walk_code(loop):
    """The code that the walk must keep on the plant's settled table: the lowest whose VGB is not
    above VGB_HI, or the code below it where that one settles under VGB_LO."""
    params = loop.params
    code = next((c for c in range(ITAIL_CODES) if settled_vgb(loop, c) <= params.vgb_high_v),
                ITAIL_CODES - 1)
    if code > 0 and settled_vgb(loop, code) < params.vgb_low_v:
        code -= 1
    return code


def walks(samples):
    """Each walk in a record, as the samples of its START state and the first sample after."""
    found, current = [], None
    for sample in samples:
        if sample.state == WALK_STATE:
            current = (current or []) + [sample]
        elif current is not None:
            found.append(current + [sample])
            current = None
    return found


def log_sequence(loop):
    """The sequencer's states since the last reset, for a case that found no lock."""
    changes = [(round(b.time * 1e6, 2), b.state, b.band, b.itail, round(b.vgb, 3), round(b.vctrl, 3))
               for a, b in zip(loop.samples, loop.samples[1:])
               if b.time >= loop.release_time and (a.state, a.band, a.itail) != (b.state, b.band, b.itail)]
    loop.dut._log.info("us, state, band, ITAIL, VGB, VCTRL: %s", changes)


# shared checks
def check_walk(loop, walk):
    """The walk keeps the code that the settled table calls for, and VGB stays at or above
    VGB_LO while it walks."""
    kept = walk[-1].itail
    expected = walk_code(loop)
    codes = [walk[0].itail] + [b.itail for a, b in zip(walk, walk[1:]) if a.itail != b.itail]
    loop.dut._log.info("walk over %.2f us: codes %s, VGB %.3f V at the end",
                       (walk[-1].time - walk[0].time) * 1e6, codes, walk[-1].vgb)
    loop.expect(kept == expected, f"the walk kept code {kept}, {expected} expected "
                f"(settled VGB {settled_vgb(loop, kept):.3f} V)")
    low = [s for s in walk if s.vgb < loop.params.vgb_low_v]
    loop.expect(not low, f"VGB under VGB_LO for {len(low) * 2 / loop.params.f_ref * 1e6:.2f} us "
                f"of the walk, down to {min((s.vgb for s in low), default=0):.3f} V")


def check_cold_sequence(loop, lock_time):
    """VGB is released once, before the first trial opens the loop, and five trials come before lock."""
    samples = loop.since(loop.release_time)
    vgb_release = loop.edges("hold_vgb", False, samples)
    vctrl_release = loop.edges("hold_vctrl", False, samples)
    if not loop.expect(len(vgb_release) == 1, f"HOLD_VGB released {len(vgb_release)} times"):
        return
    loop.expect(bool(vctrl_release) and vctrl_release[0] > vgb_release[0],
                "VCTRL released before VGB")
    trials = [t for t in vctrl_release if t <= loop.release_time + lock_time]
    loop.expect(len(trials) >= 5, f"{len(trials)} trials before lock, five expected")


def check_lock_point(loop, sample):
    expected = loop.params.ratio * loop.plant.ref_frequency_hz
    loop.expect(abs(sample.frequency_hz - expected) < 2e6,
                f"locked at {sample.frequency_hz / 1e9:.5f} GHz, {expected / 1e9:.5f} GHz expected")
    loop.expect(sample.vlo and not sample.vhi, f"kept band {sample.band} with VCTRL {sample.vctrl:.3f} V outside the window")


async def settle_locked(loop, seconds, name="lock"):
    start = loop.time
    await loop.run(seconds)
    held = loop.since(start)
    dropped = [s for s in held if not s.locked]
    loop.expect(not dropped, f"{name} dropped {len(dropped)} periods after {dropped[0].time * 1e6:.2f} us" if dropped else "")
    return held


async def lock_from_reset(dut, corner, temperature=None, prepare=None):
    loop = Loop(dut, corner, temperature)
    if prepare is not None:
        prepare(loop)
    await loop.start()
    lock_time = await loop.lock()
    if not loop.expect(lock_time is not None, "no lock within 40 us"):
        log_sequence(loop)
        loop.conclude()
    dut._log.info("lock %.2f us, band %d, tail %d", lock_time * 1e6, loop.samples[-1].band, loop.samples[-1].itail)
    loop.expect(lock_time <= LOCK_LIMIT_S, f"lock took {lock_time * 1e6:.2f} us")
    check_cold_sequence(loop, lock_time)
    found = walks(loop.since(loop.release_time))
    if loop.expect(len(found) == 1, f"{len(found)} walks before lock"):
        check_walk(loop, found[0])
    return loop, lock_time


# cases
async def lock_case(dut, corner):
    loop, lock_time = await lock_from_reset(dut, corner)
    held = await settle_locked(loop, 10e-6)
    last = held[-1]
    check_lock_point(loop, last)
    loop.expect(abs(last.phase_error_s) < 50e-12, f"phase error {last.phase_error_s * 1e12:.1f} ps after 10 us")
    status, _ = await loop.apb_read(4)
    loop.expect(status & STATUS_DUTY_DONE, "duty calibration not done")
    loop.expect(not last.chop, "CHOP left high after calibration")
    params = loop.params
    duty = params.duty_mid_pct + params.duty_pct_per_code * (last.duty_code - 32)
    loop.expect(abs(duty - 50) <= 2 * abs(params.duty_pct_per_code),
                f"duty code {last.duty_code} leaves the duty at {duty:.2f} %")
    loop.conclude()


@cocotb.test()
async def lock_tt(dut):
    await lock_case(dut, "tt")


@cocotb.test()
async def lock_ss(dut):
    await lock_case(dut, "ss")


@cocotb.test()
async def lock_ff(dut):
    await lock_case(dut, "ff")


async def band_case(dut, band, frequency_of, corner="tt"):
    loop = Loop(dut, corner)
    low, middle, high = thresholds(loop)
    target_reference(loop, frequency_of(loop, low, middle, high))
    await loop.start()
    lock_time = await loop.lock()
    if loop.expect(lock_time is not None, "no lock within 40 us"):
        await settle_locked(loop, 5e-6)
        last = loop.samples[-1]
        check_lock_point(loop, last)
        if band is not None:
            loop.expect(last.band in band, f"kept band {last.band}, band {band} expected")
    loop.expect(not any(s.cal_fail for s in loop.samples), "CAL_FAIL raised")
    loop.conclude()


@cocotb.test()
async def band_gap(dut):
    """Target halfway between the windows of the two neighbouring bands whose windows overlap
    least, at the high-capacitance, low-Kvco parameters; one of the two must be kept."""
    chosen = []

    def gap(loop, low, middle, high):
        def overlap(b):
            return band_frequency(loop, b + 1, high) - band_frequency(loop, b, low)

        lower = min(range(15), key=overlap)
        chosen.extend((lower, lower + 1))
        dut._log.info("bands %d and %d, windows overlapping by %.2f MHz", lower, lower + 1, overlap(lower) / 1e6)
        return 0.5 * (band_frequency(loop, lower, low) + band_frequency(loop, lower + 1, high))

    await band_case(dut, chosen, gap, "high_cap_low_kvco")


@cocotb.test()
async def band_0000(dut):
    await band_case(dut, [0], lambda loop, low, middle, high: band_frequency(loop, 0, middle))


@cocotb.test()
async def band_1111(dut):
    await band_case(dut, [15], lambda loop, low, middle, high: band_frequency(loop, 15, middle))


@cocotb.test()
async def outside_bank(dut):
    """Target 3 % above the fastest band at the top of its window: CAL_FAIL, never lock."""
    loop = Loop(dut, "tt")
    low, middle, high = thresholds(loop)
    target_reference(loop, 1.03 * band_frequency(loop, 0, high))
    await loop.start()
    sample = await loop.run(30e-6, until=lambda s: s.cal_fail)
    loop.expect(sample is not None, "no CAL_FAIL within 30 us")
    await loop.run(10e-6)
    loop.expect(not any(s.locked or s.en for s in loop.samples), "lock or EN asserted")
    loop.expect(loop.samples[-1].cal_fail, "CAL_FAIL did not stay")
    status, _ = await loop.apb_read(4)
    loop.expect(status & STATUS_CAL_FAIL and not status & STATUS_LOCKED, f"status {status:#04x}")
    loop.conclude()


@cocotb.test()
async def en_step(dut):
    """The oscillator steps by -15 MHz as EN rises, as added load on the tank would; lock must hold."""
    loop = Loop(dut, "tt")
    await loop.start()

    def step_on_enable(loop, sample):
        if sample.en and loop.plant.frequency_offset_hz == 0.0:
            loop.plant.frequency_offset_hz = -15e6

    loop.on_period = step_on_enable
    lock_time = await loop.lock()
    if not loop.expect(lock_time is not None, "no lock within 40 us"):
        loop.conclude()
    held = await settle_locked(loop, 20e-6, "lock after the EN step")
    loop.expect(all(s.en for s in held), "EN dropped")
    worst = max(abs(s.phase_error_s) for s in held)
    dut._log.info("largest phase error after the step %.0f ps", worst * 1e12)
    check_lock_point(loop, held[-1])
    loop.conclude()


@cocotb.test()
async def fb_phase_sweep(dut):
    """CLK62's capture point swept across a whole FB period, through both FB edges; lock must hold."""
    loop, _ = await lock_from_reset(dut, "tt")
    await settle_locked(loop, 2e-6)
    period = 1.0 / loop.plant.ref_frequency_hz
    steps = 1600
    start = loop.time
    for k in range(steps):
        loop.clock_delay_s = 0.05e-9 + (period - 0.1e-9) * k / steps
        await loop.period()
    held = loop.since(start)
    loop.expect(all(s.locked for s in held), "lock dropped during the sweep")
    loop.clock_delay_s = 0.3e-9
    loop.conclude()


@cocotb.test()
async def no_reference(dut):
    """No reference from reset, then a reference, then the reference lost during lock and restored."""
    loop = Loop(dut, "tt")
    loop.plant.ref_present = False
    await loop.start()
    await loop.run(10e-6)
    loop.expect(not any(s.locked or s.en for s in loop.samples), "lock or EN without a reference")

    loop.plant.ref_present = True
    await loop.reset()
    lock_time = await loop.lock()
    if not loop.expect(lock_time is not None, "no lock once the reference came"):
        loop.conclude()
    await settle_locked(loop, 2e-6)

    loop.plant.ref_present = False
    lost = loop.time
    await loop.run(5e-6)
    late = [s for s in loop.since(lost + 0.25e-6) if s.en or s.locked]
    loop.expect(not late, "EN or lock still on 0.25 us after the reference stopped")

    loop.plant.ref_present = True
    restored = loop.time
    sample = await loop.run(40e-6, until=lambda s: s.locked)
    loop.expect(sample is not None, "no lock after the reference returned")
    loop.expect(not any(s.hold_vgb for s in loop.since(restored)), "HOLD_VGB set by the new search")
    loop.conclude()


@cocotb.test()
async def reference_5pct(dut):
    """The reference steps 5 % up during lock: loss, a new search with VGB running, lock at 32 times it."""
    loop, _ = await lock_from_reset(dut, "tt")
    await settle_locked(loop, 2e-6)
    low, middle, high = thresholds(loop)
    target_reference(loop, 1.05 * loop.params.ratio * loop.plant.ref_frequency_hz)
    reachable = band_frequency(loop, 0, high) > loop.params.ratio * loop.plant.ref_frequency_hz
    stepped = loop.time
    sample = await loop.run(5e-6, until=lambda s: not s.en)
    loop.expect(sample is not None, "EN still on 5 us after the step")
    sample = await loop.run(40e-6, until=lambda s: s.locked or s.cal_fail)
    if reachable:
        if loop.expect(sample is not None and sample.locked, "no lock at the new reference"):
            held = await settle_locked(loop, 5e-6)
            check_lock_point(loop, held[-1])
    else:
        loop.expect(sample is not None and sample.cal_fail, "no CAL_FAIL at an unreachable reference")
    loop.expect(not any(s.hold_vgb for s in loop.since(stepped)), "HOLD_VGB set by the new search")
    loop.conclude()


@cocotb.test()
async def reset_during_lock(dut):
    loop, _ = await lock_from_reset(dut, "tt")
    await settle_locked(loop, 2e-6)
    reset = loop.time
    await loop.reset(1e-6)
    inside = [s for s in loop.since(reset + 0.05e-6) if s.reset]
    loop.expect(bool(inside), "no period inside the reset")
    for s in inside:
        ok = s.hold_vctrl and s.hold_vgb and not s.en and not s.locked and s.itail == 0
        if not loop.expect(ok, f"outputs in reset: {s}"):
            break
    lock_time = await loop.lock()
    if loop.expect(lock_time is not None, "no lock after the reset"):
        check_cold_sequence(loop, lock_time)
    loop.conclude()


def track_steps(samples):
    """(time, code) of each TRACK step while locked."""
    return [(b.time, b.track) for a, b in zip(samples, samples[1:])
            if a.locked and b.locked and a.track != b.track]


async def temperature_round_trip(loop, start, end):
    """From one end of the temperature range to the other and back, with a hold at each end.
    TRACK must keep VCTRL inside the controlled range throughout and inside VLO to VHI after each
    hold, stepping only with the drift."""
    begin = loop.time
    for first, last in ((start, end), (end, start)):
        leg = loop.time
        for k in range(RAMP_PERIODS):
            loop.plant.temperature = first + (last - first) * (k + 1) / RAMP_PERIODS
            await loop.period()
        for _ in range(HOLD_PERIODS):
            await loop.period()
        samples = loop.since(leg)
        codes = [samples[0].track] + [code for _, code in track_steps(samples)]
        steps = [b - a for a, b in zip(codes, codes[1:])]
        # the part runs slower hot, so warming can only call for higher codes
        warming = last > first
        loop.expect(all(step == (1 if warming else -1) for step in steps),
                    f"TRACK stepped against the drift from {first:.0f} to {last:.0f} C: {steps}")
        final = samples[-1]
        loop.expect(final.vlo and not final.vhi,
                    f"VCTRL {final.vctrl:.3f} V outside VLO to VHI at {last:.0f} C, TRACK {final.track}")
        loop.dut._log.info("%.0f to %.0f C: TRACK %d to %d, VCTRL %.3f V at the end",
                           first, last, samples[0].track, final.track, final.vctrl)

    held = loop.since(begin)
    lost = [s for s in held if not s.locked]
    loop.expect(not lost, f"lock lost at {lost[0].time * 1e6:.2f} us" if lost else "")
    lowest = min(s.vctrl for s in held)
    highest = max(s.vctrl for s in held)
    loop.dut._log.info("band %d, VCTRL from %.3f to %.3f V, TRACK steps %s", held[-1].band,
                       lowest, highest, [(round(t * 1e6), c) for t, c in track_steps(held)])
    loop.expect(CONTROLLED_RANGE_V[0] <= lowest and highest <= CONTROLLED_RANGE_V[1],
                f"VCTRL ran over {lowest:.3f} to {highest:.3f} V, past the controlled range")
    status, _ = await loop.apb_read(4)
    loop.expect(not status & STATUS_DRIFT, f"DRIFT raised, status {status:#04x}")


async def temperature_case(dut, start, end, corner="high_cap_low_kvco"):
    """Band chosen at one end of the temperature range, then run to the other and back."""
    loop, _ = await lock_from_reset(dut, corner, start)
    await settle_locked(loop, 2e-6)
    await temperature_round_trip(loop, start, end)
    loop.conclude()


@cocotb.test()
async def temperature_cold_to_hot(dut):
    await temperature_case(dut, -40.0, 125.0)


@cocotb.test()
async def temperature_hot_to_cold(dut):
    await temperature_case(dut, 125.0, -40.0)


@cocotb.test()
async def track_round_trip_tt(dut):
    await temperature_case(dut, -40.0, 125.0, "tt")


@cocotb.test()
async def track_round_trip_ss(dut):
    await temperature_case(dut, -40.0, 125.0, "ss")


@cocotb.test()
async def track_round_trip_ff(dut):
    await temperature_case(dut, -40.0, 125.0, "ff")


@cocotb.test()
async def track_round_trip_hot_tt(dut):
    await temperature_case(dut, 125.0, -40.0, "tt")


@cocotb.test()
async def track_round_trip_hot_ss(dut):
    await temperature_case(dut, 125.0, -40.0, "ss")


@cocotb.test()
async def track_round_trip_hot_ff(dut):
    await temperature_case(dut, 125.0, -40.0, "ff")


def expected_track_steps(loop, band, offset, edge, direction):
    """Codes that TRACK must step, one at a time from the centre, until the band at the window's
    edge (VHI going up, VLO going down) runs no longer short of (or past) the target."""
    params = loop.params
    target = params.ratio * loop.plant.ref_frequency_hz
    code = TRACK_CENTRE
    while 0 <= code + direction <= TRACK_TOP:
        at_edge = band_frequency(loop, band, edge) + offset + params.track_offset(code)
        if (at_edge - target) * direction >= 0:
            break
        code += direction
    return code - TRACK_CENTRE


async def track_past_edge(dut, high):
    """The oscillator moved while locked so that the lock sits about 10 MHz past VHI (or VLO):
    TRACK must take exactly the steps that bring VCTRL back inside, then stay."""
    loop, _ = await lock_from_reset(dut, "tt")
    await settle_locked(loop, 2e-6)
    low, middle, vhigh = thresholds(loop)
    band = loop.samples[-1].band
    target = loop.params.ratio * loop.plant.ref_frequency_hz
    edge = vhigh if high else low
    direction = 1 if high else -1
    offset = target - band_frequency(loop, band, edge) - direction * 10e6
    expected = expected_track_steps(loop, band, offset, edge, direction)
    begin = loop.time
    periods = 625
    for k in range(periods):
        loop.plant.frequency_offset_hz = offset * (k + 1) / periods
        await loop.period()

    # each step takes a window and the wait, and one more round shows it stays
    clk62_period = 2 / loop.plant.ref_frequency_hz
    await loop.run(((abs(expected) + 1) * loop.track_step_periods + 128) * clk62_period)
    held = loop.since(begin)
    steps = track_steps(held)
    moved = held[-1].track - held[0].track
    dut._log.info("lock 10 MHz past the edge, TRACK steps %s, %d expected",
                  [(round(t * 1e6), c) for t, c in steps], expected)
    loop.expect(expected != 0 and moved == expected and len(steps) == abs(expected),
                f"TRACK moved {moved} in {len(steps)} steps, {expected} expected")
    last = held[-1]
    loop.expect(last.vlo and not last.vhi, f"VCTRL {last.vctrl:.3f} V outside VLO to VHI")
    loop.expect(all(s.locked for s in held), "lock lost while TRACK moved")
    loop.conclude()


@cocotb.test()
async def track_past_vhi(dut):
    await track_past_edge(dut, True)


@cocotb.test()
async def track_past_vlo(dut):
    await track_past_edge(dut, False)


@cocotb.test()
async def track_relock(dut):
    """TRACK off centre when the reference steps 5 % up: it must be back at the centre with its RC
    bypassed through the search and relock, and leave the bypass once locked again."""
    loop, _ = await lock_from_reset(dut, "tt")
    await settle_locked(loop, 2e-6)
    low, middle, high = thresholds(loop)
    band = loop.samples[-1].band
    target = loop.params.ratio * loop.plant.ref_frequency_hz
    loop.plant.frequency_offset_hz = target - band_frequency(loop, band, high) - 5e6
    sample = await loop.run(10e-6, until=lambda s: s.track != TRACK_CENTRE)
    if not loop.expect(sample is not None, "TRACK did not leave the centre with the lock past VHI"):
        loop.conclude()
    loop.plant.frequency_offset_hz = 0.0
    target_reference(loop, 1.05 * target)
    stepped = loop.time
    sample = await loop.run(5e-6, until=lambda s: not s.locked)
    loop.expect(sample is not None, "lock held 5 us after the reference step")
    sample = await loop.run(40e-6, until=lambda s: s.locked)
    if loop.expect(sample is not None, "no relock"):
        await settle_locked(loop, 3e-6)
    search = [s for s in loop.since(stepped) if not s.locked]
    off = [s for s in search[1:] if s.track != TRACK_CENTRE or not s.track_set]
    loop.expect(bool(search) and not off, f"TRACK {off[0].track} or its bypass off in the search" if off else "")
    last = loop.samples[-1]
    loop.expect(last.locked and not last.track_set, "TRACK_SET still high after the relock")
    loop.conclude()


@cocotb.test()
async def track_drift_at_end_code(dut):
    """TRACK's range cut to about 1 MHz and the lock put 10 MHz past VHI: TRACK walks to its top
    code, and DRIFT is raised only once it is there."""
    loop, _ = await lock_from_reset(dut, "tt")
    await settle_locked(loop, 2e-6)
    track = loop.params.track
    track.offset_hz = [f / 120.0 for f in track.offset_hz]
    low, middle, high = thresholds(loop)
    band = loop.samples[-1].band
    target = loop.params.ratio * loop.plant.ref_frequency_hz
    offset = target - band_frequency(loop, band, high) - 10e6
    for k in range(625):
        loop.plant.frequency_offset_hz = offset * (k + 1) / 625
        await loop.period()
    step_s = loop.track_step_periods * 2 / loop.plant.ref_frequency_hz
    walk = TRACK_TOP - TRACK_CENTRE
    sample = await loop.run((walk + 1) * step_s, until=lambda s: s.track == TRACK_TOP)
    if not loop.expect(sample is not None, f"TRACK at {loop.samples[-1].track}, not {TRACK_TOP}"):
        loop.conclude()
    status, _ = await loop.apb_read(4)
    loop.expect(not status & STATUS_DRIFT, f"DRIFT raised before the end code, status {status:#04x}")
    track, _ = await loop.apb_read(6)
    loop.expect(track == TRACK_TOP, f"the TRACK register reads {track}")
    await loop.run(step_s + 2e-6)
    status, _ = await loop.apb_read(4)
    loop.expect(status & STATUS_DRIFT, f"no DRIFT at code {TRACK_TOP}, status {status:#04x}")
    loop.expect(loop.samples[-1].track == TRACK_TOP and all(s.locked for s in loop.samples[-100:]),
                f"TRACK left {TRACK_TOP} or lock dropped")
    loop.conclude()


@cocotb.test()
async def tail_tracking_ff(dut):
    """Tail trimmed cold at the low-gain fast parameters, then a ramp to 125 C; VGB must end in its window."""
    loop, _ = await lock_from_reset(dut, "ff", -40.0)
    await settle_locked(loop, 2e-6)
    first_code = loop.samples[-1].itail
    periods = 6000
    begin = loop.time
    for k in range(periods):
        loop.plant.temperature = -40.0 + 165.0 * (k + 1) / periods
        await loop.period()
    await loop.run(10e-6)
    held = loop.since(begin)
    loop.expect(all(s.locked for s in held), "lock lost during the ramp")
    last = held[-1]
    dut._log.info("ITAIL %d cold, %d hot, VGB %.3f V", first_code, last.itail, last.vgb)
    loop.expect(last.itail != first_code, "ITAIL never moved")
    loop.expect(not last.vgb_lo and not last.vgb_hi, f"VGB {last.vgb:.3f} V outside its window at the end")
    loop.conclude()


@cocotb.test()
async def tail_tracker_steps(dut):
    """VGB's table moved by the bench while locked at tt and held at one temperature: the tracker
    must step one code at a time to the code where VGB is back in its window, stay there, and step
    the other way when the table moves back past the window."""
    loop, _ = await lock_from_reset(dut, "tt")
    await settle_locked(loop, 2e-6)
    params = loop.params
    measured = list(params.vgb_tables)
    table = vgb_codes(loop)
    first_code = loop.samples[-1].itail
    step = abs(table[first_code] - table[min(first_code + 1, ITAIL_CODES - 1)])
    begin = loop.time
    moved = [0.0]

    def settled_code(code, shift):
        """Where the tracker stops: one code at a time while VGB is outside its window."""
        while code < len(table) - 1 and table[code] + shift > params.vgb_high_v:
            code += 1
        while code > 0 and table[code] + shift < params.vgb_low_v:
            code -= 1
        return code

    async def move(shift, seconds):
        start = moved[0]
        periods = round(seconds * loop.plant.ref_frequency_hz / 2)
        for k in range(periods):
            offset = start + (shift - start) * (k + 1) / periods
            move_tables(params, measured, lambda v: v + offset)
            await loop.period()
        moved[0] = shift
        # a reversal waits eight tracking windows, about 16 us
        await loop.run(30e-6)
        last = loop.samples[-1]
        quiet = {s.itail for s in loop.since(loop.time - 10e-6)}
        loop.expect(len(quiet) == 1, f"ITAIL still moving 10 us after the shift: {sorted(quiet)}")
        loop.expect(not last.vgb_lo and not last.vgb_hi, f"VGB {last.vgb:.3f} V outside its window")
        return last

    up = 2.5 * step
    raised_code = settled_code(first_code, up)
    raised = await move(up, 30e-6)
    loop.expect(raised.itail == raised_code and raised_code > first_code,
                f"ITAIL {first_code} to {raised.itail}, {raised_code} expected")

    down = params.vgb_low_v - table[raised_code] - 0.5 * step
    lowered_code = settled_code(raised_code, down)
    lowered = await move(down, 30e-6)
    loop.expect(lowered.itail == lowered_code and lowered_code < raised_code,
                f"ITAIL {raised.itail} to {lowered.itail}, {lowered_code} expected")

    loop.expect(all(s.locked for s in loop.since(begin)), "lock lost while the tail moved")
    dut._log.info("ITAIL %d at lock, %d raised, %d lowered", first_code, raised.itail, lowered.itail)
    loop.conclude()


@cocotb.test()
async def tail_tracker_without_track(dut):
    """CONTROL.TRACK cleared while locked at tt, then VGB's table raised by 2.5 codes: TRACK keeps
    its code, and the tail tracker still steps up to the code where VGB is back in its window."""
    loop, _ = await lock_from_reset(dut, "tt")
    await settle_locked(loop, 2e-6)
    await loop.apb_write(0, 0x03)
    control, _ = await loop.apb_read(0)
    loop.expect(control == 0x03, f"CONTROL {control:#04x}")
    params = loop.params
    table = vgb_codes(loop)
    first = loop.samples[-1]
    shift = 2.5 * abs(table[first.itail] - table[min(first.itail + 1, ITAIL_CODES - 1)])
    move_tables(params, params.vgb_tables, lambda v: v + shift)
    expected = walk_code(loop)
    begin = loop.time
    clk62_s = 2 / loop.plant.ref_frequency_hz
    await loop.run((abs(expected - first.itail) + 1) * loop.tail_step_periods * clk62_s)
    held = loop.since(begin)
    last = held[-1]
    dut._log.info("ITAIL %d to %d, %d expected; TRACK %d to %d", first.itail, last.itail, expected,
                  first.track, last.track)
    loop.expect(last.itail == expected and expected > first.itail,
                f"ITAIL {first.itail} to {last.itail}, {expected} expected")
    loop.expect(not last.vgb_lo and not last.vgb_hi, f"VGB {last.vgb:.3f} V outside its window")
    loop.expect(all(s.track == first.track and not s.track_set for s in held),
                "TRACK moved with CONTROL.TRACK cleared")
    loop.expect(all(s.locked for s in held), "lock lost while the tail moved")
    loop.conclude()


@cocotb.test()
async def tail_walk_ff_hot(dut):
    """The walk at ff and 125 C with VGB settling as slowly as the walk's wait allows for (a third of
    it): the walk must keep the code that the settled table calls for, without VGB under VGB_LO,
    and lock within the limit with VGB inside its window."""
    def slow(loop):
        settle_s = loop.walk_wait_periods * 2 / loop.params.f_ref / 3
        move_tables(loop.params, loop.params.vgb_tables, settle_s=settle_s)
        dut._log.info("VGB settling in %.3f us", settle_s * 1e6)

    loop, _ = await lock_from_reset(dut, "ff", 125.0, slow)
    held = await settle_locked(loop, 2e-6)
    last = held[-1]
    loop.expect(not last.vgb_lo and not last.vgb_hi, f"VGB {last.vgb:.3f} V outside its window")
    loop.conclude()


@cocotb.test()
async def tail_tracker_wide_step(dut):
    """Locked at tt, the set's VGB table stretched about the window's middle so that one code moves
    VGB by 1.3 windows, the kept code above VGB_HI and the next below VGB_LO. The tracker must come
    to rest, not below the window. No code settles inside, so the tracker limit-cycles until a finer
    tail step makes one code smaller than the window."""
    loop, _ = await lock_from_reset(dut, "tt")
    await settle_locked(loop, 2e-6)
    params = loop.params
    code = loop.samples[-1].itail
    middle = 0.5 * (params.vgb_low_v + params.vgb_high_v)
    table = vgb_codes(loop)
    step = abs(table[code] - table[min(code + 1, ITAIL_CODES - 1)])
    stretch = 1.3 * (params.vgb_high_v - params.vgb_low_v) / step
    centre = table[code] - 0.5 * step
    move_tables(params, params.vgb_tables,
                lambda v: min(max(middle + stretch * (v - centre), VGB_FLOOR), params.vdd))
    dut._log.info("VGB %.3f V at code %d and %.3f V at code %d, window %.3f to %.3f V",
                  settled_vgb(loop, code), code, settled_vgb(loop, code + 1), code + 1,
                  params.vgb_low_v, params.vgb_high_v)

    begin = loop.time
    await loop.run(120e-6)
    held = loop.since(begin)
    changes = [(round((b.time - begin) * 1e6, 1), b.itail) for a, b in zip(held, held[1:])
               if a.itail != b.itail]
    low = [s for s in held if s.vgb < params.vgb_low_v]
    dut._log.info("ITAIL steps %s; VGB under VGB_LO for %.1f of 120 us", changes,
                  len(low) * 2 / params.f_ref * 1e6)
    late = [t for t, _ in changes if t > 60]
    loop.expect(not late, f"ITAIL still moving after 60 us: {len(changes)} steps, the last at "
                f"{changes[-1][0] if changes else 0:.1f} us")
    loop.expect(not held[-1].vgb_lo, f"VGB {held[-1].vgb:.3f} V under VGB_LO at the end")
    loop.expect(all(s.locked for s in held), "lock lost while the tail moved")
    loop.conclude()


@cocotb.test()
async def relock_walk(dut):
    """Locked at tt, the oscillator pushed 200 MHz down until the output turns off: HOLD_VCTRL rises
    and stays up from the loss to the first trial, HOLD_VGB stays down, the tail walks again from
    its lowest code to the code of the settled table, and five trials come before the relock."""
    loop, _ = await lock_from_reset(dut, "tt")
    await settle_locked(loop, 2e-6)
    kept = loop.samples[-1].itail
    begin = loop.time
    loop.plant.frequency_offset_hz = -200e6
    sample = await loop.run(10e-6, until=lambda s: not s.en)
    loop.plant.frequency_offset_hz = 0.0
    if not loop.expect(sample is not None, "EN still on 10 us after the push"):
        loop.conclude()
    lost = sample.time
    sample = await loop.run(40e-6, until=lambda s: s.locked)
    if not loop.expect(sample is not None, "no relock within 40 us"):
        loop.conclude()
    relocked = sample.time
    dut._log.info("loss at %.2f us, relock %.2f us later", (lost - begin) * 1e6, (relocked - lost) * 1e6)
    await settle_locked(loop, 3e-6, "relock")
    check_lock_point(loop, loop.samples[-1])

    search = [s for s in loop.since(lost) if s.time <= relocked]
    loop.expect(not any(s.hold_vgb for s in loop.since(begin)), "HOLD_VGB set by the relock")
    loop.expect(any(s.state == REWALK_STATE for s in loop.since(begin) if s.time <= relocked),
                "no clear of the tail before the walk")
    found = walks(search)
    if not loop.expect(len(found) == 1, f"{len(found)} walks in the relock"):
        loop.conclude()
    walk = found[0]
    loop.expect(walk[0].itail == 0, f"the walk started at code {walk[0].itail}, from code {kept}")
    check_walk(loop, walk)

    # VCTRL held from the loss through the walk, then released once a trial
    releases = loop.edges("hold_vctrl", False, search)
    loop.expect(bool(releases) and releases[0] >= walk[-1].time, "VCTRL released before the walk ended")
    held = [s for s in search if s.state not in LOCKED_STATES and s.time < (releases or [relocked])[0]]
    loop.expect(all(s.hold_vctrl for s in held[2:]), "HOLD_VCTRL dropped between the loss and the first trial")
    loop.expect(len(releases) >= 5, f"{len(releases)} trials before the relock, five expected")
    loop.conclude()


@cocotb.test()
async def registers(dut):
    """Register map, write-one-to-clear status, a restart and a disable through APB."""
    loop, _ = await lock_from_reset(dut, "tt")
    await settle_locked(loop, 3e-6)
    control, _ = await loop.apb_read(0)
    loop.expect(control == 0x07, f"CONTROL {control:#04x}")
    last = loop.samples[-1]
    for address, name in ((1, "band"), (2, "itail"), (3, "duty_code"), (6, "track")):
        value, error = await loop.apb_read(address)
        loop.expect(value == getattr(last, name) and not error, f"register {address} reads {value}")
    status, _ = await loop.apb_read(4)
    loop.expect(status & STATUS_LOCKED and status & STATUS_DUTY_DONE, f"status {status:#04x}")
    _, error = await loop.apb_read(7)
    loop.expect(error, "no PSLVERR at an unused address")

    # restart keeps VGB running
    restarted = loop.time
    await loop.apb_write(0, 0x0F)
    sample = await loop.run(40e-6, until=lambda s: s.locked and s.time > restarted + 1e-6)
    loop.expect(sample is not None, "no lock after a restart")
    loop.expect(not any(s.hold_vgb for s in loop.since(restarted)), "HOLD_VGB set by a restart")
    status, _ = await loop.apb_read(4)
    await loop.apb_write(4, 0x1C)
    cleared, _ = await loop.apb_read(4)
    loop.expect(cleared & 0x1C == 0, f"sticky status {cleared:#04x} after a clear")

    # disable, then a cold start
    loop.allow_cold_start = True
    await loop.apb_write(0, 0x06)
    await loop.run(1e-6)
    last = loop.samples[-1]
    loop.expect(last.hold_vgb and last.hold_vctrl and not last.en and last.itail == 0, "disable left the loop running")
    await loop.apb_write(0, 0x07)
    sample = await loop.run(40e-6, until=lambda s: s.locked)
    loop.expect(sample is not None, "no lock after enable")
    loop.conclude()

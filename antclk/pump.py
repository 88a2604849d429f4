"""Measurements of the detector and pump bench."""

import math

import numpy as np

from antclk.measure import MeasureError, average, charge, crossings


def paired(first, second, what):
    """Two arrays of equal length, two or more points, all of them numbers."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 1 or first.size < 2:
        raise MeasureError(f"{what} need two or more points each, as many of one as of the other")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError(f"{what} must be numbers")
    return first, second


def cycle_charges(time, current, ref_edges, before, after):
    """Charge of each reference cycle, from before ahead of its edge to after past it."""
    return np.array([charge(time, current, edge - before, edge + after) for edge in ref_edges])


def zero_charge_offset(offsets, charges):
    """FB-minus-REF offset at which the pump delivers no net charge, by a straight-line fit.

    The charge must rise with the offset (FB late means UP is longer), so a
    flat or falling fit means the pump or the detector is broken.
    """
    offsets, charges = paired(offsets, charges, "offsets and charges")
    if np.ptp(offsets) <= 0:
        raise MeasureError("the offsets must differ")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasureError(f"charge falls as FB lags ({slope:.3e} C/s)")
    return float(-intercept / slope), float(slope)


def fundamental(time, value, start, period, cycles=1):
    """Peak amplitude of the component at 1/period over whole cycles from start.

    A straight line through the end points is taken off first, so a slow
    drift of VCTRL does not count as ripple.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = start + cycles * period
    if cycles < 1 or not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start}..{stop} lies outside the run")
    grid = np.linspace(start, stop, 400 * cycles + 1)
    wave = np.interp(grid, time, value)
    wave -= wave[0] + (wave[-1] - wave[0]) * (grid - start) / (stop - start)
    phase = 2 * np.pi * (grid - start) / period
    real = np.trapezoid(wave * np.cos(phase), grid)
    imaginary = np.trapezoid(wave * np.sin(phase), grid)
    return float(2 * math.hypot(real, imaginary) / (stop - start))


def spur_dbc(kvco, amplitude, f_ref):
    """Reference sideband of a sinusoidal VCTRL ripple, narrow-band FM."""
    if kvco <= 0 or amplitude <= 0 or f_ref <= 0:
        raise MeasureError("Kvco, ripple and reference frequency must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * f_ref))


def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2 or np.ptp(x) <= 0:
        raise MeasureError("need two or more distinct points")
    return float(np.polyfit(x, y, 1)[0])


def levels_at(time, value, instants, threshold):
    """Logic level (0 or 1) of a waveform at each instant."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasureError("no instant to read")
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasureError("an instant lies outside the run")
    return (np.interp(instants, time, value) > threshold).astype(int)


def mismatch_pct(up, down):
    """Largest difference of the up and down currents, against their mean, in percent."""
    up = np.abs(np.asarray(up, dtype=float))
    down = np.abs(np.asarray(down, dtype=float))
    if up.shape != down.shape or up.size == 0:
        raise MeasureError("need equal, non-empty current vectors")
    mean = (up + down) / 2
    if np.any(mean <= 0):
        raise MeasureError("a pump current is zero")
    ratio = 100 * (up - down) / mean
    return float(ratio[np.argmax(np.abs(ratio))])


def held_move(time, value, reference, held):
    """Farthest excursion over the held window from the average over the reference window.

    Both windows are (start, stop) pairs. The result is signed, so a value
    that fell gives a negative move.
    """
    time, value = paired(time, value, "the waveform's times and values")
    for start, stop in (reference, held):
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError(f"window {start}..{stop} lies outside the run")
    level = average(time, value, *reference)
    inside = (time >= held[0]) & (time <= held[1])
    if not inside.any():
        raise MeasureError("no point in the held window")
    excursion = value[inside] - level
    return float(excursion[np.argmax(np.abs(excursion))])


def window_delay(time, difference, late, threshold):
    """Median time from each rise of UP XOR DN to the lock window's trip, within that pulse.

    Only pulses long enough to trip the window count. A trip with no rise
    of the difference before it, or after the difference has fallen again,
    is not the window's own, and none at all means no pulse was long enough.
    """

    time, difference = paired(time, difference, "times and UP XOR DN")
    late = paired(time, late, "times and the window's trip")[1]
    starts = crossings(time, difference, threshold, "rise")
    ends = crossings(time, difference, threshold, "fall")
    delays = []
    for trip in crossings(time, late, threshold, "rise"):
        before = starts[starts < trip]
        if before.size == 0:
            raise MeasureError(f"the window trips at {trip:.3e} s with no pulse before it")
        start = before[-1]
        if np.any((ends > start) & (ends < trip)):
            raise MeasureError(f"the window trips at {trip:.3e} s after its pulse has ended")
        delays.append(trip - start)
    if not delays:
        raise MeasureError("no pulse trips the lock window")
    return float(np.median(delays))

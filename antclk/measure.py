"""Waveform measurements shared by the benches and the model."""

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with one vector per name.

    wrdata writes a time column before every vector, so the file has
    2 * len(names) columns. Returns the time and a dict of vectors.
    """
    try:
        if not Path(path).stat().st_size:
            raise MeasureError(f"{path} is empty")
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(
            f"{path}: expected {2 * len(names)} columns and some rows, "
            f"found {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal vectors of two or more points")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, cycles=None):
    """Mean frequency from rising-edge times, over the last cycles periods."""
    edges = np.asarray(edges, dtype=float)
    if cycles is None:
        cycles = edges.size - 1
    if cycles < 1 or edges.size < cycles + 1:
        raise MeasureError(f"need {cycles + 1} edges, found {edges.size}")
    span = edges[-1] - edges[-1 - cycles]
    return cycles / span


def edge_offsets(ref_edges, fb_edges, period):
    """For each reference edge, FB's nearest edge minus the reference edge.

    A positive offset means FB lags REF. Reference edges without an FB
    edge within half a period are an error, since the loop has then
    slipped a cycle or the divider has stopped.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to compare")
    nearest = fb_edges[np.argmin(np.abs(fb_edges[None, :] - ref_edges[:, None]), axis=1)]
    offsets = nearest - ref_edges
    if np.any(np.abs(offsets) > period / 2):
        worst = offsets[np.argmax(np.abs(offsets))]
        raise MeasureError(f"an FB edge is {worst * 1e9:.3f} ns from its reference edge")
    return offsets


def worst_offset(offsets, last):
    """Largest offset in magnitude over the last reference cycles."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < last:
        raise MeasureError(f"need {last} reference cycles, found {offsets.size}")
    return float(np.max(np.abs(offsets[-last:])))


def charge(time, current, start, stop):
    """Charge delivered by a current over [start, stop]."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start}..{stop} lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def average(time, value, start, stop):
    """Time average of a waveform over [start, stop]."""
    return charge(time, value, start, stop) / (stop - start)


def settled_value(time, wave, reads, width, still):
    """The value that a wave settles to and its time constant, through one exponential from its
    averages over width before three equally spaced reads. A wave that moves by less than still
    between the last two reads, or that does not decay toward one value, gives its last average
    and no time constant."""
    if not np.isclose(reads[2] - reads[1], reads[1] - reads[0]) or reads[1] <= reads[0]:
        raise ValueError(f"the reads {reads} are not equally spaced")
    first, middle, last = (average(time, wave, read - width, read) for read in reads)
    early, late = first - middle, middle - last
    if abs(late) < still or early * late <= 0 or abs(late) >= abs(early):
        return float(last), None
    ratio = late / early
    return float(last - late * ratio / (1 - ratio)), float((reads[1] - reads[0]) / -np.log(ratio))


def mean_power(time, current, vdd, start, stop):
    """Supply power averaged over [start, stop].

    current is the current delivered by the supply, positive out of its
    positive terminal (ngspice reports a source's current the other way,
    so pass -i(vdd)).
    """
    return vdd * average(time, current, start, stop)


def require_finite(**figures):
    """Fail on a figure that is not a finite number."""
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")


def latest_before(edges, times):
    """For each time, the last edge at or before it."""
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    index = np.searchsorted(edges, times, side="right") - 1
    if edges.size == 0 or np.any(index < 0):
        raise MeasureError("an output edge has no input edge before it")
    return edges[index]


def stage_delay(input_edges, output_edges):
    """Median delay of a stage: each output edge minus the last input edge before it.

    Pass every crossing of the input that can clock the stage, so the delay
    must be shorter than the time between two of them.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if input_edges.size == 0:
        raise MeasureError("no input edge")
    output_edges = output_edges[output_edges > input_edges.min()]
    if output_edges.size == 0:
        raise MeasureError("no output edge after the first input edge")
    return float(np.median(output_edges - latest_before(input_edges, output_edges)))


def cycle_counts(fast_edges, slow_edges):
    """Fast clock cycles in each period of a slow clock divided from it.

    Each slow edge is placed on the fast clock's edge count, and the slow
    clock's mean phase against the fast clock is taken off before rounding.
    A divider whose latency puts its edges right on fast edges then counts
    the same whichever side of them the edges land.
    """
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if slow_edges.size < 2:
        raise MeasureError("need two or more slow edges to count a period")
    if fast_edges.size < 2 or fast_edges[0] > slow_edges[0] or fast_edges[-1] <= slow_edges[-1]:
        raise MeasureError("the fast clock does not span the counted periods")
    index = np.searchsorted(fast_edges, slow_edges, side="right") - 1
    period = fast_edges[index + 1] - fast_edges[index]
    position = index + (slow_edges - fast_edges[index]) / period
    mean_phase = np.angle(np.mean(np.exp(2j * np.pi * position))) / (2 * np.pi)
    return np.diff(np.round(position - mean_phase).astype(int))


def count_error(counts, ratio):
    """Largest count minus the ratio, in magnitude, keeping its sign."""
    errors = np.asarray(counts) - ratio
    if errors.size == 0:
        raise MeasureError("no counts")
    return int(errors[np.argmax(np.abs(errors))])


def correction_pct(offsets, cycles):
    """Share of the first offset removed after the given reference cycles.

    Negative means the error grew, which is a correction of the wrong sign.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < cycles + 1:
        raise MeasureError(f"need {cycles + 1} reference edges, found {offsets.size}")
    if offsets[0] == 0:
        raise MeasureError("no phase step at the first reference edge")
    return float(100 * (1 - offsets[cycles] / offsets[0]))


def rise_time(time, value, low, high):
    """Median 20 to 80 % rise time of every full rising edge between low and high."""
    span = high - low
    starts = crossings(time, value, low + 0.2 * span)
    ends = crossings(time, value, low + 0.8 * span)
    if starts.size == 0 or ends.size == 0:
        raise MeasureError("no full rising edge")
    durations = ends[None, :] - starts[:, None]
    durations = np.where(durations > 0, durations, np.inf).min(axis=1)
    durations = durations[np.isfinite(durations)]
    if durations.size == 0:
        raise MeasureError("no full rising edge")
    return float(np.median(durations))


def peak_amplitude(time, value, start, stop):
    """Mean of the positive and negative peaks of an oscillation over [start, stop], halved."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    window = value[inside]
    if window.size < 3:
        raise MeasureError(f"no samples in {start}..{stop}")
    middle = window[1:-1]
    highs = middle[(middle >= window[:-2]) & (middle > window[2:]) & (middle > 0)]
    lows = middle[(middle <= window[:-2]) & (middle < window[2:]) & (middle < 0)]
    if highs.size == 0 or lows.size == 0:
        raise MeasureError(f"no oscillation in {start}..{stop}")
    return float((highs.mean() - lows.mean()) / 2)

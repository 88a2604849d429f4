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


def mean_power(time, current, vdd, start, stop):
    """Supply power averaged over [start, stop].

    current is the current delivered by the supply, positive out of its
    positive terminal (ngspice reports a source's current the other way,
    so pass -i(vdd)).
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start}..{stop} lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    return vdd * np.trapezoid(samples, grid) / (stop - start)


def require_finite(**figures):
    """Fail on a figure that is not a finite number."""
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")

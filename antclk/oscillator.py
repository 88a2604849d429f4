"""Oscillator measurements: conduction, envelope, hold and device stress."""

import math

import numpy as np

from antclk.measure import MeasureError, crossings


def _window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal vectors of two or more points")
    if not np.all(np.isfinite(value)):
        raise MeasureError("values that are not numbers")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} lies outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the window")
    return time[inside], value[inside]


def cycle_edges(time, differential, start, stop):
    """Rising zero crossings of the tank's differential voltage inside [start, stop]."""
    t, v = _window(time, differential, start, stop)
    edges = crossings(t, v, 0.0)
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} tank cycles in the window")
    return edges


def time_above(time, value, level, start, stop):
    """Time that value spends above level inside [start, stop], edges interpolated."""
    t, v = _window(time, value, start, stop)
    grid = np.unique(np.concatenate(([start], t, [stop])))
    wave = np.interp(grid, time, value)
    rises = crossings(grid, wave, level, "rise")
    falls = crossings(grid, wave, level, "fall")
    # an interval above the level opens at a rise (or the start) and closes at a fall (or the stop)
    opens = np.concatenate(([start] if wave[0] > level else [], rises))
    closes = np.concatenate((falls, [stop] if wave[-1] > level else []))
    if opens.size != closes.size:
        raise MeasureError("crossings of the level do not pair up")
    return float(np.sum(closes - opens))


def conduction_share(time, current, edges, fraction=0.05):
    """Share of a period in which a device's current exceeds a fraction of its peak.

    The peak is the largest current over the cycles between the first and
    last edge, and the share is the mean over those whole cycles.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("need two or more cycle edges")
    start, stop = edges[0], edges[-1]
    _, inside = _window(time, current, start, stop)
    peak = inside.max()
    if peak <= 0:
        raise MeasureError("the device carries no current in the window")
    return time_above(time, current, fraction * peak, start, stop) / (stop - start)


def cycle_amplitudes(time, differential, edges):
    """Half the peak-to-peak differential voltage of each whole cycle."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("need two or more cycle edges")
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    amplitudes = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 4:
            raise MeasureError("a tank cycle holds fewer than four points")
        cycle = differential[inside]
        amplitudes.append((cycle.max() - cycle.min()) / 2)
    return np.array(amplitudes)


def envelope_pct(amplitudes):
    """Peak-to-peak of the amplitude envelope over its mean, in percent."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < 2 or not np.all(np.isfinite(amplitudes)):
        raise MeasureError("need two or more finite amplitudes")
    mean = amplitudes.mean()
    if mean <= 0:
        raise MeasureError("no oscillation")
    return float(100 * (amplitudes.max() - amplitudes.min()) / mean)


def largest_drop(time, value, reference, start, stop):
    """Largest amount by which value falls below reference inside [start, stop]."""
    _, v = _window(time, value, start, stop)
    return float(reference - v.min())


def largest_difference(time, first, second, start, stop):
    """Largest magnitude of first minus second inside [start, stop]."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape:
        raise MeasureError("the two waveforms differ in length")
    _, difference = _window(time, first - second, start, stop)
    return float(np.abs(difference).max())


def bank_stress(time, cells, ground, start, stop):
    """Largest drain-gate and drain-source voltage of the bank's switches and pull-downs.

    cells maps a cell's name to its waveforms (node A, node B, gate). The series
    switch may take either node as its drain. Each node is also read against
    ground, its body, which bounds a pull-down's drain-source voltage wherever
    the node is above the pull-down's source, as in an off cell. Returns
    ((volts, cell), (volts, cell)) for drain-gate and drain-source.
    """
    if not cells:
        raise MeasureError("no bank cells")
    drain_gate = (-1.0, None)
    drain_source = (-1.0, None)
    for name, (node_a, node_b, gate) in cells.items():
        gate_value = max(largest_difference(time, node, gate, start, stop)
                         for node in (node_a, node_b))
        source_value = max(largest_difference(time, node_a, node_b, start, stop),
                           *(largest_difference(time, node, ground, start, stop)
                             for node in (node_a, node_b)))
        if gate_value > drain_gate[0]:
            drain_gate = (gate_value, name)
        if source_value > drain_source[0]:
            drain_source = (source_value, name)
    return drain_gate, drain_source


def harmonic_ratio_db(time, wave, edges, harmonic=2):
    """A harmonic's amplitude over the fundamental's, in dB, over whole cycles between edges.

    The waveform is resampled on a uniform grid, 64 points a cycle, and each
    component is a single-bin Fourier sum at its multiple of the mean cycle frequency.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("need three or more cycle edges")
    cycles = edges.size - 1
    start, stop = edges[0], edges[-1]
    _window(time, wave, start, stop)
    grid = start + (stop - start) * np.arange(64 * cycles) / (64 * cycles)
    samples = np.interp(grid, time, wave)
    phase = 2 * np.pi * cycles * (grid - start) / (stop - start)
    fundamental = np.abs(np.mean(samples * np.exp(-1j * phase)))
    component = np.abs(np.mean(samples * np.exp(-1j * harmonic * phase)))
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return float(20 * np.log10(max(component, 1e-30) / fundamental))


def nearest_band(frequencies, target):
    """The band whose frequency is nearest the target, from {band: hertz}."""
    if not frequencies:
        raise MeasureError("no band frequencies")
    values = {int(band): float(value) for band, value in frequencies.items()}
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise MeasureError("a band frequency that is not a positive number")
    return min(values, key=lambda band: (abs(values[band] - target), band))


def bands_between(frequencies, target, lowest=0, highest=15):
    """Bands still to measure once the measured ones bracket the target.

    The frequency falls as the band code rises. Returns the unmeasured bands
    between the last measured band above the target and the first below it.
    """
    if not frequencies:
        raise MeasureError("no band frequencies")
    measured = sorted((int(band), float(value)) for band, value in frequencies.items())
    if not all(np.isfinite(value) and value > 0 for _, value in measured):
        raise MeasureError("a band frequency that is not a positive number")
    above = [band for band, value in measured if value >= target]
    below = [band for band, value in measured if value < target]
    first = max(above) if above else lowest
    last = min(below) if below else highest
    return [band for band in range(first, last + 1) if band not in dict(measured)]


# Lock band: the logic keeps the band whose VCTRL at 4 GHz lies nearest the middle of the
# monitor's window
LOCK_MIDDLE = 0.9
# The candidate bands run at VLO and VHI besides the middle, so that a lock VCTRL inside the
# monitor's window is read between two levels rather than through a slope from one side of it.
# At ss and 125 C band 1 rose 147 MHz/V below 0.9 V and 115 MHz/V above it, so 0.9 and 1.0 V
# alone kept band 2 (lock VCTRLs 0.676 and 1.099 V against 0.720 and 1.106 V from three levels).
LOCK_LEVELS = (0.7, 1.1)


def lock_vctrl(points, target):
    """VCTRL at which a band's f(VCTRL) meets the target, from {vctrl: hertz} at two or more
    levels: straight between the two levels either side of it, or through the two end levels
    nearest it where it lies beyond them."""
    if len(points) < 2:
        raise MeasureError("a band's lock VCTRL needs its frequency at two or more VCTRL levels")
    pairs = sorted((float(level), float(value)) for level, value in points.items())
    vctrl = np.array([level for level, _ in pairs])
    frequency = np.array([value for _, value in pairs])
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))
            and np.all(frequency > 0)):
        raise MeasureError("a VCTRL level or band frequency that is not a positive number")
    moves = np.diff(frequency)
    if not (np.all(moves > 0) or np.all(moves < 0)) or not np.all(np.diff(vctrl) > 0):
        raise MeasureError("the band's frequency is not monotonic in VCTRL")
    sign = np.sign(moves[0])
    index = int(np.clip(np.searchsorted(sign * frequency, sign * target), 1, vctrl.size - 1))
    low, high = index - 1, index
    return float(vctrl[low] + (target - frequency[low]) * (vctrl[high] - vctrl[low])
                 / (frequency[high] - frequency[low]))


def lock_band(curves, target, middle=LOCK_MIDDLE, span=None):
    """The band whose lock VCTRL lies nearest middle, and each band's lock VCTRL, from
    {band: {vctrl: hertz}}.

    A band whose lock VCTRL lies outside span (low, high), where given, does not reach the
    target there and is not kept. Of two bands equally near, the lower code is kept.
    """
    if not curves:
        raise MeasureError("no band curves")
    locks = {int(band): lock_vctrl(points, target) for band, points in curves.items()}
    reached = {band: lock for band, lock in locks.items()
               if span is None or span[0] <= lock <= span[1]}
    if not reached:
        raise MeasureError(f"no band reaches {target / 1e9:.4f} GHz"
                           + (f" over {span[0]:g} to {span[1]:g} V" if span else ""))
    return min(reached, key=lambda band: (abs(reached[band] - middle), band)), locks


def lock_candidates(frequencies, target, lowest=0, highest=15):
    """The band nearest the target at LOCK_MIDDLE and its neighbours, from {band: hertz}: the
    bands whose lock VCTRL the rule compares, as the loop bench sweeps them."""
    nearest = nearest_band(frequencies, target)
    return [band for band in (nearest - 1, nearest, nearest + 1) if lowest <= band <= highest]


def tracker_code(vgbs, low, high, lowest=0, highest=15):
    """The tail code that the start's search keeps and the tracker holds, from each measured
    code's settled VGB, and the codes still to measure before it is known.

    The search keeps the lowest code whose VGB is not above high and steps back once where
    that code's VGB is below low. Returns (code, []) once the measured codes decide it, or
    (None, codes to measure).
    """
    if not vgbs:
        raise MeasureError("no settled code")
    if not all(np.isfinite(vgb) for vgb in vgbs.values()):
        raise MeasureError("a settled VGB that is not a number")
    not_high = [code for code, vgb in vgbs.items() if vgb <= high]
    if not not_high:
        top = max(vgbs)
        return (highest, []) if top == highest else (None, [top + 1])
    code = min(not_high)
    if code > lowest and code - 1 not in vgbs:
        return None, [code - 1]
    if vgbs[code] < low and code > lowest:
        return code - 1, []
    return code, []


def track_margins(cold_hz, hot_hz, track_spans, search_offsets):
    """Drift and TRACK's margin on each side, in hertz.

    track_spans holds (below, above) for each temperature end: how far TRACK's
    usable end codes move the band from its centre code, both positive.
    search_offsets holds (below, above) for each end: f(VLO) - f(VMIN) and
    f(VMAX) - f(VHI), taken by size. The worse end counts on each side. Returns
    (drift, margin below, margin above), drift being cold minus hot.
    """
    spans = np.asarray(track_spans, dtype=float)
    offsets = np.asarray(search_offsets, dtype=float)
    if spans.ndim != 2 or spans.shape[1:] != (2,) or offsets.ndim != 2 or offsets.shape[1:] != (2,):
        raise MeasureError("spans and offsets must be (below, above) pairs")
    if spans.size == 0 or offsets.size == 0:
        raise MeasureError("no TRACK spans or search offsets")
    if not (np.all(np.isfinite(spans)) and np.all(np.isfinite(offsets))
            and np.isfinite(cold_hz) and np.isfinite(hot_hz)):
        raise MeasureError("a figure that is not a number")
    if np.any(spans <= 0):
        raise MeasureError("TRACK does not move the band away from its centre on each side")
    drift = float(cold_hz - hot_hz)
    need = abs(drift) + np.abs(offsets).max(axis=0)
    below, above = spans.min(axis=0) - need
    return drift, float(below), float(above)


# The VGB table that the start and temperature benches print, one '# vgb_state' line a settled
# state

STATE_FIELDS = ("band", "temp", "code", "from", "vgb_v", "settle_ns", "amplitude_v",
                "frequency_ghz", "conduction_pct", "envelope_pct", "pair_vdg_v", "pair_vds_v",
                "bank_vdg_v", "bank_vds_v", "varactor_oxide_v", "thick_varactor_oxide_v",
                "window")


def parse_state_table(text):
    """Rows of the VGB table from a bench's log, each a dict of STATE_FIELDS; a garbled row
    fails. A settling time may be nan (a step too small to time); VGB and the temperature may
    not."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("# vgb_state "):
            continue
        fields = dict(token.split("=", 1) for token in line.split()[2:] if "=" in token)
        if set(fields) != set(STATE_FIELDS) or len(line.split()) != len(STATE_FIELDS) + 2:
            raise MeasureError(f"garbled VGB table line: {line!r}")
        row = {}
        for name, value in fields.items():
            try:
                if name in ("band", "code"):
                    row[name] = int(value)
                elif name in ("from", "window"):
                    row[name] = value
                else:
                    row[name] = float(value)
            except ValueError:
                raise MeasureError(f"garbled VGB table value {name}={value}") from None
        if not (math.isfinite(row["temp"]) and math.isfinite(row["vgb_v"])):
            raise MeasureError(f"garbled VGB table line: {line!r}")
        rows.append(row)
    if not rows:
        raise MeasureError("no VGB table in the log")
    return rows

"""Duty, half periods, swing and the chopped duty calibration of the CML output."""

import json
import math
import os
from pathlib import Path

import numpy as np

from antclk.measure import MeasureError, crossings


def _window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal vectors of two or more points")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"no samples in {start:.4g}..{stop:.4g}")
    return time[inside], value[inside]


def _edges(time, positive, negative, start, stop):
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if positive.shape != negative.shape:
        raise MeasureError("the two outputs must be equal vectors")
    t, v = _window(time, positive - negative, start, stop)
    return crossings(t, v, 0.0, "rise"), crossings(t, v, 0.0, "fall")


def duty_pct(time, positive, negative, start, stop):
    """Share of each period in which positive is above negative, over whole periods, in %.

    Every period runs from one rising crossing of positive minus negative to the
    next, so the result does not depend on where the window cuts the waveform.
    """
    rises, falls = _edges(time, positive, negative, start, stop)
    if rises.size < 3:
        raise MeasureError(f"need three rising crossings, found {rises.size}")
    high = []
    for begin, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        if fall.size != 1:
            raise MeasureError(f"period at {begin:.4g} s has {fall.size} falling crossings")
        high.append(fall[0] - begin)
    return float(100 * np.sum(high) / (rises[-1] - rises[0]))


def min_half_pct(time, positive, negative, start, stop, period):
    """Shortest time between two crossings of positive minus negative, as a share of period."""
    rises, falls = _edges(time, positive, negative, start, stop)
    edges = np.sort(np.concatenate([rises, falls]))
    if edges.size < 3:
        raise MeasureError(f"need three crossings, found {edges.size}")
    if period <= 0:
        raise MeasureError("the period must be positive")
    return float(100 * np.min(np.diff(edges)) / period)


def cycle_swing(time, value, start, stop):
    """Mean of each cycle's maximum less the mean of each cycle's minimum.

    Cycles are cut where the waveform crosses its own mean, so a slow settling
    tail or a single overshoot moves the figure far less than a plain peak to peak.
    """
    t, v = _window(time, value, start, stop)
    level = float(np.mean(v))
    cuts = np.sort(np.concatenate([crossings(t, v, level, "rise"), crossings(t, v, level, "fall")]))
    if cuts.size < 5:
        raise MeasureError(f"need two cycles about the mean, found {cuts.size} crossings")
    highs, lows = [], []
    for begin, end in zip(cuts[:-1], cuts[1:]):
        segment = v[(t > begin) & (t < end)]
        if segment.size == 0:
            continue
        if segment.mean() > level:
            highs.append(segment.max())
        else:
            lows.append(segment.min())
    if not highs or not lows:
        raise MeasureError("no full cycle about the mean")
    return float(np.mean(highs) - np.mean(lows))


def peak_to_peak(time, value, start, stop):
    """Largest minus smallest value over [start, stop]."""
    _, v = _window(time, value, start, stop)
    return float(np.ptp(v))


class DutySearch:
    """Six-bit successive approximation of the duty code on duty_det's comparator.

    With CHOP low the comparator is high when OUTP's duty is above 50 %, and a
    higher code lowers the duty, so a high comparator keeps the bit under trial.
    CHOP inverts the comparator's input, so with CHOP high a low comparator
    keeps it. Either way the search ends on the largest code that still reads
    as a duty above 50 %, shifted by the comparator's offset in opposite
    directions in the two chopper states.
    """

    def __init__(self, chop, bits=6):
        self.chop = bool(chop)
        self.bits = bits
        self.code = 0
        self.bit = bits - 1
        self.decisions = []

    @property
    def done(self):
        return self.bit < 0

    @property
    def trial(self):
        if self.done:
            raise MeasureError("the search has finished")
        return self.code | (1 << self.bit)

    def decide(self, comparator_high):
        trial = self.trial
        keep = bool(comparator_high) != self.chop
        if keep:
            self.code = trial
        self.decisions.append((trial, bool(comparator_high)))
        self.bit -= 1
        return self.code


def chopped_code(code_chop_low, code_chop_high, bits=6):
    """The two searches' codes averaged, rounding a half up."""
    for code in (code_chop_low, code_chop_high):
        if not 0 <= code < 1 << bits or int(code) != code:
            raise MeasureError(f"duty code {code} is not a {bits}-bit code")
    return (int(code_chop_low) + int(code_chop_high) + 1) // 2


def settled(swings, move, holds=2):
    """True once each of the last holds changes from one chunk's swing to the next is under
    move, a share of the later swing.

    One small change can be the turn of a ringing envelope, so more than one must hold.
    """
    swings = np.asarray(swings, dtype=float)
    if swings.ndim != 1 or np.any(~np.isfinite(swings)) or np.any(swings <= 0):
        raise MeasureError(f"swings must be positive numbers, not {swings!r}")
    if move <= 0 or holds < 1:
        raise MeasureError("the move must be positive and holds one or more")
    if swings.size < holds + 1:
        return False
    last = swings[-holds - 1:]
    return bool(np.all(np.abs(np.diff(last)) < move * last[1:]))


STATE_KEYS = ("swing_v", "tail_code", "band")


def publish_state(path, state):
    """Write the settled state whole, so that a reader never sees half of it."""
    missing = [key for key in STATE_KEYS if key not in state]
    if missing:
        raise MeasureError(f"the settled state lacks {', '.join(missing)}")
    part = Path(f"{path}.part")
    part.write_text(json.dumps(state))
    os.replace(part, path)


def read_state(path):
    """The settled state that publish_state wrote."""
    try:
        state = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the settled state {path}: {error}") from error
    if not isinstance(state, dict) or any(key not in state for key in STATE_KEYS):
        raise MeasureError(f"the settled state {path} lacks one of {', '.join(STATE_KEYS)}")
    swing = state["swing_v"]
    if not isinstance(swing, (int, float)) or not math.isfinite(swing) or swing <= 0:
        raise MeasureError(f"the settled state {path} holds no swing")
    return state

import os
import sys
from pathlib import Path

import numpy as np
import pytest

os.environ.setdefault("SIGNOFF_DIR", "/tmp")
os.environ.setdefault("SIGNOFF_VDD", "1.8")
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import decks  # noqa: E402
import osc_start  # noqa: E402
from antclk.measure import MeasureError  # noqa: E402


def flags(times):
    return {"v(vgb_lo)": np.where(times < 2e-9, 1.8, 0.0),
            "v(vgb_hi)": np.where(times < 2e-9, 0.0, 1.8)}


def test_flags_read_at_the_moment():
    times = np.linspace(0, 4e-9, 41)
    values = flags(times)
    assert osc_start.flags_at(times, values, 1.5e-9) == (1.8, 0.0)
    assert osc_start.flags_at(times, values, 3e-9) == (0.0, 1.8)


def test_flags_outside_the_run_fail():
    times = np.linspace(0, 4e-9, 41)
    with pytest.raises(MeasureError):
        osc_start.flags_at(times, flags(times), 5e-9)
    with pytest.raises(MeasureError):
        osc_start.flags_at(np.array([]), {"v(vgb_lo)": [], "v(vgb_hi)": []}, 0.0)


def test_track_ends_alter_every_bit():
    low, high = (dict(osc_start.track_changes(code)) for code in osc_start.TRACK_ENDS)
    assert len(low) == decks.TRACK_BITS
    assert set(low.values()) == {0.0}
    assert set(high.values()) == {decks.vdd}
    assert osc_start.TRACK_ENDS == (0, 2 ** decks.TRACK_BITS - 1)


def test_garbled_track_source_fails(monkeypatch):
    monkeypatch.setattr(osc_start, "track_sources", lambda code: ["vtrack3 track3 0"])
    with pytest.raises(MeasureError):
        osc_start.track_changes(0)


def test_decision_states():
    assert osc_start.decision_state(0.0, 1.8) == "high"
    assert osc_start.decision_state(1.8, 0.0) == "low"
    assert osc_start.decision_state(0.0, 0.0) == "in window"


def probe_steps(monkeypatch, probes):
    monkeypatch.setattr(osc_start, "deck", lambda title, body: body)
    text = osc_start.sequence_deck(1e-6, 60e-9, 256e-9, 250e-9, probes=probes)
    control = text[text.index('echo "chosen_code'):]
    return [line for line in control.splitlines() if line.startswith(("alter", "let next"))]


def test_probes_run_on_past_the_last(monkeypatch):
    steps = probe_steps(monkeypatch, [([("vctrl", 0.5)], 30e-9)])
    assert steps == ["alter vctrl dc = 0.5", "let next = next + 3.000000e-08",
                     "let next = next + 1.000000e-09"]


def test_no_probes_no_run_on(monkeypatch):
    assert probe_steps(monkeypatch, ()) == []

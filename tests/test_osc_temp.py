import os
import sys
from pathlib import Path

import pytest

os.environ.setdefault("SIGNOFF_DIR", "/tmp")
os.environ.setdefault("SIGNOFF_VDD", "1.8")
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import osc_start  # noqa: E402
import osc_temp  # noqa: E402
from antclk.measure import MeasureError  # noqa: E402

WINDOW = {"low": 1.02, "high": 1.35}


def figures(vgb, window=WINDOW):
    lines = osc_temp.vgb_figures("hot", vgb, window)
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_vgb_inside_its_window():
    found = figures(1.20)
    assert found == {"hot_vgb_v": 1.20, "hot_vgb_lo_v": 1.02, "hot_vgb_hi_v": 1.35,
                     "hot_vgb_in_window": 1}


@pytest.mark.parametrize("vgb", [0.95, 1.42])
def test_vgb_outside_either_bound(vgb):
    found = figures(vgb)
    assert found["hot_vgb_in_window"] == 0
    assert (found["hot_vgb_lo_v"], found["hot_vgb_hi_v"]) == (1.02, 1.35)


def test_swapped_or_garbled_window_fails():
    with pytest.raises(MeasureError):
        figures(1.20, {"low": 1.35, "high": 1.02})
    with pytest.raises(MeasureError):
        figures(float("nan"))
    with pytest.raises(KeyError):
        figures(1.20, {"low": 1.02})


def test_probe_waits_three_gate_bias_time_constants_before_its_read():
    assert osc_temp.PROBE - osc_start.READ >= 3 * osc_temp.GATE_BIAS_TAU - 1e-12
    assert osc_temp.GATE_BIAS_TAU >= 60e-9

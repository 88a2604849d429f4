#!/usr/bin/env python3
"""Generates doc/tuning.png and doc/lock.png from the tt runs of the osc and loop benches.

Run `make plots` (or `make lock` for the lock plot alone) after `signoff sim` or `signoff run`
has left the tt runs under build/signoff; each plot names the run that it read.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SIM = ROOT / "build" / "signoff"
RUNS = {
    "signoff sim signoff/antclk.toml {bench} --corner tt": SIM / "antclk.sim.{bench}" / "spec",
    "signoff run signoff/antclk.toml": SIM / "antclk" / "spec",
}


def latest(bench, name):
    """Newest tt output of a bench, from signoff sim or signoff run, and the command that made it."""
    found = [(path.stat().st_mtime, path, command.format(bench=bench))
             for command, folder in RUNS.items()
             for path in [Path(str(folder).format(bench=bench)) / bench / "tt" / name]
             if path.exists()]
    if not found:
        raise SystemExit(f"no tt run of bench {bench} left {name} under {SIM}")
    _, path, command = max(found)
    return path, command


def read_columns(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return {key: [float(row[key]) for row in rows] for key in rows[0]}


def osc_points():
    """Band frequencies at VCTRL 0.4 and 1.4 V from the osc bench's tt run."""
    log, command = latest("osc", "run.log")
    values = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip().startswith("f_b"):
            values[name.strip()] = float(value.split()[0])
    low, high = [], []
    for band in range(16):
        try:
            low.append(values[f"f_b{band}_v04_ghz"])
            high.append(values[f"f_b{band}_v14_ghz"])
        except KeyError as missing:
            raise SystemExit(f"{log}: no figure {missing}")
    return low, high, command


def tuning():
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    low, high, osc_command = osc_points()
    loop_log, loop_command = latest("loop", "command.log")
    for band in range(16):
        axis.plot([0.4, 1.4], [low[band], high[band]], color="0.75", linewidth=0.8)
    for path in sorted(loop_log.parent.glob("tuning_band*.csv")):
        curve = read_columns(path)
        band = path.stem[len("tuning_band"):]
        axis.plot(curve["vctrl_v"], [f / 1e9 for f in curve["f_hz"]], marker=".",
                  label=f"band {band}, loop bench preset")
    axis.axhline(4.0, color="k", linewidth=0.6, linestyle=":")
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Tuning at tt, schematic (grey: osc bench, 16 bands at 0.4 and 1.4 V)",
                   fontsize=10)
    axis.legend(fontsize=8)
    commands = osc_command if osc_command == loop_command else f"{osc_command}; {loop_command}"
    figure.text(0.01, 0.01, f"{commands} (benches osc and loop)", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc" / "tuning.png")


def lock():
    lock_csv, command = latest("loop", "lock.csv")
    data = read_columns(lock_csv)
    time_us = [t * 1e6 for t in data["time_after_release_s"]]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    top.plot(time_us, [o * 1e12 for o in data["fb_minus_ref_s"]], marker=".", markersize=3)
    top.axhline(50, color="r", linewidth=0.6, linestyle=":")
    top.axhline(-50, color="r", linewidth=0.6, linestyle=":")
    top.set_ylabel("FB - REF (ps)")
    top.set_title("Closed loop at tt, schematic, 0.6 ns phase step", fontsize=10)
    bottom.plot(time_us, data["vctrl_v"], marker=".", markersize=3)
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time after the hold is released (us)")
    figure.text(0.01, 0.01, f"{command} (bench loop)", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc" / "lock.png")


if __name__ == "__main__":
    plots = {"tuning": tuning, "lock": lock}
    for name in sys.argv[1:] or plots:
        if name not in plots:
            raise SystemExit(f"unknown plot {name}; choose from {', '.join(plots)}")
        plots[name]()

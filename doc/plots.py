#!/usr/bin/env python3
"""Generates doc/tuning.png, doc/lock.png and doc/phase_noise.png from the benches' runs.

Run `make plots` (or `make lock` for the lock plot alone) after `signoff sim` or `signoff run`
has left the runs under build/signoff; each plot names the run that it read.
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
    fit = loop_log.parent / "fit.csv"
    if fit.exists():
        curve = read_columns(fit)
        axis.plot(curve["vctrl_v"], [f / 1e9 for f in curve["f_hz"]], "k+",
                  label="lock band, loop bench fit points")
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
    settling_csv, command = latest("loop", "settling.csv")
    runs = {name: settling_csv.parent / f"{name}.csv" for name in ("transistor", "model")}
    for path in runs.values():
        if not path.exists():
            raise SystemExit(f"{path} is missing: the run that left {settling_csv} is not whole")
    settling = read_columns(settling_csv)
    transistor = read_columns(runs["transistor"])
    model = read_columns(runs["model"])
    figure, (whole, start) = plt.subplots(2, 1, figsize=(6, 5.5), dpi=100)

    def picoseconds(run, cycles=None):
        return [o * 1e12 for o in run["fb_minus_ref_s"][:cycles]]

    cycles = len(settling["time_after_step_s"])
    whole.plot([t * 1e6 for t in settling["time_after_step_s"]], picoseconds(settling),
               marker=".", markersize=3, label="settling run, schematic")
    whole.plot([t * 1e6 for t in model["time_after_step_s"][:cycles]], picoseconds(model, cycles),
               color="k", linewidth=0.8, label="model")
    for bound in (50, -50):
        whole.axhline(bound, color="r", linewidth=0.6, linestyle=":")
    whole.set_xlabel("time after the step (us)")
    whole.set_ylabel("FB - REF (ps)")
    whole.set_title("Settling run at tt: loop path on transistors, oscillator and dividers "
                    "fitted", fontsize=9)
    whole.legend(fontsize=8)

    cycles = len(transistor["time_after_step_s"])
    start.plot(range(cycles), picoseconds(settling, cycles), marker="o", markersize=3,
               label="settling run")
    start.plot(range(cycles), picoseconds(transistor), marker="s", markersize=3,
               label="transistor run, every block on transistors")
    start.plot(range(cycles), picoseconds(model, cycles), color="k", linewidth=0.8,
               label="model, from the same bench's block runs")
    start.set_xlabel("reference cycle after the step")
    start.set_ylabel("FB - REF (ps)")
    start.set_title("The first ten cycles, schematic and model", fontsize=9)
    start.legend(fontsize=8)
    figure.text(0.01, 0.01, f"{command} (bench loop)", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc" / "lock.png")


def phase_noise():
    """Phase noise by source at tt and ss from the osc_noise bench, an estimate."""
    figure, axes = plt.subplots(1, 2, figsize=(9, 4), dpi=100, sharey=True)
    commands = []
    for axis, corner in zip(axes, ("tt", "ss")):
        found = [(path.stat().st_mtime, path, command.format(bench="osc_noise"))
                 for command, folder in RUNS.items()
                 for path in [Path(str(folder).format(bench="osc_noise")) / "osc_noise" / corner
                              / "phase_noise.csv"]
                 if path.exists()]
        if not found:
            raise SystemExit(f"no {corner} run of bench osc_noise left phase_noise.csv under {SIM}")
        _, path, command = max(found)
        commands.append(f"{command.replace(' --corner tt', '')}, {corner}")
        columns = read_columns(path)
        offsets = [f / 1e6 for f in columns.pop("offset_hz")]
        axis.semilogx(offsets, columns.pop("total_dbc_hz"), color="k", linewidth=2, label="total")
        for name, values in columns.items():
            axis.semilogx(offsets, values, linewidth=1,
                          label=name.removesuffix("_dbc_hz").replace("_", " "))
        axis.set_xlabel("offset (MHz)")
        axis.set_title(f"{corner}: schematic, estimate from the ISF and .noise", fontsize=9)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("L (dBc/Hz)")
    axes[0].legend(fontsize=7)
    figure.text(0.01, 0.01, "; ".join(commands) + " (bench osc_noise)", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc" / "phase_noise.png")


if __name__ == "__main__":
    plots = {"tuning": tuning, "lock": lock, "phase_noise": phase_noise}
    for name in sys.argv[1:] or plots:
        if name not in plots:
            raise SystemExit(f"unknown plot {name}; choose from {', '.join(plots)}")
        plots[name]()

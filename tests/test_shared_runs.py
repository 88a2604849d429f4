"""Runs shared between two benches at one corner (benches/decks.py, launch with shared=True).

Each bench is a process of its own with its own SIGNOFF_DIR, as under the sign-off tool; the
decks are a small RC charged by a step, whose capacitor voltage at 1 ns is 1 - exp(-1).
"""

import os
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

BENCH = textwrap.dedent("""
    import sys
    sys.path.insert(0, {benches!r})
    import decks
    text = ("* rc\\n.include " + decks.env["SIGNOFF_HEADER"] + "\\n"
            + "vin in 0 pwl(0 0 1p 1)\\nr1 in out {ohms}\\nc1 out 0 1p\\n"
            + decks.transient(1e-9, 1e-12) + ".end\\n")
    times, values, _ = decks.finish(decks.launch("rc", text, ["v(out)"], shared={shared}))
    print(f"{{values['v(out)'][-1]:.6f}}")
""")


def bench_dir(tmp_path, bench):
    folder = tmp_path / "build" / "signoff" / "antclk" / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* the header of bench {bench}\n.param vdd = 1\n")
    (folder / "cells.spice").write_text(f"* the cells of bench {bench}\n")
    return folder


def start(folder, ohms=1000, shared=True):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.0",
               SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"))
    script = BENCH.format(benches=str(ROOT / "benches"), ohms=ohms, shared=shared)
    return subprocess.Popen([sys.executable, "-c", script], env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)


def result(process):
    out, err = process.communicate(timeout=120)
    assert process.returncode == 0, err
    return float(out.split()[-1])


def shared_files(tmp_path):
    return sorted(p.suffix for p in (tmp_path / "build/signoff/antclk/shared_runs").iterdir())


def test_one_run_serves_both_benches(tmp_path):
    first, second = bench_dir(tmp_path, "loop"), bench_dir(tmp_path, "model")
    runs = [start(first), start(second)]
    values = [result(run) for run in runs]
    assert values[0] == pytest.approx(1 - np.exp(-1), abs=2e-3)
    assert values[0] == values[1]
    notes = ["read from the run of another bench" in (folder / "rc.out").read_text()
             for folder in (first, second)]
    # exactly one bench ran the deck and the other read it
    assert sorted(notes) == [False, True]
    assert shared_files(tmp_path) == [".claim", ".dat", ".log", ".out", ".rc"]


def test_another_deck_runs_on_its_own(tmp_path):
    first, second = bench_dir(tmp_path, "loop"), bench_dir(tmp_path, "model")
    values = [result(start(first, ohms=1000)), result(start(second, ohms=2000))]
    assert values[1] == pytest.approx(1 - np.exp(-0.5), abs=2e-3)
    assert values[0] != values[1]
    for folder in (first, second):
        assert "read from the run" not in (folder / "rc.out").read_text()


def test_a_claim_whose_bench_ended_is_run_again(tmp_path):
    first, second = bench_dir(tmp_path, "loop"), bench_dir(tmp_path, "model")
    result(start(first))
    shared = tmp_path / "build/signoff/antclk/shared_runs"
    claim = next(shared.glob("*.claim"))
    # the claim stays, but its bench left no data and no status, and has ended
    for path in shared.iterdir():
        if path != claim:
            path.unlink()
    ended = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"],
                           capture_output=True, text=True, check=True)
    claim.write_text(f"{ended.stdout.strip()} elsewhere\n")
    assert result(start(second)) == pytest.approx(1 - np.exp(-1), abs=2e-3)
    assert "read from the run" not in (second / "rc.out").read_text()


def test_a_failed_run_fails_both_benches(tmp_path):
    first, second = bench_dir(tmp_path, "loop"), bench_dir(tmp_path, "model")
    runs = [start(first, ohms="bad"), start(second, ohms="bad")]
    for run in runs:
        run.communicate(timeout=120)
        assert run.returncode != 0

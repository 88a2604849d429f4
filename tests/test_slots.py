"""The bound on ngspice processes over a sign-off run (antclk/slots.py), with short sleeps."""

import subprocess
import time

import pytest

from antclk import slots


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    corner = tmp_path / "build" / "signoff" / "antclk" / "spec" / "loop" / "tt"
    corner.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(corner))
    monkeypatch.setattr(slots, "count", lambda: 2)
    monkeypatch.setattr(slots, "POLL", 0.05)
    return tmp_path / "build" / "signoff" / "antclk"


def test_the_folder_is_the_runs_own(run_folder):
    assert slots.slot_folder() == (run_folder / slots.FOLDER).resolve()


def test_no_folder_outside_a_signoff_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert slots.slot_folder() is None
    assert slots.acquire() is None
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    assert slots.slot_folder() is None
    # without slots the process simply starts
    assert slots.start(subprocess.Popen, ["true"]).wait() == 0


def test_a_third_process_waits_for_a_slot(run_folder):
    started = time.monotonic()
    first = [slots.start(subprocess.Popen, ["sleep", "0.6"]) for _ in range(2)]
    assert time.monotonic() - started < 0.3
    third = slots.start(subprocess.Popen, ["sleep", "0.1"])
    waited = time.monotonic() - started
    assert 0.5 < waited < 2.0
    for process in (*first, third):
        assert process.wait() == 0


def test_a_slot_frees_when_its_process_is_killed(run_folder):
    held = [slots.start(subprocess.Popen, ["sleep", "30"]) for _ in range(2)]
    held[1].kill()
    held[1].wait()
    started = time.monotonic()
    handle = slots.acquire()
    assert time.monotonic() - started < 0.5
    handle.close()
    held[0].kill()
    held[0].wait()


def test_the_caller_keeps_no_slot(run_folder):
    process = slots.start(subprocess.Popen, ["sleep", "0.3"])
    process.wait()
    # both slots are free again once the process has ended
    handles = [slots.acquire(), slots.acquire()]
    assert all(handles)
    for handle in handles:
        handle.close()

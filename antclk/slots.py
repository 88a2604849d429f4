"""One ngspice process a core over all the benches of a sign-off run.

The sign-off tool starts several benches at once and each bench starts several
ngspice processes of one thread, so without a bound the machine runs two to
three of them a core. Sixteen copies of one oscillator deck on eight cores took
91 s where two rounds of eight took 82 s (README, Simulation cost), so each
process takes a slot here before it starts: a file in the run's folder that it
holds locked for as long as it lives. A process is handed its slot's open file,
so the slot frees when the process ends, however it ends.
"""

import fcntl
import os
import time
from pathlib import Path

POLL = 0.5
FOLDER = "ngspice_slots"


def slot_folder(signoff_dir=None):
    """The sign-off run's folder of slots, two levels above a bench's corner folder
    (build/signoff/NAME/spec/BENCH/CORNER), or None outside such a folder."""
    signoff_dir = signoff_dir or os.environ.get("SIGNOFF_DIR")
    if not signoff_dir:
        return None
    parents = Path(signoff_dir).resolve().parents
    if len(parents) < 4:
        return None
    return parents[2] / FOLDER


def count():
    return os.cpu_count() or 1


def acquire(folder=None, slots=None):
    """An open file whose lock holds one slot, waiting until one is free; None where there is
    no sign-off run's folder. The caller passes the file to its process and closes its own copy
    (start)."""
    folder = folder or slot_folder()
    if folder is None:
        return None
    folder.mkdir(parents=True, exist_ok=True)
    slots = slots or count()
    while True:
        for k in range(slots):
            handle = open(folder / f"slot{k}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        time.sleep(POLL)


def start(popen, command, **options):
    """popen(command, **options) once a slot is free; the process keeps the slot until it ends."""
    handle = acquire()
    if handle is None:
        return popen(command, **options)
    try:
        return popen(command, pass_fds=(handle.fileno(),), **options)
    finally:
        handle.close()

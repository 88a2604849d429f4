"""Logic bench: the RTL's cocotb cases against the loop model, then the Icarus reset test."""

import argparse
import ast
import os
import queue
import shutil
import subprocess
import sys
import threading
import time
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES_FILE = ROOT / "tests" / "logic" / "logic_cases.py"
RUNNER = ROOT / "tests" / "logic" / "runner.py"
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import runner  # noqa: E402

# The cases are independent, so two simulators take them in turn, the bench's share of the machine.
WORKERS = 2

# The temperature ramps and the walk to TRACK's end code take most of the time; they go first so
# that the workers finish together.
LONG_CASES = ("temperature_", "track_round_trip_", "track_drift_at_end_code")


def case_names():
    """Names of the cocotb tests, read from the source so that a case lost in a crash is noticed."""
    tree = ast.parse(CASES_FILE.read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    return names


def run_order(names):
    return sorted(names, key=lambda name: not name.startswith(LONG_CASES))


def run_case(image, name, params):
    """One case in its own simulator on a built image; its outcome, or none where it crashed."""
    results = image / f"{name}.xml"
    results.unlink(missing_ok=True)
    command = [sys.executable, str(RUNNER), "case", str(image), name, str(results)]
    if params is not None:
        command.append(str(params))
    with open(image / f"{name}.out", "w") as output:
        subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, check=False)
    try:
        return runner.case_outcomes(results)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic bench: {name} left no results ({error})", file=sys.stderr)
        return []


def run_all(work, names, params):
    pending = queue.Queue()
    for name in run_order(names):
        pending.put(name)
    outcome = []
    lock = threading.Lock()

    def worker(image):
        while True:
            try:
                name = pending.get_nowait()
            except queue.Empty:
                return
            result = run_case(image, name, params)
            with lock:
                outcome.extend(result)

    images = [work / f"cocotb-{index}" for index in range(WORKERS)]
    for image in images:
        runner.build(image)
    threads = [threading.Thread(target=worker, args=(image,)) for image in images]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return outcome


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path,
                        default=os.environ.get(runner.PARAMS_VARIABLE) or None,
                        help="folder of parameter sets in place of tests/cases, for trial runs")
    options = parser.parse_args(arguments)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic bench: {tool} not found", file=sys.stderr)
            return 1
    params = options.params.resolve() if options.params else None
    if params is not None and not params.is_dir():
        print(f"logic bench: no folder {params}", file=sys.stderr)
        return 1
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    expected = case_names()
    if not expected:
        print("logic bench: no cases found", file=sys.stderr)
        return 1

    start = time.monotonic()
    outcome = dict(run_all(work, expected, params))
    missing = sorted(set(expected) - set(outcome))
    if set(outcome) != set(expected):
        print(f"logic bench: cases did not all report, missing {missing}", file=sys.stderr)
        return 1
    unknown = runner.reset_test(work / "reset")

    if params is not None:
        print(f"# parameter sets from {params}")
    for name in expected:
        print(f"case {name}: {'pass' if outcome[name] else 'MISS'}")
    failures = sum(1 for name in expected if not outcome[name])
    print(f"failures = {failures}")
    print(f"cases = {len(expected)}")
    print(f"unknown_outputs = {unknown}")
    print(f"logic bench: {len(expected)} cases in {time.monotonic() - start:.0f} s on {WORKERS} "
          f"simulators", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception:
        traceback.print_exc()
        sys.exit(2)

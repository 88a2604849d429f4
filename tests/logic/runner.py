"""Builds and runs the logic's reset test and cocotb cases on Icarus."""

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "antclk_logic"

# named in loop.py, which the simulator's Python reads
PARAMS_VARIABLE = "ANTCLK_PARAMS_DIR"


def reset_test(build_dir):
    """Returns the number of output bits that were unknown after reset."""
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image),
                    *map(str, RTL), str(HERE / "reset_test.sv")], check=True)
    log = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    (build_dir / "reset_test.log").write_text(log)
    return unknown_outputs(log)


def unknown_outputs(log):
    """The reset test's count of unknown output bits; a log without one complete result fails."""
    found = re.findall(r"^unknown_outputs = (\d+)$", log, re.MULTILINE)
    checks = re.findall(r"^reset_checks = (\d+)$", log, re.MULTILINE)
    if len(found) != 1 or len(checks) != 1 or int(checks[0]) == 0:
        raise RuntimeError("reset test printed no result")
    return int(found[0])


def case_outcomes(results):
    """(name, passed) for each test case in a cocotb results file."""
    outcome = []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise RuntimeError(f"unnamed case in {results}")
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome.append((name, not failed))
    return outcome


def case_filter(cases):
    """cocotb's filter for exactly these cases, where its own would take any name ending in one."""
    return r"\.(" + "|".join(re.escape(name) for name in cases) + r")$"


def build(build_dir):
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    get_runner("icarus").build(sources=RTL, hdl_toplevel=TOP, build_dir=build_dir,
                               timescale=("1ns", "1ps"), always=True,
                               log_file=build_dir / "build.log")


def run_cases(build_dir, cases, results, params=None):
    """Runs cases on a built image; returns (name, passed) for each, in the order they ran.
    params names a folder of parameter sets in place of the committed ones."""
    from cocotb_tools.runner import get_runner

    build_dir, results = Path(build_dir).resolve(), Path(results).resolve()
    results.unlink(missing_ok=True)
    # The simulator's Python takes its path from this process.
    for folder in (str(HERE), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    # cocotb hands this process's environment to the simulator
    if params is None:
        os.environ.pop(PARAMS_VARIABLE, None)
    else:
        os.environ[PARAMS_VARIABLE] = str(Path(params).resolve())
    get_runner("icarus").test(
        test_module="logic_cases", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
        build_dir=build_dir, test_dir=HERE,
        test_filter=case_filter(cases) if cases else None, seed=1, results_xml=str(results),
        log_file=results.with_suffix(".log"))
    return case_outcomes(results)


def cocotb_cases(build_dir, cases=None, params=None):
    """Builds the RTL and runs the cocotb cases in one simulation."""
    build(build_dir)
    return run_cases(build_dir, cases, Path(build_dir) / "results.xml", params)


if __name__ == "__main__":
    if sys.argv[1:2] == ["case"] and len(sys.argv) in (5, 6):
        # one case on an image already built, for the bench's workers
        _, _, image, name, results, *params = sys.argv
        run_cases(image, [name], results, params[0] if params else None)
        sys.exit(0)
    build_dir = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "logic"
    print(f"unknown_outputs = {reset_test(build_dir)}")
    for name, passed in cocotb_cases(build_dir, sys.argv[2:] or None,
                                     os.environ.get(PARAMS_VARIABLE)):
        print(f"{name}: {'pass' if passed else 'FAIL'}")

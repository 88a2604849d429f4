"""Builds and runs the logic's reset test and cocotb cases on Icarus."""

import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "antclk_logic"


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


def cocotb_cases(build_dir, cases=None):
    """Runs the cocotb cases; returns (name, passed) for each, in the order they ran."""
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    results = build_dir / "results.xml"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ns", "1ps"),
                 always=True, log_file=build_dir / "build.log")
    # The simulator's Python takes its path from this process.
    for folder in (str(HERE), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=build_dir, test_dir=HERE,
                testcase=cases, seed=1, results_xml=str(results), log_file=build_dir / "cases.log")
    return case_outcomes(results)


if __name__ == "__main__":
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "logic"
    print(f"unknown_outputs = {reset_test(build)}")
    for name, passed in cocotb_cases(build, sys.argv[2:] or None):
        print(f"{name}: {'pass' if passed else 'FAIL'}")

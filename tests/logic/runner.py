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
    found = re.findall(r"^unknown_outputs = (\d+)$", log, re.MULTILINE)
    if len(found) != 1 or "reset_checks" not in log:
        raise RuntimeError("reset test printed no result")
    return int(found[0])


def cocotb_cases(build_dir, cases=None):
    """Runs the cocotb cases; returns (name, passed) for each, in the order they ran."""
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ns", "1ps"),
                 always=True, log_file=build_dir / "build.log")
    # The simulator's Python takes its path from this process.
    for folder in (str(HERE), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    results = runner.test(test_module="test_logic", hdl_toplevel=TOP, build_dir=build_dir, test_dir=HERE,
                          testcase=cases, seed=1, results_xml=str(build_dir / "results.xml"),
                          log_file=build_dir / "cases.log")
    outcome = []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome.append((case.get("name"), not failed))
    return outcome


if __name__ == "__main__":
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "logic"
    print(f"unknown_outputs = {reset_test(build)}")
    for name, passed in cocotb_cases(build, sys.argv[2:] or None):
        print(f"{name}: {'pass' if passed else 'FAIL'}")

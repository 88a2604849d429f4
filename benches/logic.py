"""Logic bench: the RTL's cocotb cases against the loop model, then the Icarus reset test."""

import ast
import os
import shutil
import sys
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES_FILE = ROOT / "tests" / "logic" / "logic_cases.py"
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import runner  # noqa: E402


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


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic bench: {tool} not found", file=sys.stderr)
            return 1
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    expected = case_names()
    if not expected:
        print("logic bench: no cases found", file=sys.stderr)
        return 1

    outcome = runner.cocotb_cases(work / "cocotb")
    ran = [name for name, _ in outcome]
    if sorted(ran) != sorted(expected):
        missing = sorted(set(expected) - set(ran))
        print(f"logic bench: cases did not all report, missing {missing}", file=sys.stderr)
        return 1
    unknown = runner.reset_test(work / "reset")

    for name, passed in outcome:
        print(f"case {name}: {'pass' if passed else 'MISS'}")
    failures = sum(1 for _, passed in outcome if not passed)
    print(f"failures = {failures}")
    print(f"cases = {len(outcome)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        sys.exit(2)

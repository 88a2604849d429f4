"""Flow bench: the logic through the stock OpenROAD flow (flow/run.sh), and its figures."""

import os
import subprocess
import sys
import time
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from antclk import flow_reports  # noqa: E402

TAIL_LINES = 40


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"

    # The flow's own output goes to a log, since some of its lines read as figures.
    start = time.monotonic()
    with open(log, "w") as output:
        status = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT, check=False).returncode
    if status:
        tail = log.read_text(errors="replace").splitlines()[-TAIL_LINES:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow bench: flow/run.sh exited {status}, log {log}", file=sys.stderr)
        return 1

    try:
        figures = flow_reports.figures(work)
    except flow_reports.ReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow bench: flow run in {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        sys.exit(2)

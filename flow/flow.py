#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py    stock OpenROAD flow on the logic, with its figures
# ---------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe.flow_reports import figures  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path,
                        help="flow folder (default: the bench's own, or build/flow/run)")
    parser.add_argument("--threads", type=int, default=8)
    parser.add_argument("--target", default="finish")
    parser.add_argument("--report-only", action="store_true",
                        help="read the reports of a finished flow")
    args = parser.parse_args()

    work = args.work
    if work is None:
        bench_dir = os.environ.get("SIGNOFF_DIR")
        work = Path(bench_dir) / "flow" if bench_dir else ROOT / "build" / "flow" / "run"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    failed = False
    if not args.report_only:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            print("flow: FLOW_HOME does not hold the flow's Makefile", file=sys.stderr)
            return 1
        command = ["make", "-C", flow_home,
                   f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
                   f"WORK_HOME={work}", f"NUM_CORES={args.threads}", args.target]
        # Threads that wait at the router's barriers sleep rather than spin,
        # so that the flow's CPU time is its work.
        environment = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
        with open(work / "flow.log", "w") as log:
            print(" ".join(command), file=log, flush=True)
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                    env=environment)
        if result.returncode != 0:
            print(f"flow: make failed ({result.returncode}), see {work / 'flow.log'}",
                  file=sys.stderr)
            failed = True

    lines, errors = figures(work)
    for line in lines:
        print(line)
    for error in errors:
        print(f"flow: {error}", file=sys.stderr)
    return 1 if failed or errors else 0


if __name__ == "__main__":
    sys.exit(main())

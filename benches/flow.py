#!/usr/bin/env python3
"""flow bench: the stock OpenROAD flow on umabias_sar, its routing violations and slack."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import flow_reports  # noqa: E402

DESIGN = Path("ihp-sg13g2") / "umabias_sar" / "base"


def read(path):
    if not path.is_file():
        raise flow_reports.ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    log_path = work / "flow.log"

    with open(log_path, "w") as log:
        result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        print(f"flow failed with exit code {result.returncode}, log in {log_path}")
        return 1

    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    try:
        route_log = read(logs / "5_2_route.log")
        routed = flow_reports.route_violations(read(reports / "5_route_drc.rpt"), route_log)
        antenna = flow_reports.antenna_violations(route_log)
        block_drc, chip_drc = flow_reports.drc_errors(read(reports / "6_drc.lyrdb"))
        by_corner = {
            corner: flow_reports.sta_slacks(read(reports / f"sta_{corner}.rpt"), corner)
            for corner in flow_reports.LIBERTY_CORNERS
        }
        setup, hold = flow_reports.worst_slacks(by_corner)
    except flow_reports.ReportError as error:
        print(f"flow reports unreadable: {error}")
        return 1

    for corner, (corner_setup, corner_hold) in by_corner.items():
        print(f"{corner} corner: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"detailed routing {routed}, antenna {antenna}, KLayout deck {block_drc}")
    print(f"chip-level density rules not judged on the block: {chip_drc} errors")
    print(f"violations = {routed + antenna + block_drc}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import json
import math
import os
import subprocess
import sys
from pathlib import Path

WORK = Path("build/flow")
RUN = Path("ihp-sg13g2/sequencer/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
LOG_TAIL = 40


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def route_violations(work):
    metrics = work / "logs" / RUN / "5_2_route.json"
    try:
        count = json.loads(read(metrics))["detailedroute__route__drc_errors"]
    except (ValueError, KeyError):
        raise FlowError(f"{metrics} gives no detailed-routing violation count") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{metrics} gives {count!r} violations")

    # the router lists each violation left in its own report, which must agree
    report = work / "reports" / RUN / "5_route_drc.rpt"
    listed = sum(line.startswith("violation type:") for line in read(report).splitlines())
    if listed != count:
        raise FlowError(f"{report} lists {listed} violations against {count} in {metrics}")
    return count


def corner_slacks(work):
    sdc = work / "results" / RUN / "6_final.sdc"
    text = read(sdc)
    for derate in DERATES:
        if derate not in text.splitlines():
            raise FlowError(f"{sdc} lacks '{derate}'")

    report = work / "reports" / RUN / "6_corner_slack.rpt"
    slacks = {}
    for line in read(report).splitlines():
        fields = line.split()
        if len(fields) != 3 or (fields[0], fields[1]) in slacks:
            raise FlowError(f"{report}: cannot parse '{line}'")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"{report}: cannot parse '{line}'") from None
        # an unconstrained check reports an infinite slack
        if not math.isfinite(value) or abs(value) >= 1e20:
            raise FlowError(f"{report}: no constrained path in '{line}'")
        slacks[fields[0], fields[1]] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{report} lacks {', '.join(missing)}")
    return {corner: min(slacks[corner, check] for check in CHECKS) for corner in CORNERS}


def run_flow(log):
    with open(log, "w") as output:
        status = subprocess.run(["make", "flow"], stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text().splitlines()[-LOG_TAIL:]
        raise FlowError("make flow failed:\n" + "\n".join(tail))


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", "build")) / "flow.log"
    try:
        run_flow(log)
        violations = route_violations(WORK)
        slacks = corner_slacks(WORK)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"{corner}_slack_ns = {slacks[corner]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

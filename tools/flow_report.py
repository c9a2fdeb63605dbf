import argparse
import json
import math
import re
from pathlib import Path

DRC_KEY = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"^corner\s+(\S+)\s+setup\s+(\S+)\s+hold\s+(\S+)\s*$")
# OpenSTA gives 1e30 when nothing is timed, far beyond any real slack of this block.
SLACK_BOUND = 1e6


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None


def route_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError:
        raise ValueError(f"{path}: not JSON") from None
    if not isinstance(metrics, dict) or DRC_KEY not in metrics:
        raise ValueError(f"{path}: no {DRC_KEY}")
    count = metrics[DRC_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"{path}: {DRC_KEY} is {count!r}, not a count")
    return count


def slack(text, path):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}: slack {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= SLACK_BOUND:
        raise ValueError(f"{path}: slack {text} means nothing was timed")
    return value


def corner_slacks(path):
    found = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ValueError(f"{path}: cannot read line {line!r}")
        corner = match.group(1)
        if corner in found:
            raise ValueError(f"{path}: corner {corner} twice")
        found[corner] = {"setup": slack(match.group(2), path), "hold": slack(match.group(3), path)}
    if sorted(found) != sorted(CORNERS):
        raise ValueError(f"{path}: corners {sorted(found)}, expected {list(CORNERS)}")
    return found


def worst_slacks(corners):
    return {check: min(values[check] for values in corners.values()) for check in ("setup", "hold")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the routed trim search")
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--slack", required=True)
    args = parser.parse_args(argv)

    try:
        violations = route_violations(args.route_metrics)
        corners = corner_slacks(args.slack)
    except ValueError as error:
        raise SystemExit(f"flow_report: {error}") from None
    worst = worst_slacks(corners)

    for corner, values in corners.items():
        print(f"{corner}: setup slack {values['setup']:.4f} ns, hold slack {values['hold']:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


if __name__ == "__main__":
    main()

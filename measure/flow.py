"""Figures of the stock OpenROAD flow: detailed-route violations and the worst slack over its corners."""

import argparse
import json
import math
import sys
from pathlib import Path

ROUTE_METRIC = "detailedroute__route__drc_errors"

# OpenSTA reports a check that found no path as a slack of about 1e30 s, so
# a slack this far from the 100 ns period means the corner was not timed.
UNCONSTRAINED_NS = 1e6


class FlowError(Exception):
    pass


def route_violations(path):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"{path}: no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if type(count) is not int or count < 0:
        raise FlowError(f"{path}: {ROUTE_METRIC} is {count!r}, not a count")
    return count


def corner_slacks(path, corners):
    """Worst setup and hold slack in ns over the corners, from lines 'CHECK CORNER SLACK'."""
    slacks = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 3 or words[0] not in ("setup", "hold") or words[1] not in corners:
            raise FlowError(f"{path}, line {number}: not 'setup|hold CORNER SLACK' for {' or '.join(corners)}")
        check, corner, text = words
        try:
            slack = float(text)
        except ValueError:
            raise FlowError(f"{path}, line {number}: {text!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise FlowError(f"{path}, line {number}: {check} at {corner} has no constrained path")
        if (check, corner) in slacks:
            raise FlowError(f"{path}, line {number}: {check} at {corner} again")
        slacks[check, corner] = slack
    missing = [f"{check} at {corner}" for check in ("setup", "hold") for corner in corners if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return {check: min(slacks[check, corner] for corner in corners) for check in ("setup", "hold")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="metrics file of the detailed-route step")
    parser.add_argument("--slack", required=True, help="worst slack at each corner of the final layout")
    parser.add_argument("--corners", nargs="+", required=True, help="corners the flow timed")
    options = parser.parse_args(argv)
    try:
        violations = route_violations(options.route)
        worst = corner_slacks(options.slack, options.corners)
    except (OSError, FlowError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

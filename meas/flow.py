"""Worst slacks of the sequencer's flow run, from one OpenSTA log a Liberty corner."""

import json
import os
import re
import sys

SLOW = ("ss_n40C_1v60", "ss_100C_1v60")
FAST = ("ff_n40C_1v95", "ff_100C_1v95")
FIGURES = ("setup_slack_ns", "hold_slack_ns")
LINE = re.compile(r"^(\w+) = (\S+)$")


class FlowError(Exception):
    pass


def read_log(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    found = {}
    with open(path) as log:
        for line in log:
            match = LINE.match(line.strip())
            if match and match.group(1) in FIGURES:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise FlowError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return found


def worst(folder, libs):
    """Least setup and hold slack over libs."""
    logs = [read_log(os.path.join(folder, f"sta_{lib}.log")) for lib in libs]
    return {
        "setup": min(log["setup_slack_ns"] for log in logs),
        "hold": min(log["hold_slack_ns"] for log in logs),
    }


def route_figures(folder):
    """Violations and antenna nets that the detailed router left, from its metrics."""
    path = os.path.join(folder, "logs", "sky130hd", "sequencer", "base", "5_2_route.json")
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    try:
        with open(path) as text:
            metrics = json.load(text)
    except ValueError as error:
        raise FlowError(f"{path}: {error}") from None
    found = {}
    for figure, key in (("route_violations", "detailedroute__route__drc_errors"),
                        ("antenna_nets", "detailedroute__antenna__violating__nets")):
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowError(f"{path}: no number under {key}")
        found[figure] = value
    return found


def figures(folder):
    result = route_figures(folder)
    slow = worst(folder, SLOW)
    fast = worst(folder, FAST)
    result.update({
        "setup_slack_slow_ns": slow["setup"],
        "hold_slack_slow_ns": slow["hold"],
        "setup_slack_fast_ns": fast["setup"],
        "hold_slack_fast_ns": fast["hold"],
    })
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.flow FLOW_OUTDIR", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Sign-off figures of the routed sequencer, from the stock flow's routing reports and corner_timing.tcl's files."""

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
DRC_LINE = re.compile(r"violation type: \S.*|\s+srcs:.*|\s+congestion information:.*|\s+bbox = .* on Layer \S+")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"{path} can't be read: {error.strerror}") from None


def route_violations(report):
    """Violations in the detailed router's DRC report, which it leaves empty when there are none."""
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if not DRC_LINE.fullmatch(line):
            raise FlowError(f"unread line in the routing DRC report: {line!r}")
        count += line.startswith("violation type:")
    if report.strip() and count == 0:
        raise FlowError("the routing DRC report lists no violation type")
    return count


def route_metric(metrics):
    """The detailed router's own count of its last violations, from the route step's metrics."""
    try:
        value = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, TypeError, KeyError):
        raise FlowError("the route step's metrics hold no detailedroute__route__drc_errors") from None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"the route step's violation count {value!r} is no count")
    return value


def corner_figures(text, corner):
    """Antenna nets and worst slacks that corner_timing.tcl wrote for one corner."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals or name in values:
            raise FlowError(f"unread line in the {corner} figures: {line!r}")
        values[name] = value.strip()
    if values.get("corner") != corner:
        raise FlowError(f"the {corner} figures are for the corner {values.get('corner')!r}")
    try:
        antennas = int(values["antenna_nets"])
        slacks = {name: float(values[name]) for name in ("setup_slack_ns", "hold_slack_ns")}
    except KeyError as missing:
        raise FlowError(f"the {corner} figures lack {missing.args[0]}") from None
    except ValueError as error:
        raise FlowError(f"the {corner} figures hold no number: {error}") from None
    if antennas < 0:
        raise FlowError(f"the {corner} antenna count {antennas} is negative")
    for name, slack in slacks.items():
        # OpenSTA gives a slack of about 1e30 where no path is timed.
        if not math.isfinite(slack) or abs(slack) > 1e3:
            raise FlowError(f"the {corner} {name} of {slack:g} ns comes from no timed path")
    return antennas, slacks


def figures(drc_report, route_metrics, corner_texts):
    drc = route_violations(drc_report)
    metric = route_metric(route_metrics)
    if drc != metric:
        raise FlowError(f"the routing DRC report lists {drc} violations but the router counted {metric}")
    results = {corner: corner_figures(corner_texts[corner], corner) for corner in CORNERS}
    antennas = {results[corner][0] for corner in CORNERS}
    if len(antennas) != 1:
        raise FlowError(f"the antenna check differs between corners: {sorted(antennas)}")
    lines = [("violations", str(drc + antennas.pop()))]
    for corner in CORNERS:
        slacks = results[corner][1]
        lines.append((f"setup_slack_{corner}_ns", f"{slacks['setup_slack_ns']:.4f}"))
        lines.append((f"hold_slack_{corner}_ns", f"{slacks['hold_slack_ns']:.4f}"))
    return lines


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--metrics", required=True, help="the route step's metrics, JSON")
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", required=True, help=f"corner_timing.tcl's figures at the {corner} corner")
    args = parser.parse_args(argv)
    try:
        corner_texts = {corner: read_text(getattr(args, corner)) for corner in CORNERS}
        lines = figures(read_text(args.drc), read_text(args.metrics), corner_texts)
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

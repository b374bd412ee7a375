import re

CORNERS = ("slow", "fast")
LIMITS = ("max_slew", "max_capacitance", "max_fanout")
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
SLACK_ROW = re.compile(rf"^(\S+)\s+({NUMBER})$")
LIMIT_ROW = re.compile(rf"^\S+\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((MET|VIOLATED)\)$")
LIMIT_HEADINGS = {"max slew", "max capacitance", "max fanout", "Pin Limit Slew Slack", "Pin Limit Cap Slack",
                  "Pin Limit Fanout Slack"}
ANTENNA_NETS = re.compile(r"Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"Found (\d+) pin violations\.")
ACTIVITY = re.compile(r"^Annotated (\d+) pin activities\.$")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%$")


class FlowError(Exception):
    pass


def sections(text, wanted):
    """Lines under each '== NAME' marker; the log must reach '== end' and hold every wanted section."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise FlowError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None and line.strip():
            found[name].append(line.strip())
    if "end" not in found:
        raise FlowError("the report stops before its end marker")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise FlowError(f"the report has no section {', '.join(missing)}")
    return found


def worst_slack(lines):
    """Least slack over the path groups of one slack_only report, in ns."""
    values = []
    for line in lines:
        if line.startswith("Group") or set(line) == {"-"}:
            continue
        match = SLACK_ROW.match(line)
        if not match:
            raise FlowError(f"unread line in a slack report: {line!r}")
        values.append(float(match.group(2)))
    if not values:
        raise FlowError("a slack report holds no path group")
    return min(values)


def limit_violations(lines):
    """Pins that violate a slew, capacitance or fanout limit in one report_check_types -violators report."""
    count = 0
    for line in lines:
        if " ".join(line.split()) in LIMIT_HEADINGS or set(line) == {"-"}:
            continue
        match = LIMIT_ROW.match(line)
        if not match:
            raise FlowError(f"unread line in a limit report: {line!r}")
        count += match.group(1) == "VIOLATED"
    return count


def antenna_violations(lines):
    """(nets, pins) that check_antennas reports."""
    nets = [int(match.group(1)) for line in lines if (match := ANTENNA_NETS.search(line))]
    pins = [int(match.group(1)) for line in lines if (match := ANTENNA_PINS.search(line))]
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("the antenna section has no single count of net and pin violations")
    return nets[0], pins[0]


def unrouted_nets(lines):
    for line in lines:
        if not line.startswith("unrouted "):
            raise FlowError(f"unread line in the unrouted-net list: {line!r}")
    return len(lines)


def route_drc_violations(text):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    lines = [line for line in text.splitlines() if line.strip()]
    count = sum(line.startswith("violation type:") for line in lines)
    if lines and not count:
        raise FlowError("the routing DRC report holds lines but no violation record")
    return count


def power_uw(lines):
    """Total power of report_power, in uW, once the activity section shows annotated pins."""
    totals = [match for line in lines if (match := POWER_TOTAL.match(line))]
    if len(totals) != 1:
        raise FlowError("the power report has no single Total row")
    internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-15:
        raise FlowError("the power report's Total row does not add up")
    return total * 1e6


def annotated_pins(lines):
    counts = [int(match.group(1)) for line in lines if (match := ACTIVITY.match(line))]
    if len(counts) != 1 or counts[0] == 0:
        raise FlowError("no pin activity was read from the simulation")
    return counts[0]


def measure(report_log, route_drc, power_log):
    """Figures of the routed block from the reports of one flow run."""
    report = sections(report_log, [f"{check} {corner}" for check in ("setup", "hold") for corner in CORNERS]
                      + list(LIMITS) + ["antenna", "unrouted"])
    power = sections(power_log, ["activity", "power"])
    figures = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = worst_slack(report[f"{check} {corner}"])
        figures[f"{check}_slack_ns"] = min(figures[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
    figures["route_drc_violations"] = route_drc_violations(route_drc)
    figures["antenna_violations"], figures["antenna_pin_violations"] = antenna_violations(report["antenna"])
    figures["unrouted_nets"] = unrouted_nets(report["unrouted"])
    for limit in LIMITS:
        figures[f"{limit}_violations"] = limit_violations(report[limit])
    figures["violations"] = sum(figures[name] for name in ("route_drc_violations", "antenna_violations", "unrouted_nets")) \
        + sum(figures[f"{limit}_violations"] for limit in LIMITS)
    figures["annotated_pins"] = annotated_pins(power["activity"])
    figures["power_uw"] = power_uw(power["power"])
    return figures

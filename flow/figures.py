# ---------------------------------------------------------------------------
# figures.py  Violations and slack of a controller flow run
# ---------------------------------------------------------------------------
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
STAGES = "sky130hd/ctrl/base"
TIMING_NAMES = ("setup_slack_ns", "hold_slack_ns", "slew_violations",
                "capacitance_violations", "antenna_violations", "setup_problems")

# OpenSTA reports a slack of about 1e30 where no path is constrained.
SLACK_LIMIT_NS = 1e6


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def read_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON: {error}") from error
    if key not in metrics:
        raise FlowError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: metric {key} is {value!r}, not a number")
    return value


def read_timing(path):
    """Figures written by flow/timing.tcl, one 'name = number' a line, each
    name exactly once."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in TIMING_NAMES:
            raise FlowError(f"{path}:{number}: cannot parse {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}:{number}: {name} is {text!r}, not a number") from None
        if not math.isfinite(value) or name in figures:
            raise FlowError(f"{path}:{number}: {name} is not finite or given twice")
        figures[name] = value

    missing = [name for name in TIMING_NAMES if name not in figures]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) > SLACK_LIMIT_NS:
            raise FlowError(f"{path}: {name} is {figures[name]:g}, so no path was timed")
    return figures


def count_drc(path):
    """Violations in a TritonRoute DRC report, which is empty when clean."""
    text = read_text(path)
    return len(re.findall(r"^\s*violation type:", text, re.M))


SPEF_UNITS = {"PF": 1.0, "FF": 1e-3, "NF": 1e3}


def wire_capacitance(path):
    """Nets of a SPEF file and their summed capacitance in pF."""
    text = read_text(path)
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)\s*$", text, re.M)
    if not unit or unit.group(2).upper() not in SPEF_UNITS:
        raise FlowError(f"{path}: no capacitance unit that is known")
    scale = float(unit.group(1)) * SPEF_UNITS[unit.group(2).upper()]
    totals = re.findall(r"^\*D_NET\s+\S+\s+(\S+)\s*$", text, re.M)
    if not totals:
        raise FlowError(f"{path}: no net")
    try:
        return len(totals), scale * sum(float(total) for total in totals)
    except ValueError:
        raise FlowError(f"{path}: a net's total is not a number") from None


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def figures(work):
    work = Path(work)
    logs = work / "logs" / STAGES
    reports = work / "reports" / STAGES

    # routing
    route_json = logs / "5_2_route.json"
    route_drc = max(count_drc(reports / "5_route_drc.rpt"),
                    read_metric(route_json, "detailedroute__route__drc_errors"))
    route_antenna = read_metric(route_json, "detailedroute__antenna__violating__nets")
    placement = read_metric(logs / "5_3_fillcell.json", "design__violations")

    # timing at each corner
    timing = {corner: read_timing(work / f"timing_{corner}.txt") for corner in CORNERS}
    electrical = sum(timing[corner][name] for corner in CORNERS
                     for name in ("slew_violations", "capacitance_violations"))
    antenna = max([route_antenna] + [timing[corner]["antenna_violations"] for corner in CORNERS])
    setup = sum(timing[corner]["setup_problems"] for corner in CORNERS)

    result = {
        "violations": int(route_drc + antenna + placement + electrical + setup),
        "setup_slack_ns": min(timing[corner]["setup_slack_ns"] for corner in CORNERS),
        "hold_slack_ns": min(timing[corner]["hold_slack_ns"] for corner in CORNERS),
        "route_drc": int(route_drc),
        "antenna_nets": int(antenna),
        "placement_violations": int(placement),
        "electrical_violations": int(electrical),
        "setup_problems": int(setup),
    }
    # wiring of the routed block, against the logic run's estimate
    result["wire_nets"], result["wire_pF"] = wire_capacitance(work / "results" / STAGES / "6_final.spef")
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = timing[corner]["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = timing[corner]["hold_slack_ns"]
    return result


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py WORK")
    try:
        result = figures(sys.argv[1])
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()

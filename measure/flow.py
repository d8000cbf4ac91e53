"""Stock flow report figures"""

import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")

# OpenSTA gives 1e30 where no path is constrained
UNCONSTRAINED = 1e29

CORNER_LINE = re.compile(r"corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)")
PULSE_LINE = re.compile(r"pulse_width_violations (\S+)")

# Global density and 800 um tile coverage rules of the kit's deck, which only the chip's fill can meet
CHIP_LEVEL = re.compile(r"global .*density|chip area", re.IGNORECASE)

ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_METRICS = ("finish__timing__setup__ws", "finish__timing__hold__ws",
                  "finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                  "finish__timing__drv__max_fanout")

# Allowed gap between the flow's worst slack and the worst of the corner report, in ns
AGREEMENT_NS = 0.001


class FlowReportError(ValueError):
    """A flow report is missing, garbled or incomplete."""


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: report missing")
    return path.read_text(errors="replace")


def _number(text, path, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowReportError(f"{path}: {what} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{path}: {what} is not finite ({text!r})")
    return value


def _count(text, path, what):
    value = _number(text, path, what)
    if value < 0 or value != int(value):
        raise FlowReportError(f"{path}: {what} is not a count ({text!r})")
    return int(value)


def read_corner_slack(path, corners=CORNERS):
    """Worst setup and hold slack of each corner, and the pulse-width violations, from the corner report."""
    slack = {}
    pulse_width = None
    for line in _text(path).splitlines():
        line = line.strip()
        if not line:
            continue
        corner_match = CORNER_LINE.fullmatch(line)
        pulse_match = PULSE_LINE.fullmatch(line)
        if corner_match:
            name = corner_match.group(1)
            if name in slack:
                raise FlowReportError(f"{path}: corner {name} given twice")
            setup = _number(corner_match.group(2), path, f"setup slack at {name}")
            hold = _number(corner_match.group(3), path, f"hold slack at {name}")
            if abs(setup) >= UNCONSTRAINED or abs(hold) >= UNCONSTRAINED:
                raise FlowReportError(f"{path}: no constrained path at {name}")
            slack[name] = (setup, hold)
        elif pulse_match:
            pulse_width = _count(pulse_match.group(1), path, "pulse-width violations")
        else:
            raise FlowReportError(f"{path}: unexpected line {line!r}")

    missing = [name for name in corners if name not in slack]
    if missing:
        raise FlowReportError(f"{path}: no slack for corner {', '.join(missing)}")
    if pulse_width is None:
        raise FlowReportError(f"{path}: no pulse-width count")
    return slack, pulse_width


def worst_slack(slack):
    """The least setup slack and the least hold slack over the corners, with the corner of each."""
    if not slack:
        raise FlowReportError("no corners to take the worst slack from")
    setup_corner = min(slack, key=lambda name: slack[name][0])
    hold_corner = min(slack, key=lambda name: slack[name][1])
    return slack[setup_corner][0], setup_corner, slack[hold_corner][1], hold_corner


def read_metrics(path, keys):
    """The named numbers from one of the flow's metrics files."""
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    values = {}
    for key in keys:
        if key not in metrics:
            raise FlowReportError(f"{path}: no {key}")
        values[key] = _number(metrics[key], path, key)
    return values


def read_drc(path):
    """Violations of the KLayout deck by rule, split into block rules and chip-level density rules."""
    try:
        root = ElementTree.fromstring(_text(path))
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{path}: not a report database ({error})") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise FlowReportError(f"{path}: no categories or items")

    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name.strip()] = category.findtext("description") or ""

    block, chip = {}, {}
    for item in root.find("items").iter("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if not name:
            raise FlowReportError(f"{path}: a violation without a rule")
        multiplicity = _count(item.findtext("multiplicity") or "1", path, f"multiplicity of {name}")
        # Count a rule that the deck never described as a block rule
        target = chip if CHIP_LEVEL.search(descriptions.get(name, "")) else block
        target[name] = target.get(name, 0) + multiplicity
    return block, chip


def flow_figures(reports, logs, corners=CORNERS):
    """Slack and violation figures of one finished run, from its reports and logs folders."""
    reports, logs = Path(reports), Path(logs)
    slack, pulse_width = read_corner_slack(reports / "6_corner_slack.rpt", corners)
    setup, setup_corner, hold, hold_corner = worst_slack(slack)

    finish_path = logs / "6_report.json"
    finish = read_metrics(finish_path, FINISH_METRICS)
    for key, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        if abs(finish[key] - value) > AGREEMENT_NS:
            raise FlowReportError(f"{finish_path}: {key} is {finish[key]:g}, "
                                  f"but the corner report's worst is {value:g}")

    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path, ROUTE_METRICS)
    block_drc, chip_drc = read_drc(reports / "6_drc.lyrdb")

    counts = {
        "routing": _count(route["detailedroute__route__drc_errors"], route_path, "routing violations"),
        "antenna": _count(route["detailedroute__antenna__violating__nets"], route_path, "antenna nets"),
        "klayout": sum(block_drc.values()),
        "slew": _count(finish["finish__timing__drv__max_slew"], finish_path, "slew violations"),
        "capacitance": _count(finish["finish__timing__drv__max_cap"], finish_path, "capacitance violations"),
        "fanout": _count(finish["finish__timing__drv__max_fanout"], finish_path, "fanout violations"),
        "pulse_width": pulse_width,
    }
    return {
        "setup_slack_ns": setup,
        "setup_corner": setup_corner,
        "hold_slack_ns": hold,
        "hold_corner": hold_corner,
        "corners": slack,
        "violations": sum(counts.values()),
        "counts": counts,
        "klayout_rules": block_drc,
        "chip_level_rules": chip_drc,
    }

import math
import re
from pathlib import Path

from measure import MeasureError

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.?\s*$", re.MULTILINE)
DEF_UNITS = re.compile(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", re.MULTILINE)
DEF_DIE = re.compile(r"^\s*DIEAREA\s+(.*?);", re.MULTILINE)
DEF_POINT = re.compile(r"\(\s*(-?\d+)\s+(-?\d+)\s*\)")


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: {what} not found")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text} is not finite")
    return value


def count(text, where):
    if not re.fullmatch(r"\d+", text):
        raise MeasureError(f"{where}: '{text}' is not a count")
    return int(text)


def figures(path, names, what="figure file"):
    """Lines NAME = VALUE, each of the names exactly once and nothing else."""
    text = read_text(path, what)
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            raise MeasureError(f"{path}: unexpected line '{line.strip()}'")
        if match.group(1) in found:
            raise MeasureError(f"{path}: {match.group(1)} given twice")
        found[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def worst_slacks(paths):
    """Worst setup and hold slack over the corners' timing reports."""
    if not paths:
        raise MeasureError("worst slacks: no corner reports")
    corners = [figures(path, ("setup_slack_ns", "hold_slack_ns"), "timing report") for path in paths]
    return (min(corner["setup_slack_ns"] for corner in corners),
            min(corner["hold_slack_ns"] for corner in corners))


def router_violations(drc_report, route_log):
    """Violations left by the detailed router: the entries of its report, which must agree with its log."""
    entries = len(re.findall(r"^violation type:", read_text(drc_report, "router DRC report"), re.MULTILINE))
    logged = ROUTER_COUNT.findall(read_text(route_log, "detailed route log"))
    if not logged:
        raise MeasureError(f"{route_log}: no final violation count of the detailed router")
    final = count(logged[-1], f"{route_log}: router violations")
    if final != entries:
        raise MeasureError(f"{drc_report}: {entries} entries, but the router's log ends at {final} violations")
    return final


def antenna_violations(antenna_report, route_log):
    """Nets that break the antenna rule after routing. The check writes its report only for violations,
    so an empty report must go with a count of 0 in the log."""
    report = read_text(antenna_report, "antenna report")
    logged = ANTENNA_COUNT.findall(read_text(route_log, "detailed route log"))
    if not logged:
        raise MeasureError(f"{route_log}: no antenna check")
    final = count(logged[-1], f"{route_log}: antenna violations")
    if (final == 0) != (not report.strip()):
        raise MeasureError(f"{antenna_report}: the report and the log's count of {final} disagree")
    return final


def die_area_um2(def_path):
    text = read_text(def_path, "DEF")
    units = DEF_UNITS.findall(text)
    dies = DEF_DIE.findall(text)
    if len(units) != 1 or len(dies) != 1:
        raise MeasureError(f"{def_path}: expected one UNITS DISTANCE MICRONS and one DIEAREA")
    points = DEF_POINT.findall(dies[0])
    if len(points) != 2:
        raise MeasureError(f"{def_path}: DIEAREA is not a rectangle of two points")
    (x0, y0), (x1, y1) = [(int(x), int(y)) for x, y in points]
    scale = int(units[0])
    area = (x1 - x0) * (y1 - y0) / scale**2
    if not area > 0:
        raise MeasureError(f"{def_path}: die area {area} um2 is not positive")
    return area


def routed_current_ua(path):
    value = figures(path, ("iop_routed_ua",), "power result")["iop_routed_ua"]
    if not value > 0:
        raise MeasureError(f"{path}: current {value} uA is not positive")
    return value


def check_activity(gate_log, rtl_signature, rises=513):
    """The routed netlist must give the RTL's PCLK edges, or its activity is not the design's."""
    log = read_text(gate_log, "gate-level log")
    expected = read_text(rtl_signature, "RTL signature").strip()
    found = re.findall(r"^pclk_rises = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1 or found[0] != str(rises):
        raise MeasureError(f"{gate_log}: pclk_rises is {found or 'missing'}, expected {rises}")
    signatures = re.findall(r"^signature = .*$", log, re.MULTILINE)
    if not re.fullmatch(r"signature = \d+", expected):
        raise MeasureError(f"{rtl_signature}: no signature line")
    if signatures != [expected]:
        raise MeasureError(f"{gate_log}: PCLK edges differ from the RTL's ({signatures} against {expected})")

import math
import re
from pathlib import Path

from .common import MeasureError

ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) =(.*)$", re.MULTILINE)


def cpu_seconds(log_path, runs="last"):
    """CPU seconds of the deck's analysis. A deck that resets between runs prints rusage after each, so
    runs="sum" adds them; ngspice restarts the count at every reset."""
    if runs not in ("last", "sum"):
        raise MeasureError(f"cpu_seconds: runs is 'last' or 'sum', not {runs!r}")
    path = Path(log_path)
    if not path.is_file():
        raise MeasureError(f"{path}: run log not found")
    text = path.read_text(errors="replace")

    found = ANALYSIS_TIME.findall(text)
    if not found:
        raise MeasureError(f"{path}: no 'Total analysis time (seconds)' line (the deck must end with rusage time)")
    seconds = []
    for cell in found:
        try:
            value = float(cell.strip())
        except ValueError:
            raise MeasureError(f"{path}: analysis time '{cell.strip()}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}: analysis time {cell.strip()} is not a finite, non-negative number")
        seconds.append(value)
    return sum(seconds) if runs == "sum" else seconds[-1]


CORNER_LINE = re.compile(r"^\s*\.(lib|include|option|options|temp|param)\b", re.IGNORECASE)


def corner_header(deck_text, stop=".include cells.spice"):
    """The corner's lines of a deck that signoff wrote: models, options, temperature and parameters,
    everything from the title line's successor up to the line that includes the cells."""
    lines = deck_text.splitlines()
    try:
        end = next(i for i, line in enumerate(lines) if line.strip() == stop)
    except StopIteration:
        raise MeasureError(f"corner header: no line '{stop}' in the deck") from None
    header = [line for line in lines[1:end] if line.strip() and not line.lstrip().startswith("*")]
    for line in header:
        if not CORNER_LINE.match(line):
            raise MeasureError(f"corner header: unexpected line '{line.strip()}'")
    kinds = [CORNER_LINE.match(line).group(1).lower() for line in header]
    if "lib" not in kinds:
        raise MeasureError("corner header: no .lib line, so no device models")
    if kinds.count("temp") != 1:
        raise MeasureError(f"corner header: {kinds.count('temp')} .temp lines, expected one")
    if not any(re.match(r"^\s*\.param\s+vdd\s*=", line, re.IGNORECASE) for line in header):
        raise MeasureError("corner header: no .param vdd")
    return header


def mos_process(deck_text):
    """The lv MOS section that a deck's corner loads (tt, ss, ff, ...)."""
    found = re.findall(r"^\s*\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)\s*$", deck_text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"mos process: {len(found)} lv MOS corner lines in the deck, expected one")
    return found[0].lower()

"""Merge the fingers of each MOS that Magic extracts one by one back into one device with ng fingers."""
import re
import sys
from pathlib import Path

MOS = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "as", "ad", "ps", "pd")


class NetlistError(Exception):
    pass


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not found:
        raise NetlistError(f"not a number: '{text}'")
    return float(found.group(1)) * SCALE[found.group(2)]


def merge(text):
    lines = text.splitlines()
    subckts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(subckts) != 1 or len(ends) != 1 or ends[0] < subckts[0]:
        raise NetlistError("expected exactly one .subckt ... .ends")

    # GROUP FINGERS
    # One device per model, gate, bulk, length and the unordered pair of drain and source
    groups, body = {}, []
    for line in lines[subckts[0] + 1:ends[0]]:
        if not line.startswith("X") or not re.search(r"\ssg13_(lv|hv)_[np]mos\s", line):
            body.append(line)
            continue
        found = MOS.match(line)
        if not found:
            raise NetlistError(f"unreadable MOS line: '{line}'")
        drain, gate, source, bulk, model, rest = found.groups()
        parameters = dict(PARAMETER.findall(rest))
        for name in ("w", "l", "as", "ad", "ps", "pd"):
            if name not in parameters:
                raise NetlistError(f"MOS without {name}: '{line}'")
        if int(parameters.get("ng", "1")) != 1:
            raise NetlistError(f"MOS with ng already set: '{line}'")
        if drain > source:
            drain, source = source, drain
            parameters["as"], parameters["ad"] = parameters["ad"], parameters["as"]
            parameters["ps"], parameters["pd"] = parameters["pd"], parameters["ps"]
        key = (model, drain, gate, source, bulk, parameters["l"], parameters.get("pre_layout"))
        if key not in groups:
            groups[key] = {"count": 0, **{name: 0.0 for name in SUMMED}}
            body.append(key)
        group = groups[key]
        group["count"] += 1
        for name in SUMMED:
            group[name] += number(parameters[name])

    # WRITE
    merged = []
    for number_, item in enumerate(body):
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, drain, gate, source, bulk, length, pre_layout = item
        group = groups[item]
        line = (f"XM{number_} {drain} {gate} {source} {bulk} {model} w={group['w'] * 1e6:.6g}u l={length} "
                f"ng={group['count']} as={group['as'] * 1e12:.6g}p ad={group['ad'] * 1e12:.6g}p "
                f"ps={group['ps'] * 1e6:.6g}u pd={group['pd'] * 1e6:.6g}u")
        if pre_layout is not None:
            line += f" pre_layout={pre_layout}"
        merged.append(line)
    return "\n".join(lines[:subckts[0] + 1] + merged + lines[ends[0]:]) + "\n"


if __name__ == "__main__":
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merge(source.read_text()))

import argparse
import re
import sys
from pathlib import Path

import measure

TOP = "enkshapedpump"
PROBED_NETS = ("vdd", "vout", "vsense")
AMMETER = "vam_{instance}_{net}"


# NETLIST
def logical_lines(text):
    """Lines with their continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise measure.MeasureError(f"continuation '{line}' has no line to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def top_body(text, name=TOP):
    """Port list and element lines of one subcircuit."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if ports is not None:
                raise measure.MeasureError(f"subcircuit {name} is defined twice")
            ports, inside = words[2:], True
        elif inside and keyword == ".ends":
            inside = False
        elif inside and keyword == ".subckt":
            raise measure.MeasureError(f"subcircuit {name} holds a nested .subckt, which the probe cannot follow")
        elif inside:
            body.append(line)
    if ports is None:
        raise measure.MeasureError(f"no subcircuit {name}")
    if inside:
        raise measure.MeasureError(f"subcircuit {name} has no .ends")
    return ports, body


def instance_nodes(words):
    """Nodes of an X line: every word up to the subcircuit name, which is the last word before a parameter."""
    end = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if end < 3:
        raise measure.MeasureError(f"instance line '{' '.join(words)}' has no nodes or no subcircuit")
    return words[1:end - 1]


# PROBED COPY
def probe(text, name=TOP, nets=PROBED_NETS):
    """The subcircuit with a 0 V source in series with every instance terminal on the given nets.

    Each source's positive node is the net itself, so its current is what the instance draws.
    """
    ports, body = top_body(text, name)
    nets = {net.lower() for net in nets}
    missing = nets - {port.lower() for port in ports}
    if missing:
        raise measure.MeasureError(f"subcircuit {name} has no port {', '.join(sorted(missing))}")

    elements, ammeters = [], []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == ".":
            if words[0].lower() not in (".model", ".param"):
                raise measure.MeasureError(f"'{words[0]}' inside {name} is not handled")
            elements.append(line)
            continue
        if kind == "a":
            touched = [word for word in re.split(r"[\s\[\]]+", line)[1:] if word.lower() in nets]
            if touched:
                raise measure.MeasureError(f"code model '{words[0]}' sits on {', '.join(touched)} and cannot be probed")
            elements.append(line)
            continue
        if kind != "x":
            if any(word.lower() in nets for word in words[1:] if "=" not in word):
                raise measure.MeasureError(f"element '{words[0]}' sits on a probed net and is not an instance")
            elements.append(line)
            continue

        instance = words[0].lower()
        nodes = instance_nodes(words)
        for position, node in enumerate(nodes, start=1):
            net = node.lower()
            if net not in nets:
                continue
            source = AMMETER.format(instance=instance, net=net)
            if any(source == existing.split()[0] for existing in ammeters):
                raise measure.MeasureError(f"instance {words[0]} has two terminals on {node}")
            inner = f"{net}_{instance}"
            ammeters.append(f"{source} {node} {inner} 0")
            words[position] = inner
        elements.append(" ".join(words))

    if not ammeters:
        raise measure.MeasureError(f"no instance of {name} sits on {', '.join(sorted(nets))}")
    return ports, elements, ammeters


def write_probed(text, source_name, instance, name=TOP):
    ports, elements, ammeters = probe(text, name)
    saves = " ".join(f"i(v.{instance}.{line.split()[0]})" for line in ammeters)
    lines = [f"* Written by benches/supply_probe.py from {source_name}: a 0 V ammeter on every block terminal on "
             f"{', '.join(net.upper() for net in PROBED_NETS)}, under the top's own name, so that a deck places it as the top",
             f".subckt {name} {' '.join(ports)}",
             *elements,
             "",
             "* AMMETERS",
             *ammeters,
             f".ends {name}",
             f".save {saves}",
             ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the top with 0 V ammeters in series with its blocks' supply pins")
    parser.add_argument("top", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--instance", default="xdut", help="the testbench's instance of the probed top")
    arguments = parser.parse_args()
    try:
        text = arguments.top.read_text()
        probed = write_probed(text, arguments.top.as_posix(), arguments.instance.lower())
    except (OSError, measure.MeasureError) as error:
        sys.exit(f"supply_probe: {error}")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(probed)


if __name__ == "__main__":
    main()

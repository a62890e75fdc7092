#!/usr/bin/env python3
"""Wire-load annotation of a SPICE netlist."""

import re
import sys

GROUND = {"0", "gnd", "vss"}
SUPPLIES = {"vdd"}


def nodes_of(line):
    """The nodes that one element line connects."""
    words = [word for word in line.split() if "=" not in word]
    kind = words[0][0].lower()
    if kind in "rcl":
        return words[1:3]
    if kind in "mn":
        return words[1:5]
    if kind == "x":
        return words[1:-1]
    if kind in "vie":
        return words[1:3]
    if kind == "b":
        return words[1:3]
    raise ValueError(f"unknown element: {line}")


def annotate(text):
    """Add one {cwire*cscale} capacitor to vss on each net inside each .subckt."""
    joined = re.sub(r"\n\+", " ", text)
    out, ports, nets = [], None, []
    for line in joined.split("\n"):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            ports, nets = {word.lower() for word in words[2:] if "=" not in word}, []
            if "vss" not in ports:
                raise ValueError(f"subcircuit {words[1]} has no vss port")
        elif head == ".ends":
            for net in nets:
                out.append(f"Cwire_{net} {net} vss {{cwire*cscale}}")
            ports = None
        elif ports is not None and words and head[0] not in "*.":
            for node in nodes_of(line):
                key = node.lower()
                if key not in ports and key not in GROUND | SUPPLIES and node not in nets:
                    nets.append(node)
        out.append(line)
    if ports is not None:
        raise ValueError("a .subckt has no .ends")
    return "\n".join(out)


def main():
    source, target = sys.argv[1:3]
    with open(source) as file:
        text = annotate(file.read())
    with open(target, "w") as file:
        file.write(f"* Wire loads added by tools/wireload.py to {source}\n" + text)


if __name__ == "__main__":
    main()

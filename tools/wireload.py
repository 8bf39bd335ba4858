#!/usr/bin/env python3
"""Add the estimated wire load {cw*cs} to vss on every inner net of a leaf netlist from xschem."""
import re
import sys
from pathlib import Path

NODE_COUNT = {"n": 4, "m": 4, "r": 2, "c": 2, "l": 2, "d": 2}


def element_nodes(words):
    kind = words[0][0].lower()
    if kind in NODE_COUNT:
        return words[1:1 + NODE_COUNT[kind]]
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    raise ValueError(f"a leaf holds only devices, resistors, capacitors and subcircuits: {' '.join(words)}")


def add_wire_loads(text):
    lines = [line.rstrip() for line in text.splitlines()]
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    out, ports, inner, ground = [], None, [], None
    for line in joined:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if ports is not None:
                raise ValueError("a leaf netlist holds one .subckt")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            ground = next((port for port in ports if port == "vss"), None)
            if ground is None:
                raise ValueError(f"subckt {words[1]} has no vss port")
        elif head == ".ends":
            if ports is None:
                raise ValueError(".ends before .subckt")
            for net in inner:
                out.append(f"Cw_{re.sub(r'[^A-Za-z0-9_]', '_', net)} {net} {ground} {{cw*cs}}")
        elif ports is not None and head and head[0] not in "*.":
            for node in element_nodes(words):
                if node.lower() not in ports and node.lower() not in ("0", "gnd") and node.lower() not in map(str.lower, inner):
                    inner.append(node)
        out.append(line)
    if ports is None:
        raise ValueError("no .subckt in the netlist")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: wireload.py RAW_NETLIST OUT_NETLIST")
    source = Path(sys.argv[1])
    try:
        text = add_wire_loads(source.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"wireload: {source}: {error}")
    Path(sys.argv[2]).write_text(text)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""The netlist step for a leaf cell from xschem: drain and source junctions on every device, and the
estimated wire load {cw*cs} to vss on every inner net."""
import re
import sys
from pathlib import Path

NODE_COUNT = {"n": 4, "m": 4, "r": 2, "c": 2, "l": 2, "d": 2}

# ASAP7 layout rules (design rule manual, FIN, GATE and ACTIVE rules)
FIN_PITCH = 27e-9
GATE_PITCH = 54e-9
GATE_LENGTH = 20e-9
DIFFUSION_LENGTH = GATE_PITCH - GATE_LENGTH


def element_nodes(words):
    kind = words[0][0].lower()
    if kind in NODE_COUNT:
        return words[1:1 + NODE_COUNT[kind]]
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    raise ValueError(f"a leaf holds only devices, resistors, capacitors and subcircuits: {' '.join(words)}")


def diffusion(width, inner, outer):
    """Area and junction perimeter of inner (gate on both sides) and outer (gate on one side) regions.
    The gate edges are the model's own gate-edge sidewall, so only the active edges count, and an
    outer region adds its far end."""
    area = (inner + outer) * width * DIFFUSION_LENGTH
    perimeter = inner * 2 * DIFFUSION_LENGTH + outer * (2 * DIFFUSION_LENGTH + width)
    return area, perimeter


def junctions(nfin, nf):
    """(asej, adej, psej, pdej) of a device of nf fingers of nfin fins. Fingers share their inner
    diffusions; an even finger count puts the sources at both ends."""
    if nfin < 1 or nf < 1:
        raise ValueError(f"nfin {nfin} and nf {nf} must be at least 1")
    width = nfin * FIN_PITCH
    if nf % 2:
        drain = source = diffusion(width, (nf - 1) // 2, 1)
    else:
        drain = diffusion(width, nf // 2, 0)
        source = diffusion(width, nf // 2 - 1, 2)
    return source[0], drain[0], source[1], drain[1]


def whole(word, name):
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"{name}={word} is not a number") from None
    if value != int(value):
        raise ValueError(f"{name}={word} is not a whole number")
    return int(value)


def add_junction_areas(words):
    """A device line with its junction areas and perimeters appended."""
    if len(words) < 6 or not re.fullmatch(r"[np]mos_\w+", words[5].lower()):
        raise ValueError(f"not an ASAP7 device line: {' '.join(words)}")
    # a channel with drain and source on one node leaves the operating point singular at its inner nodes
    if words[1].lower() == words[3].lower():
        raise ValueError(f"drain and source on one node: {' '.join(words)}")
    sizes = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"unreadable device parameter {word!r}: {' '.join(words)}")
        key, value = word.split("=", 1)
        key = key.lower()
        if key in sizes:
            raise ValueError(f"{key} given twice: {' '.join(words)}")
        sizes[key] = value
    if {"asej", "adej", "psej", "pdej"} & sizes.keys():
        raise ValueError(f"junctions already set: {' '.join(words)}")
    if "nfin" not in sizes or "nf" not in sizes:
        raise ValueError(f"a device needs nfin and nf: {' '.join(words)}")
    asej, adej, psej, pdej = junctions(whole(sizes["nfin"], "nfin"), whole(sizes["nf"], "nf"))
    return words + [f"asej={asej:.4g}", f"adej={adej:.4g}", f"psej={psej:.4g}", f"pdej={pdej:.4g}"]


def leaf_netlist(text):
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
            if head[0] in "nm":
                line = " ".join(add_junction_areas(words))
        out.append(line)
    if ports is None:
        raise ValueError("no .subckt in the netlist")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: leaf_netlist.py RAW_NETLIST OUT_NETLIST")
    source = Path(sys.argv[1])
    try:
        text = leaf_netlist(source.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"leaf_netlist: {source}: {error}")
    Path(sys.argv[2]).write_text(text)


if __name__ == "__main__":
    main()

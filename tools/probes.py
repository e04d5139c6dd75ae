#!/usr/bin/env python3
"""Writes the device-voltage probes of the testbenches listed in DECKS.

Every npn13G2 and sg13_lv device under the deck's xdut instance is found by
walking the subcircuits in cells/, and the marked sections of each deck are
rewritten: the nodes to save, the running maximum of |VCE| of every HBT, and
the running maximum over every pair of terminals of every MOS.  With --check
nothing is written, and a deck whose sections are stale makes it exit 1.

A drawn cell (a [[cell]] of the configuration with a layout) is simulated as
its flat extracted netlist, where the net xcore/xmix/x is called xcore.xmix_x,
so nets below a drawn cell are named that way.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["benches/power.sp", "benches/chain.sp", "benches/sequence.sp", "benches/ramp_slow.sp",
         "benches/pulses.sp"]
CONFIGURATION = "signoff/rx.toml"
BEGIN = re.compile(r"^\* probes begin: (\S+)")
END = "* probes end"
WIDTH = 100


class NetlistError(Exception):
    pass


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    return lines


def read_subcircuits(folder):
    subcircuits = {}
    for path in sorted(folder.glob("*.spice")):
        current = None
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = words[1]
                subcircuits[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                subcircuits[current][1].append(words)
    return subcircuits


def drawn_cells(configuration):
    """Names of the cells that the configuration simulates from their layout."""
    if not configuration.is_file():
        raise NetlistError(f"{configuration}: no such configuration")
    try:
        data = tomllib.loads(configuration.read_text())
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"{configuration}: {error}")
    return {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}


def walk(subcircuits, name, path, mapping, hbts, mosfets, drawn=frozenset(), flat=False):
    if name not in subcircuits:
        raise NetlistError(f"subcircuit {name} is not in cells/")
    ports, instances = subcircuits[name]
    flat = flat or name in drawn
    separator = "_" if flat else "."

    def net(node):
        return mapping.get(node, path + node)

    for words in instances:
        nodes = [word for word in words[1:] if "=" not in word]
        model, nodes = nodes[-1], nodes[:-1]
        if model == "npn13G2":
            hbts.append((path + words[0], net(nodes[0]), net(nodes[2])))
        elif model.startswith("sg13_lv_"):
            mosfets.append((path + words[0], [net(node) for node in nodes[:4]]))
        elif model in subcircuits:
            inner = subcircuits[model][0]
            if len(inner) != len(nodes):
                raise NetlistError(f"{path}{words[0]}: {len(nodes)} nodes for {len(inner)} ports of {model}")
            walk(subcircuits, model, path + words[0] + separator, dict(zip(inner, map(net, nodes))),
                 hbts, mosfets, drawn, flat)


def devices(deck_text, subcircuits, drawn=frozenset()):
    top = [line.split() for line in deck_text.splitlines() if line.lower().startswith("xdut ")]
    if len(top) != 1:
        raise NetlistError("the deck must hold exactly one xdut instance")
    words = top[0]
    name, nodes = words[-1], words[1:-1]
    ports = subcircuits[name][0]
    mapping = {port: ("0" if node in ("0", "gnd") else node) for port, node in zip(ports, nodes)}
    hbts, mosfets = [], []
    walk(subcircuits, name, "xdut.", mapping, hbts, mosfets, drawn)
    return hbts, mosfets


def voltage(node):
    return f"v({node})"


def difference(a, b):
    if a == b:
        return None
    if a == "0":
        return f"abs({voltage(b)})"
    if b == "0":
        return f"abs({voltage(a)})"
    return f"abs({voltage(a)}-{voltage(b)})"


def wrapped(first, words, continuation):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > WIDTH:
            lines.append(line)
            line = continuation
        line += " " + word
    lines.append(line)
    return lines


def section(kind, hbts, mosfets):
    nodes = ({node for _, c, e in hbts for node in (c, e)} |
             {node for _, terminals in mosfets for node in terminals})
    nodes = sorted(nodes - {"0"})
    if kind == "netlist-save":
        return wrapped(".save", [voltage(node) for node in nodes], "+")
    if kind == "control-save":
        return wrapped("save", [voltage(node) for node in nodes], "save")
    if kind == "hbt":
        lines = ["let vce = 0 * time"]
        for _, collector, emitter in hbts:
            term = difference(collector, emitter)
            if term:
                lines.append(f"let vce = mx(vce, {term})")
        return lines
    if kind == "mos":
        lines = ["let vmos = 0 * time"]
        for _, terminals in mosfets:
            seen = set()
            for i in range(4):
                for j in range(i + 1, 4):
                    pair = frozenset((terminals[i], terminals[j]))
                    term = difference(terminals[i], terminals[j])
                    if term and pair not in seen:
                        seen.add(pair)
                        lines.append(f"let vmos = mx(vmos, {term})")
        return lines
    raise NetlistError(f"unknown probe section {kind}")


def rewrite(deck_text, subcircuits, drawn=frozenset()):
    hbts, mosfets = devices(deck_text, subcircuits, drawn)
    out, inside = [], None
    for line in deck_text.splitlines():
        match = BEGIN.match(line)
        if inside is None:
            out.append(line)
            if match:
                inside = match.group(1)
                out.extend(section(inside, hbts, mosfets))
        elif line.strip() == END:
            out.append(line)
            inside = None
    if inside is not None:
        raise NetlistError(f"section {inside} has no end marker")
    return "\n".join(out) + "\n", len(hbts), len(mosfets)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="write nothing, fail on a stale deck")
    arguments = parser.parse_args()
    subcircuits = read_subcircuits(ROOT / "cells")
    drawn = drawn_cells(ROOT / CONFIGURATION)
    stale = []
    for name in DECKS:
        path = ROOT / name
        text = path.read_text()
        new, hbt_count, mos_count = rewrite(text, subcircuits, drawn)
        if new != text:
            stale.append(name)
            if not arguments.check:
                path.write_text(new)
        print(f"{name}: {hbt_count} npn13G2, {mos_count} sg13_lv")
    if arguments.check and stale:
        print("stale probe sections, run tools/probes.py: " + " ".join(stale))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NetlistError as error:
        print(f"probes: {error}", file=sys.stderr)
        sys.exit(1)

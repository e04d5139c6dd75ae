#!/usr/bin/env python3
"""Writes benches/rx_nodeset.inc, the receiver's starting guess for its operating point.

The receiver is ramped up from 0 V at tt with pd low and the LO and RF off,
which lands in the biased state, and every net of our own cells and the
temperature rise of every HBT are read at the end of the run.  Nets below a
drawn cell take their extracted names, as in tools/probes.py.
"""
import os
import subprocess
import sys
from pathlib import Path

import probes

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "benches/rx_nodeset.inc"
WORK = ROOT / "build/nodeset"
KIT = "ihp-sg13g2"
HBT = "npn13g2"
SETTLED = 8e-6
WIDTH = 96

DECK = """rx_nodeset: supply ramp of rx_ichannel at tt, every net at the end
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.temp 27
.param vdd=1.8 vdig=1.2
{includes}
xdut vcc vcc vcc vcc vcc 0 vdig pd rf_in lo_p lo_n if_p if_n rx_ichannel
vsup vcc 0 pwl(0 0 2u {{vdd}})
vdigsup vdig 0 pwl(0 0 2u {{vdig}})
vpd pd 0 0
xrrf rf_in 0 0 rsil w=1u l=7u b=0
xrlop lo_p 0 0 rsil w=1u l=3.5u b=0
xrlon lo_n 0 0 rsil w=1u l=3.5u b=0
xrif if_p if_n 0 rppd w=0.5u l=19u b=0
xcifp if_p 0 cap_cmim w=36.5u l=36.5u
xcifn if_n 0 cap_cmim w=36.5u l=36.5u
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n {settled} 0 5n uic
wrdata nets.txt {vectors}
.endc
.end
"""


class NodesetError(Exception):
    pass


def nets(subcircuits, name, path, mapping, drawn, flat=False, found=None):
    """Every net of our own subcircuits below the instance at path, and the thermal node of every HBT."""
    found = {} if found is None else found
    flat = flat or name in drawn
    separator = "_" if flat else "."
    ports, instances = subcircuits[name]
    for words in instances:
        nodes = [word for word in words[1:] if "=" not in word]
        model, nodes = nodes[-1], nodes[:-1]
        for node in nodes:
            net = mapping.get(node, path + node)
            if net != "0":
                found.setdefault(net, None)
        # An HBT whose temperature rise starts at zero can hand Newton a NaN on its first iteration.
        if model.lower() == HBT:
            found.setdefault(path + words[0] + ".t", None)
        if model in subcircuits:
            inner = subcircuits[model][0]
            child = {port: mapping.get(node, path + node) for port, node in zip(inner, nodes)}
            nets(subcircuits, model, path + words[0] + separator, child, drawn, flat, found)
    return found


def schematic_names(subcircuits, drawn):
    """Pairs of (name in a schematic run, name in the configuration's run)."""
    ports = subcircuits["rx_ichannel"][0]
    top = {port: port for port in ports}
    top["gnd"] = "0"
    schematic = nets(subcircuits, "rx_ichannel", "xdut.", top, frozenset())
    configured = nets(subcircuits, "rx_ichannel", "xdut.", top, drawn)
    if len(schematic) != len(configured):
        raise NodesetError("net lists of the schematic and of the drawn view differ in length")
    pairs = list(zip(schematic, configured))
    # IF pins too, which the testbenches wire to nets of the same name
    return sorted(pair for pair in pairs if pair[0].startswith("xdut.") or pair[0] in ("if_p", "if_n"))


def simulate(pairs):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / KIT).is_dir():
        raise NodesetError(f"no {KIT} kit under PDK_ROOT")
    WORK.mkdir(parents=True, exist_ok=True)
    kit = Path(pdk_root) / KIT / "libs.tech/ngspice"
    includes = "\n".join(f".include cells/{path.name}" for path in sorted((ROOT / "cells").glob("*.spice"))
                         if path.name not in ("polyphase.spice", "mixer.spice"))
    vectors = " ".join(f"v({schematic})" for schematic, _ in pairs)
    (WORK / "nodeset.sp").write_text(DECK.format(models=kit / "models", includes=includes,
                                                 settled=SETTLED, vectors=vectors))
    (WORK / ".spiceinit").write_text((kit / ".spiceinit").read_text()
                                     + f"\nsetcs sourcepath = ( $sourcepath {ROOT} )\n")
    environment = dict(os.environ, PDK=KIT)
    run = subprocess.run(["ngspice", "-b", "nodeset.sp"], cwd=WORK, capture_output=True, text=True,
                         env=environment, timeout=600)
    (WORK / "nodeset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "rror" in run.stdout:
        raise NodesetError(f"ngspice failed, see {WORK / 'nodeset.log'}")
    return read_last(WORK / "nets.txt", len(pairs))


def read_last(path, count):
    if not path.is_file():
        raise NodesetError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise NodesetError(f"{path}: no data")
    last = rows[-1]
    if len(last) != count + 1:
        raise NodesetError(f"{path}: {len(last)} columns for {count} nets")
    try:
        values = [float(word) for word in last[1:]]
        time = float(last[0])
    except ValueError:
        raise NodesetError(f"{path}: not a number in the last row")
    if time < 0.99 * SETTLED:
        raise NodesetError(f"{path}: the run stopped at {time:g} s")
    return values


def render(pairs, values):
    words = [f"v({configured})={value:.3f}" for (_, configured), value in zip(pairs, values)]
    lines = ["* generated by tools/nodeset.py: the receiver at tt, 8 us after a supply ramp",
             "* Starting guess for the operating point, with the temperature rise of every HBT,",
             "* so that Newton and gmin stepping begin in the biased state."]
    line = ".nodeset"
    for word in words:
        if len(line) + len(word) + 1 > WIDTH:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    subcircuits = probes.read_subcircuits(ROOT / "cells")
    drawn = probes.drawn_cells(ROOT / probes.CONFIGURATION)
    pairs = schematic_names(subcircuits, drawn)
    OUTPUT.write_text(render(pairs, simulate(pairs)))
    print(f"{OUTPUT.relative_to(ROOT)}: {len(pairs)} nets")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NodesetError, probes.NetlistError) as error:
        print(f"nodeset: {error}", file=sys.stderr)
        sys.exit(1)

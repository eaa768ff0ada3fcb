#!/usr/bin/env python3
"""t8_ctrl as the benches simulate it: kit cells from their extracted layouts, and wire estimate

Reads the xschem netlist of t8_ctrl (build/netlist/t8_ctrl.spice, with its wire estimate) and each
kit cell's extracted netlist that `signoff extract` writes (build/extracted/CELL.spice, Magic with
capacitance), and types out build/netlist/t8_ctrl_x.spice: one flat subcircuit t8_ctrl, each kit
cell's devices and capacitors copied in under the instance's name. The sign-off configuration
names it as t8_ctrl's netlist, because the kit cells inside a schematic block would otherwise be
simulated from the kit's plain netlists, which give each device w and l only.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "build", "netlist", "t8_ctrl.spice")
EXTRACTED = os.path.join(ROOT, "build", "extracted")
OUTPUT = os.path.join(ROOT, "build", "netlist", "t8_ctrl_x.spice")
CONFIG = "signoff/tonwell8.toml"
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def joined_lines(text):
    """SPICE lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.startswith("*+") and lines and lines[-1].startswith("**.subckt"):
            # xschem continues the commented subcircuit line of a top-level netlist
            lines[-1] += " " + line[2:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuits(path):
    """Name to (ports, body lines) of every subcircuit in a file."""
    found = {}
    current = None
    for line in joined_lines(open(path).read()):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and not line.startswith("*"):
            found[current][1].append(line)
    return found


def schematic():
    """Ports, kit-cell instances (name, nets, cell) and other element lines of t8_ctrl."""
    ports, instances, others = None, [], []
    for line in joined_lines(open(SCHEMATIC).read()):
        words = line.split()
        if not words:
            continue
        if words[0] == "**.subckt":
            ports = words[2:]
        elif line.startswith("*") or words[0].startswith("."):
            continue
        elif words[0][0] in "xX" and words[-1].startswith("sky130_fd_sc_hd__"):
            instances.append((words[0], words[1:-1], words[-1]))
        else:
            others.append(words)
    if ports is None or not instances:
        sys.exit(f"{SCHEMATIC}: no ports or no kit cells")
    return ports, instances, others


def flatten(name, nets, cell, extracted, kit_ports):
    """The devices and capacitors of one extracted kit cell, renamed under the instance."""
    ports, body = extracted
    if ports != kit_ports:
        sys.exit(f"{cell}: extracted ports {ports} differ from the kit's {kit_ports}")
    if len(nets) != len(ports):
        sys.exit(f"{name}: {len(nets)} nets for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, nets))
    prefix = name[1:]

    def net(node):
        return mapping.get(node, f"{prefix}_{node}")

    lines = []
    for line in body:
        words = line.split()
        element = words[0]
        if element[0] in "xX":
            # a device: X name, four nodes, model and parameters
            nodes = [net(node) for node in words[1:5]]
            lines.append(" ".join([f"X{prefix}_{element[1:]}"] + nodes + words[5:]))
        elif element[0] in "cC":
            lines.append(" ".join([f"C{prefix}_{element[1:]}", net(words[1]), net(words[2])]
                                  + words[3:]))
        else:
            sys.exit(f"{cell}: an element that this script does not copy: {line}")
    return lines


def main():
    ports, instances, others = schematic()
    cells = sorted({cell for _, _, cell in instances})
    done = subprocess.run(["signoff", "extract", CONFIG] + cells, cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode:
        sys.exit(f"signoff extract failed:\n{done.stdout}{done.stderr}")
    kit = subcircuits(KIT)
    out = ["* t8_ctrl with its kit cells extracted from the kit's layouts (signoff extract) and its",
           "* wire estimate. Typed out by scripts/gen_ctrl_view.py from build/netlist/t8_ctrl.spice.",
           ".subckt t8_ctrl " + " ".join(ports)]
    for name, nets, cell in instances:
        extracted = subcircuits(os.path.join(EXTRACTED, cell + ".spice"))
        if cell not in extracted:
            sys.exit(f"{EXTRACTED}/{cell}.spice holds no subcircuit {cell}")
        out.append(f"* {name} {cell}")
        out += flatten(name, nets, cell, extracted[cell], kit[cell][0])
    out.append("* wire estimate")
    for words in others:
        if words[0][0] not in "cC" or len(words) < 4:
            sys.exit(f"{SCHEMATIC}: an element that this script does not copy: {' '.join(words)}")
        out.append(" ".join(words[:4]))
    out.append(".ends t8_ctrl")
    with open(OUTPUT, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"wrote {os.path.relpath(OUTPUT, ROOT)}: {len(instances)} kit cells of {len(cells)} kinds")


if __name__ == "__main__":
    main()

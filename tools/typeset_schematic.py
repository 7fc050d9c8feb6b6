#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# typeset_schematic.py  Types a leaf device list out as an xschem schematic
# ------------------------------------------------------------------------------
"""Usage: typeset_schematic.py LEAF.spice OUT.sch

The leaf file holds one .subckt of kit devices, one per line, with the reason
for its size after a ';'. Each device becomes a kit symbol with a net label on
every pin and its comment beside it. The instance keeps its own netlist line
through a format override, so xschem writes back exactly the devices listed.
"""
import os
import re
import sys
from pathlib import Path

# ------------------------------------------------------------------ kit symbols
SYMBOLS = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", 4),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", 4),
    "cap_cmim":     ("sg13g2_pr/cap_cmim.sym", 2),
    "cparasitic":   ("sg13g2_pr/cap_cpara.sym", 2),
    "rhigh":        ("sg13g2_pr/rhigh.sym", 2),
    "rppd":         ("sg13g2_pr/rppd.sym", 2),
    "rsil":         ("sg13g2_pr/rsil.sym", 2),
    "pnpMPA":       ("sg13g2_pr/pnpMPA.sym", 3),
}

COLUMN_PITCH = 520
ROW_PITCH    = 160
PER_COLUMN   = 10


class LeafError(Exception):
    pass


def symbol_pins(path):
    """Pin centres of a symbol, in netlist order."""
    pins = []
    for line in path.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}", line)
        if match:
            x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
            number = re.search(r"sim_pinnumber=(\d+)", match[5])
            pins.append((int(number[1]) if number else len(pins) + 1, (x1 + x2) / 2, (y1 + y2) / 2))
    return [(x, y) for _, x, y in sorted(pins)]


def read_leaf(text):
    """Ports and devices of the one .subckt in a leaf file."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            body, _, note = raw[1:].partition(";")
            lines[-1] = (lines[-1][0] + " " + body.strip(), (lines[-1][1] + " " + note.strip()).strip())
        else:
            body, _, note = raw.partition(";")
            lines.append((body.strip(), note.strip()))
    name, ports, devices, groups = None, [], [], []
    for body, note in lines:
        if not body or body.startswith("*"):
            label = body.lstrip("* ").strip()
            if name and label and not label.startswith("-"):
                groups.append((len(devices), label))
            continue
        words = body.split()
        key = words[0].lower()
        if key == ".subckt":
            if name:
                raise LeafError("more than one .subckt")
            name, ports = words[1], words[2:]
        elif key == ".ends":
            break
        elif key.startswith("."):
            raise LeafError(f"unexpected card: {body}")
        elif name is None:
            raise LeafError(f"device outside .subckt: {body}")
        else:
            nodes = [w for w in words[1:] if "=" not in w]
            params = [w for w in words[1:] if "=" in w]
            if not nodes or nodes[-1] not in SYMBOLS:
                raise LeafError(f"{words[0]}: model is not a known kit device: {body}")
            model = nodes.pop()
            devices.append((words[0], model, nodes, params, note))
    if name is None:
        raise LeafError("no .subckt")
    return name, ports, devices, groups


def typeset(leaf_text, symbol_root):
    name, ports, devices, groups = read_leaf(leaf_text)
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{name}  (typed out by tools/typeset_schematic.py from leaf/{name}.spice)}} 0 -260 0 0 0.5 0.5 {{}}")

    # ---------------------------------------------------------------- ports
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} -300 {-200 + 20 * index} 0 0 {{name=p{index} lab={port}}}")

    # ---------------------------------------------------------------- devices
    heading = dict(groups)
    for index, (instance, model, nodes, params, note) in enumerate(devices):
        symbol, count = SYMBOLS[model]
        pins = symbol_pins(symbol_root / symbol)
        if len(pins) != count or len(nodes) not in (count, count + 1):
            raise LeafError(f"{instance}: {len(nodes)} nodes for a {len(pins)}-pin {model}")
        x = (index // PER_COLUMN) * COLUMN_PITCH
        y = (index % PER_COLUMN) * ROW_PITCH
        if index in heading:
            out.append(f"T {{{heading[index]}}} {x - 80} {y - 70} 0 0 0.3 0.3 {{}}")
        extra = " ".join(nodes[count:])
        text = " ".join(["@spiceprefix@name @pinlist", extra, model, *params]).replace("  ", " ")
        values = " ".join(p for p in params if p.split("=")[0] in ("w", "l", "ng", "m", "C"))
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={instance[1:]} model={model} spiceprefix=X {values}\nformat=\"{text}\"}}")
        for (px, py), net in zip(pins, nodes[:count]):
            flip = 1 if px > 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 {flip} {{name=l{index}_{len(out)} sig_type=std_logic lab={net}}}")
        if note:
            out.append(f"T {{{note}}} {x + 60} {y - 20} 0 0 0.18 0.18 {{}}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("typeset_schematic: PDK_ROOT is not set")
    symbol_root = Path(root) / "ihp-sg13g2/libs.tech/xschem"
    try:
        text = typeset(Path(argv[1]).read_text(), symbol_root)
    except (LeafError, OSError) as error:
        sys.exit(f"typeset_schematic: {argv[1]}: {error}")
    Path(argv[2]).write_text(text)


if __name__ == "__main__":
    main(sys.argv)

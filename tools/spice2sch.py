#!/usr/bin/env python3
# ==============================================================================
# spice2sch.py                 draft an xschem leaf from a SPICE subcircuit
# ==============================================================================
"""Draft an xschem schematic and symbol from one hand-written .subckt.

Every device becomes a kit symbol with a net label on each pin, placed in
columns by kind, and the text after ' $ ' on its line is put beside it as the
reason for its size. The leaves in cells/ were first drafted this way and are
kept as xschem sources from then on; rerunning overwrites them.

    python3 tools/spice2sch.py draft.spice --out cells
"""

import argparse
import re
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2\n}\n"

# symbol, pin order of the SPICE line, pin offsets from the origin
MOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_PINS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
TWO_PINS = [(0, -30), (0, 30)]

COLUMN_PITCH = 420
ROW_PITCH = 140
ROWS = 12


def join_lines(text):
    text = re.sub(r"\n\+", " ", text)
    return [line.rstrip() for line in text.split("\n")]


def parse(path):
    name, ports, devices = None, [], []
    for line in join_lines(Path(path).read_text()):
        body, _, reason = line.partition(" $ ")
        words = body.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name, ports = words[1], words[2:]
        elif head == ".ends":
            break
        elif name and head[0] in "xc":
            devices.append((words, reason.strip()))
    if not name:
        raise SystemExit(f"{path}: no .subckt")
    return name, ports, devices


def params(words):
    found = {}
    for word in words:
        key, _, value = word.partition("=")
        found[key.lower()] = value
    return found


def label(x, y, net, index, left):
    flip = 1 if left else 0
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{index} sel=true lab={net}}}\n"


def mos(words, x, y, labels):
    name, nets, model = words[0], words[1:5], words[5]
    kind = model.replace("sky130_fd_pr__", "")
    values = params(words[6:])
    pins = PMOS_PINS if kind.startswith("pfet") else MOS_PINS
    mult = values.get("m", values.get("mult", "1"))
    # nrd, nrs, sa, sb and sd keep the symbol's defaults unless the draft gives them
    extra = "".join(f" {key}={values[key]}" for key in ("nrd", "nrs", "sa", "sb", "sd") if key in values)
    attrs = (f"name={name[1:]} L={values['l']} W={values['w']} nf={values.get('nf', '1')} "
             f"ad={values['ad']} as={values['as']} pd={values['pd']} ps={values['ps']}{extra} "
             f"mult={mult} model={kind} spiceprefix=X")
    text = f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{{attrs}}}\n"
    for pin, net in zip("DGSB", nets):
        dx, dy = pins[pin]
        labels.append((x + dx, y + dy, net, pin == "G"))
    return text


def mim(words, x, y, labels):
    name, nets, model = words[0], words[1:3], words[3]
    values = params(words[4:])
    multiple = values.get("mf", values.get("m", "1"))
    kind = model.replace("sky130_fd_pr__", "")
    attrs = f"name={name[1:]} model={kind} W={values['w']} L={values['l']} MF={multiple} spiceprefix=X"
    for (dx, dy), net in zip(TWO_PINS, nets):
        labels.append((x + dx, y + dy, net, False))
    return f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{{attrs}}}\n"


def wire_load(words, x, y, labels):
    name, nets, value = words[0], words[1:3], words[3]
    for (dx, dy), net in zip(TWO_PINS, nets):
        labels.append((x + dx, y + dy, net, False))
    return f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}\n"


def place(devices):
    """Columns in the order nmos, pmos, capacitors, wire loads."""
    def group(words):
        model = words[-1].lower() if words[0][0] in "cC" else " ".join(words).lower()
        for order, key in enumerate(("nfet", "pfet", "cap_mim", "")):
            if key in model:
                return order
        return 3
    ordered = sorted(devices, key=lambda item: group(item[0]))
    column, row, last = 0, 0, None
    for words, reason in ordered:
        kind = group(words)
        if last is not None and (kind != last or row == ROWS):
            column, row = column + 1, 0
        last = kind
        yield words, reason, 400 + column * COLUMN_PITCH, row * ROW_PITCH
        row += 1


def schematic(name, ports, devices, source):
    parts = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    parts.append(f"T {{{name}: first drafted from {source} by tools/spice2sch.py, kept in xschem since}} 0 -260 0 0 0.4 0.4 {{}}\n")
    for index, port in enumerate(ports):
        parts.append(f"C {{iopin.sym}} 0 {index * 30} 0 0 {{name=p{index} lab={port}}}\n")
    labels = []
    for words, reason, x, y in place(devices):
        model = " ".join(words).lower()
        if words[0][0] in "cC":
            parts.append(wire_load(words, x, y, labels))
        elif "cap_mim" in model:
            parts.append(mim(words, x, y, labels))
        else:
            parts.append(mos(words, x, y, labels))
        if reason:
            parts.append(f"T {{{reason}}} {x + 60} {y - 20} 0 0 0.2 0.2 {{}}\n")
    for index, (x, y, net, left) in enumerate(labels):
        parts.append(label(x, y, net, index, left))
    return "".join(parts)


def symbol(name, ports):
    height = 20 * len(ports) + 20
    parts = [HEADER, "G {}\n",
             f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}\n',
             "V {}\nS {}\nE {}\n",
             f"L 4 -80 -20 80 -20 {{}}\nL 4 80 -20 80 {height - 20} {{}}\n",
             f"L 4 80 {height - 20} -80 {height - 20} {{}}\nL 4 -80 {height - 20} -80 -20 {{}}\n",
             f"T {{@symname}} -60 -45 0 0 0.3 0.3 {{}}\nT {{@name}} -60 {height - 15} 0 0 0.2 0.2 {{}}\n"]
    for index, port in enumerate(ports):
        y = index * 20
        parts.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir=inout}}\n")
        parts.append(f"L 7 -100 {y} -80 {y} {{}}\n")
        parts.append(f"T {{{port}}} -75 {y - 6} 0 0 0.15 0.15 {{}}\n")
    return "".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("spice")
    parser.add_argument("--out", default="cells")
    args = parser.parse_args()
    name, ports, devices = parse(args.spice)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{name}.sch").write_text(schematic(name, ports, devices, Path(args.spice).name))
    (out / f"{name}.sym").write_text(symbol(name, ports))
    print(f"{name}: {len(devices)} devices, {len(ports)} ports")


if __name__ == "__main__":
    main()

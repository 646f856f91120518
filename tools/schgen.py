#!/usr/bin/env python3
"""Type out the xschem schematic of a regular array from its device list.

Only the regular arrays still have a device list. The other leaf cells are
drawn in xschem, and their .sch is the source.

The list (cells/NAME.cir) is SPICE-like: '.ports' names the pins with their
direction (in:, out:, io:), then one device a line with its reason after ';'.
Every device pin gets a net label, so the schematic connects by name.
"""
import re
import sys
from pathlib import Path

KIT = "sky130_fd_pr"
PINS = {  # symbol pin offsets, from the kit's and xschem's .sym files
    "mos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}
ORDER = {"mos": "DGSB", "pmos": "DGSB", "mim": ["c0", "c1"], "res": "PMB", "capa": ["p", "m"]}
PORT_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}


def parse(text):
    ports, devices = [], []
    for raw in text.splitlines():
        line, _, reason = raw.partition(";")
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ports":
            for word in words[1:]:
                direction, name = word.split(":")
                ports.append((direction, name))
            continue
        devices.append((words, reason.strip()))
    return ports, devices


def device(words):
    name = words[0]
    params = dict(word.split("=", 1) for word in words if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    kind = name[0].upper()
    if kind == "M":
        model = plain[4]
        style = "pmos" if model.startswith("pfet") else "mos"
        props = {"name": name, "L": params["L"], "W": params["W"], "nf": params.get("nf", "1"),
                 "mult": "1", "model": model, "spiceprefix": "X"} | junctions(float(params["W"]), int(params.get("nf", "1")))
        return f"{KIT}/{model}.sym", style, plain[:4], props
    if kind == "C" and len(plain) >= 3 and plain[2].startswith("cap_mim"):
        props = {"name": name, "model": plain[2], "W": params["W"], "L": params["L"], "MF": "1", "spiceprefix": "X"}
        return f"{KIT}/{plain[2]}.sym", "mim", plain[:2], props
    if kind == "C":
        return "capa.sym", "capa", plain[:2], {"name": name, "m": "1", "value": plain[2]}
    if kind == "R":
        model = plain[3]
        props = {"name": name, "W": params["W"], "L": params["L"], "model": model, "mult": "1", "spiceprefix": "X"}
        return f"{KIT}/{model}.sym", "res", plain[:3], props
    raise ValueError(f"unknown device {name}")


def junctions(width, fingers):
    """Drain and source areas of a finger stack with 0.29 um diffusion ends, in um."""
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return {"ad": f"{drains * finger * 0.29:.4g}", "as": f"{sources * finger * 0.29:.4g}",
            "pd": f"{2 * drains * (finger + 0.29):.4g}", "ps": f"{2 * sources * (finger + 0.29):.4g}",
            "nrd": f"{0.29 / width:.4g}", "nrs": f"{0.29 / width:.4g}"}


def attributes(props):
    return " ".join(f"{key}={value}" for key, value in props.items())


def schematic(text, source):
    ports, devices = parse(text)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{Typed out by tools/schgen.py from {source}; edit that file, not this one.}} 0 -200 0 0 0.4 0.4 {{}}"]
    for index, (direction, name) in enumerate(ports):
        lines.append(f"C {{{PORT_SYMBOL[direction]}}} {-300} {index * 40} 0 0 {{name=p{index} lab={name}}}")
    for index, (words, reason) in enumerate(devices):
        symbol, style, nets, props = device(words)
        x, y = 400 * (index % 6), 200 * (index // 6)
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(props)}}}")
        for pin, net in zip(ORDER[style], nets):
            dx, dy = PINS[style][pin]
            flip = 1 if dx >= 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{index}{pin} lab={net}}}")
        if reason:
            lines.append(f"T {{{reason}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main():
    for path in map(Path, sys.argv[1:]):
        out = path.with_suffix(".sch")
        out.write_text(schematic(path.read_text(), path.name))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""SPICE netlist of the routed sar_ctrl on the kit's standard cells, with each net's routed
capacitance from the SPEF lumped to ground.

Usage: python3 -m flow.spice_netlist RESULTS_DIR OUT.spice"""
import os
import re
import sys
from pathlib import Path

CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# Subcircuit ports in the order of spice/control.spice, then the supplies
PORTS = (["clk", "rst_n", "test_en"] + [f"test_code[{k}]" for k in (3, 2, 1, 0)] + ["dec1", "dec2", "trk1"]
         + [f"up1[{k}]" for k in (3, 2, 1, 0)] + [f"dn1[{k}]" for k in (3, 2, 1, 0)] + ["cmp1", "rst_amp", "trk2"]
         + [f"up2[{k}]" for k in range(5, -1, -1)] + [f"dn2[{k}]" for k in range(5, -1, -1)] + ["cmp2"]
         + [f"dout[{k}]" for k in range(9, -1, -1)] + ["dvalid"])

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*(?:\[\d+\])?)"
INSTANCE = re.compile(rf"^\s*(\w+)\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.S | re.M)
PIN = re.compile(rf"\.(\w+)\s*\(\s*({IDENTIFIER})?\s*\)")


def node(name):
    """A Verilog or SPEF net name as a SPICE node: dn1[3] and the escaped \\code1[3] give dn1_3_ and
    code1_3_."""
    name = name.strip().lstrip("\\").replace("\\", "")
    return re.sub(r"[^A-Za-z0-9_]", "_", name).lower()


def subckt_pins(text):
    """{cell: [pins]} from the .subckt lines of a SPICE library."""
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def read_verilog(text):
    """Instances of a flat structural netlist as (cell, name, {pin: net}) with nets as SPICE nodes."""
    body = re.sub(r"//.*", "", text)
    if re.search(r"^\s*assign\b", body, re.M):
        raise ValueError("the netlist has assign statements, which this writer does not map")
    start = body.find(";")
    end = body.rfind("endmodule")
    if not body.lstrip().startswith("module") or start < 0 or end < 0:
        raise ValueError("not a single structural module")
    instances = []
    seen = {}
    for cell, name, pins in INSTANCE.findall(body[start + 1:end]):
        if cell in ("input", "output", "wire", "inout"):
            continue
        connections = {}
        for pin, net in PIN.findall(pins):
            if net and seen.setdefault(node(net), net.strip()) != net.strip():
                raise ValueError(f"nets {net.strip()} and {seen[node(net)]} map to one SPICE node")
            connections[pin] = node(net) if net else None
        if not connections:
            raise ValueError(f"instance {name} has no pins")
        instances.append((cell, node(name), connections))
    if len({name for _, name, _ in instances}) != len(instances):
        raise ValueError("two instances map to one SPICE name")
    if not instances:
        raise ValueError("no instances found")
    return instances


def read_spef(text):
    """{node: capacitance in farads} from the D_NET totals of a SPEF file."""
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(FF|PF|F)\b", text, re.M)
    if not unit:
        raise ValueError("SPEF without a *C_UNIT")
    scale = float(unit.group(1)) * {"F": 1.0, "PF": 1e-12, "FF": 1e-15}[unit.group(2)]
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text.split("*NAME_MAP", 1)[1].split("*D_NET", 1)[0], re.M)) \
        if "*NAME_MAP" in text else {}
    capacitance = {}
    for reference, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(reference[1:], reference) if reference.startswith("*") else reference
        value = float(total) * scale
        if not value >= 0:
            raise ValueError(f"net {name}: capacitance {total}")
        capacitance[node(name)] = value
    if not capacitance:
        raise ValueError("SPEF without a *D_NET")
    return capacitance


def write(instances, capacitance, pins, include, ports=PORTS):
    ports = [node(port) for port in ports]
    lines = [f".include {include}", "", f".subckt sar_ctrl {' '.join(ports)} vdd vss"]

    # CELLS
    nets = {}
    spare = 0
    for cell, name, connections in instances:
        if cell not in pins:
            raise ValueError(f"{cell} is not in the kit's SPICE")
        # The kit lists a cell's inputs before its supplies and its outputs after them.
        outputs = pins[cell][max(pins[cell].index(pin) for pin in SUPPLIES if pin in pins[cell]) + 1:]
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin) is None and pin not in outputs:
                raise ValueError(f"{name}: input {pin} of {cell} is not connected in the netlist")
            elif connections.get(pin) is None:
                spare += 1
                nodes.append(f"open{spare}")
            else:
                nodes.append(connections[pin])
                nets[connections[pin]] = nets.get(connections[pin], 0) + 1
        extra = set(connections) - set(pins[cell])
        if extra:
            raise ValueError(f"{name}: pins {sorted(extra)} are not on {cell}")
        lines.append(f"x{name} {' '.join(nodes)} {cell}")

    # ROUTED CAPACITANCE
    unknown = set(capacitance) - set(nets) - set(ports)
    if unknown:
        raise ValueError(f"SPEF nets not in the netlist: {sorted(unknown)[:5]}")
    # A net on one pin that is no port (an unused half-adder output) has no wire and no SPEF entry.
    missing = {net for net, count in nets.items() if count > 1 or net in ports} - set(capacitance)
    if missing:
        raise ValueError(f"nets without a SPEF entry: {sorted(missing)[:5]}")
    unused = set(ports) - set(nets)
    if unused:
        raise ValueError(f"ports that reach no cell: {sorted(unused)}")
    lines.append("")
    for index, net in enumerate(sorted(capacitance)):
        lines.append(f"cw{index} {net} vss {capacitance[net]:.6e}")
    lines.append(".ends sar_ctrl")
    return "\n".join(lines) + "\n"


def main(results, out):
    results = Path(results)
    instances = read_verilog((results / "6_final.v").read_text())
    capacitance = read_spef((results / "6_final.spef").read_text())
    pins = subckt_pins(CELLS.read_text())
    text = write(instances, capacitance, pins, CELLS)
    title = f"* Written by flow/spice_netlist.py from {results}/6_final.v and 6_final.spef.\n"
    Path(out).write_text(title + text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.split("\n\n")[1])
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"spice_netlist: {error}")

#!/usr/bin/env python3
"""Type out the bottom-plate switch banks dacsw1 and dacsw2, both sides with their drivers, as device lists."""
from pathlib import Path

# PMOS to vrefp, NMOS to vrefn and the lvt vcm gate grow with the plate they drive. Widths per
# unit capacitor were set so the largest plate settles 400 mV to its stage's error within the
# 3.5 ns DAC window at ss_cold. The vrefp switch is an lvt PMOS, because a standard PMOS has only
# about 0.25 V of overdrive from a 1.2 V source at ss_cold.
STAGES = {
    "dacsw1": dict(weights=[8, 4, 2, 1], pmos=0.5, nmos=0.2, gate_n=0.75, gate_p=1.5, driver=0.25, assist=0,
                   why="stage 1 within 10 mV of a 400 mV step in 3.5 ns at ss_cold on 62.5 fF units"),
    "dacsw2": dict(weights=[32, 16, 8, 4, 2, 1], pmos=0.122, nmos=0.026, gate_n=0.18, gate_p=0.36, driver=0.05,
                   assist=0.05, why="stage 2 within 3 mV in 3.5 ns at ss_cold, and the comparator kick recovers alike through both reference gates"),
}
MIN_W = 0.42


def width(per_unit, weight):
    return max(MIN_W, round(per_unit * weight, 2))


def inverter(name, out, inp, wn):
    return [f"M{name}n {out} {inp} vss vss nfet_01v8 W={wn} L=0.15",
            f"M{name}p {out} {inp} vdd vdd pfet_01v8 W={round(2 * wn, 2)} L=0.15"]


def nand(name, out, first, second, wn):
    """Two series NMOS at twice the inverter's width, so the pull-down matches it."""
    return [f"M{name}n {out} {first} x{name} vss nfet_01v8 W={round(2 * wn, 2)} L=0.15",
            f"M{name}m x{name} {second} vss vss nfet_01v8 W={round(2 * wn, 2)} L=0.15",
            f"M{name}p {out} {first} vdd vdd pfet_01v8 W={round(2 * wn, 2)} L=0.15",
            f"M{name}q {out} {second} vdd vdd pfet_01v8 W={round(2 * wn, 2)} L=0.15"]


def bank(weights, pmos, nmos, gate_n, gate_p, driver, assist, why):
    bits = len(weights)
    ports = [f"in:up{k}" for k in reversed(range(bits))] + [f"in:dn{k}" for k in reversed(range(bits))] + ["in:trkd"]
    ports += [f"io:bp{k}" for k in reversed(range(bits))] + ["io:bpd"]
    ports += [f"io:bn{k}" for k in reversed(range(bits))] + ["io:bnd", "io:vrefp", "io:vrefn", "io:vcm", "io:vdd", "io:vss"]
    lines = [".ports " + " ".join(ports)]
    for k, weight in zip(reversed(range(bits)), weights):
        wp, wn, gn, gp = width(pmos, weight), width(nmos, weight), width(gate_n, weight), width(gate_p, weight)
        wd = width(driver, weight)
        lines.append(f"* {weight} UNITS")
        # p side: up goes to vrefp, dn to vrefn; n side the other way round
        lines.append(f"M{k}pu bp{k} upb{k} vrefp vdd pfet_01v8_lvt W={wp} L=0.35 ; {weight} units to vrefp, {why}")
        lines.append(f"M{k}pd bp{k} dnn{k} vrefn vss nfet_01v8 W={wn} L=0.15 ; {weight} units to vrefn, 1.2 V of gate drive from 0.4 V")
        if assist:
            lines.append(f"M{k}pa bp{k} upn{k} vrefp vss nfet_01v8_lvt W={width(assist, weight)} L=0.15 ; "
                         "conducts only at a high supply, where the vrefn gate is strong too")
        lines.append(f"M{k}pmn bp{k} mid{k} vcm vss nfet_01v8_lvt W={gn} L=0.15 ; lvt vcm gate, mid-rail at ss_cold")
        lines.append(f"M{k}pmp bp{k} midb{k} vcm vdd pfet_01v8_lvt W={gp} L=0.35 ; twice the n width, shortest lvt PMOS")
        lines.append(f"M{k}nu bn{k} dnb{k} vrefp vdd pfet_01v8_lvt W={wp} L=0.35 ; mirror of the p side")
        lines.append(f"M{k}nd bn{k} upn{k} vrefn vss nfet_01v8 W={wn} L=0.15 ; mirror of the p side")
        if assist:
            lines.append(f"M{k}na bn{k} dnn{k} vrefp vss nfet_01v8_lvt W={width(assist, weight)} L=0.15 ; mirror of the p side")
        lines.append(f"M{k}nmn bn{k} mid{k} vcm vss nfet_01v8_lvt W={gn} L=0.15 ; mirror of the p side")
        lines.append(f"M{k}nmp bn{k} midb{k} vcm vdd pfet_01v8_lvt W={gp} L=0.35 ; mirror of the p side")
        # A reference gate opens only once both vcm gates are off (midn high), so the plate never
        # connects a reference to vcm; the NAND is sized as the inverter it replaces.
        drive = [*nand(f"{k}a1", f"upb{k}", f"up{k}", f"midn{k}", wd), *inverter(f"{k}i2", f"upn{k}", f"upb{k}", wd),
                 *nand(f"{k}a3", f"dnb{k}", f"dn{k}", f"midn{k}", wd), *inverter(f"{k}i4", f"dnn{k}", f"dnb{k}", wd)]
        drive[0] += f" ; driver sized to its switch gates, edges under 200 ps"
        lines += drive
        # vcm gates close only when neither reference is asked for and the plate is off the input
        lines += [f"M{k}o1 midx{k} up{k} vss vss nfet_01v8 W=0.42 L=0.15 ; NOR3 of up, dn and tracking",
                  f"M{k}o2 midx{k} dn{k} vss vss nfet_01v8 W=0.42 L=0.15",
                  f"M{k}o3 midx{k} trkd vss vss nfet_01v8 W=0.42 L=0.15",
                  f"M{k}o4 midx{k} up{k} o4s{k} vdd pfet_01v8 W=1.26 L=0.15 ; three in series, so three times the width",
                  f"M{k}o5 o4s{k} dn{k} o5s{k} vdd pfet_01v8 W=1.26 L=0.15",
                  f"M{k}o6 o5s{k} trkd vdd vdd pfet_01v8 W=1.26 L=0.15"]
        lines += [*inverter(f"{k}i5", f"midb{k}", f"midx{k}", wd), *inverter(f"{k}i6", f"mid{k}", f"midb{k}", wd),
                  *inverter(f"{k}i7", f"midn{k}", f"mid{k}", MIN_W)]
        for net in (f"upb{k}", f"upn{k}", f"dnb{k}", f"dnn{k}", f"mid{k}", f"midb{k}"):
            lines.append(f"Cw{net} {net} vss {2 + 0.1 * weight:g}f ; gate line to both sides, estimate")
    lines.append("* DUMMY UNIT")
    lines += [f"Mdpmn bpd midd vcm vss nfet_01v8_lvt W={width(gate_n, 1)} L=0.15 ; dummy plate to vcm outside tracking",
              f"Mdpmp bpd middb vcm vdd pfet_01v8_lvt W={width(gate_p, 1)} L=0.35",
              f"Mdnmn bnd midd vcm vss nfet_01v8_lvt W={width(gate_n, 1)} L=0.15",
              f"Mdnmp bnd middb vcm vdd pfet_01v8_lvt W={width(gate_p, 1)} L=0.35",
              *inverter("di1", "midd", "trkd", 0.42), *inverter("di2", "middb", "midd", 0.42)]
    return "\n".join(lines) + "\n"


def main():
    for name, settings in STAGES.items():
        text = "* Typed out by tools/dacswgen.py; edit that script, not this file.\n" + bank(**settings)
        Path(f"cells/{name}.cir").write_text(text)


if __name__ == "__main__":
    main()

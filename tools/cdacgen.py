#!/usr/bin/env python3
"""Type out the binary-weighted MIM arrays cdac1 and cdac2 as device lists (cells/cdacN.cir)."""
from pathlib import Path

ARRAYS = {
    # name: (unit W=L in um, weights of b<k> from the top bit down, plate wire estimates in fF,
    #        plate-to-plate estimate of one unit in fF)
    "cdac1": (5.44, [8, 4, 2, 1], 30, 1.5, 3.05,
              "5.44 um square gives 62.5 fF with the fringe, so Ctot1 is 1.0 pF and kT/C is 0.1 mV"),
    # The stage-2 figures are from a trial route of b5 and b4 alone, drawn and extracted: 52 fF
    # on b5 and 36 fF on b4 besides their units, and 0.43 fF between the plates of each unit.
    "cdac2": (1.43, [32, 16, 8, 4, 2, 1], 12, 1.6, 0.43,
              "1.43 um square gives 5 fF with the fringe, so Ctot2 is 0.32 pF"),
}


def device_list(side, weights, top_wire, bottom_wire, across, reason):
    bits = len(weights)
    plates = [f"b{bits - 1 - index}" for index in range(bits)] + ["bd"]
    lines = [".ports io:top " + " ".join(f"io:{plate}" for plate in plates) + " io:vss"]
    count = 0
    for plate, weight in zip(plates, weights + [1]):
        for copy in range(weight):
            count += 1
            why = reason if count == 1 else ("dummy unit, always at vcm outside sampling" if plate == "bd" else f"unit {copy + 1} of {weight} on {plate}")
            lines.append(f"C{count} top {plate} cap_mim_m3_1 W={side} L={side} ; {why}")
    lines.append(f"Cwt top vss {top_wire}f ; top-plate routing over the array, estimate")
    for plate, weight in zip(plates, weights + [1]):
        lines.append(f"Cw{plate} {plate} vss {bottom_wire * weight:g}f ; metal3 bottom plate to substrate, estimate")
    # Magic's extraction of the kit's own unit adds this much between its plates to the MIM model.
    # The drawn Cf carries it, so each undrawn unit carries it too and the ratio of the two holds.
    for plate, weight in zip(plates, weights + [1]):
        lines.append(f"Cx{plate} top {plate} {across * weight:.4g}f ; plate to plate beyond the MIM model, as extracted from a drawn unit")
    return "\n".join(lines) + "\n"


def main():
    for name, (side, weights, top_wire, bottom_wire, across, reason) in ARRAYS.items():
        text = f"* Typed out by tools/cdacgen.py; edit that script, not this file.\n"
        Path(f"cells/{name}.cir").write_text(text + device_list(side, weights, top_wire, bottom_wire, across, reason))


if __name__ == "__main__":
    main()

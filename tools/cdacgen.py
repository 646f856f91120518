#!/usr/bin/env python3
"""Type out the binary-weighted MIM arrays cdac1 and cdac2 as device lists (cells/cdacN.cir)."""
from pathlib import Path

ARRAYS = {
    # name: (unit W=L in um, weights of b<k> from the top bit down)
    "cdac1": (5.44, [8, 4, 2, 1], "5.44 um square gives 62.5 fF with the fringe, so Ctot1 is 1.0 pF and kT/C is 0.1 mV"),
    "cdac2": (1.43, [32, 16, 8, 4, 2, 1], "1.43 um square gives 5 fF with the fringe, so Ctot2 is 0.32 pF"),
}


def device_list(side, weights, reason):
    bits = len(weights)
    plates = [f"b{bits - 1 - index}" for index in range(bits)] + ["bd"]
    lines = [".ports io:top " + " ".join(f"io:{plate}" for plate in plates) + " io:vss"]
    count = 0
    for plate, weight in zip(plates, weights + [1]):
        for copy in range(weight):
            count += 1
            why = reason if count == 1 else ("dummy unit, always at vcm outside sampling" if plate == "bd" else f"unit {copy + 1} of {weight} on {plate}")
            lines.append(f"C{count} top {plate} cap_mim_m3_1 W={side} L={side} ; {why}")
    return "\n".join(lines) + "\n"


def main():
    for name, (side, weights, reason) in ARRAYS.items():
        text = f"* Typed out by tools/cdacgen.py; edit that script, not this file.\n"
        Path(f"cells/{name}.cir").write_text(text + device_list(side, weights, reason))


if __name__ == "__main__":
    main()

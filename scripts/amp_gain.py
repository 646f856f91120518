#!/usr/bin/env python3
"""Worst open-loop DC gain of the residue amplifier over its output range."""
import math
import os
import sys
from pathlib import Path

import numpy as np

SWING = 0.4  # volts per side about vcm


def load(path):
    """Sweep, outp, outn and vcm columns from the deck's wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6 or data.shape[0] < 3:
        raise ValueError(f"{path}: expected six columns and at least three rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    sweep = data[:, 0]
    if not (np.allclose(sweep, data[:, 2]) and np.allclose(sweep, data[:, 4])):
        raise ValueError(f"{path}: sweep columns disagree")
    return sweep, data[:, 1], data[:, 3], data[:, 5]


def worst_gain(sweep, outp, outn, vcm, swing=SWING):
    """Smallest incremental gain from the differential input to the inverted differential output,
    between neighbouring sweep points that both lie inside the output range. The sweep must carry
    each output across the whole range."""
    for output in (outp, outn):
        if not (np.max(output - vcm) >= swing and np.min(output - vcm) <= -swing):
            raise ValueError(f"the sweep does not take each output {swing} V either side of vcm")
    inside = (np.abs(outp - vcm) <= swing) & (np.abs(outn - vcm) <= swing)
    both = inside[:-1] & inside[1:]
    if not both.any():
        raise ValueError("no pair of sweep points inside the output range")
    gain = -np.diff(outp - outn) / np.diff(sweep)
    worst = float(np.min(gain[both]))
    if not worst > 0:
        raise ValueError("the amplifier is not inverting everywhere inside the output range")
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    gain = worst_gain(*load(folder / "amp_gain.dat"))
    print(f"gain_db = {20 * math.log10(gain):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"amp_gain: {error}", file=sys.stderr)
        sys.exit(1)

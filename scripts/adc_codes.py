#!/usr/bin/env python3
"""Decode the output codes of an adc_dc run and compare them with the ideal codes."""
import os
import sys
from pathlib import Path

import numpy as np

LSB = 1.6 / 1024
BITS = 10
LATENCY_S = 230e-9   # from the dvalid strobe back to the middle of that sample's tracking
READ_S = 5e-9        # the code is read this long after dvalid rises, in the middle of the strobe
SETTLE_S = 0.4e-6    # strobes before this belong to conversions that start with the bias
INPUTS = 8


def read(path, extra=0):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The file holds time, two inputs, dvalid and the code bits, then `extra` more vectors."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(names) != 2 + 1 + BITS + 1 + extra or not rows:
        raise ValueError(f"{path}: expected time, two inputs, dvalid, {BITS} code bits and {extra} more")
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: rows do not match the header")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    return data


def codes(data, supply):
    """(input in volts, code) for each dvalid strobe after the bias has settled."""
    time, input_p, input_n, valid = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    bits = data[:, 4:] > supply / 2
    high = valid > supply / 2
    strobes = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    found = []
    for index in strobes:
        if time[index] < SETTLE_S:
            continue
        at = np.searchsorted(time, time[index] + READ_S)
        if at >= len(time):
            raise ValueError("the run ends before the last code can be read")
        value = int(sum(int(bit) << (BITS - 1 - k) for k, bit in enumerate(bits[at])))
        sample = np.searchsorted(time, time[index] - LATENCY_S)
        found.append((input_p[sample] - input_n[sample], value))
    return found


def error_lsb(pairs):
    """Largest distance of a code from Vin/LSB + 511.5."""
    if not pairs:
        raise ValueError("no codes")
    return max(abs(code - (vin / LSB + 511.5)) for vin, code in pairs)


def converted(folder, supply):
    """The eight (input, code) pairs of a run's record, after the bias has settled."""
    pairs = codes(read(Path(folder) / "adc_dc.txt"), supply)
    if len(pairs) != INPUTS:
        raise ValueError(f"expected {INPUTS} codes after the bias settled, found {len(pairs)}")
    return pairs


def show(pairs):
    """Print each input and its code, then the largest error."""
    for number, (vin, code) in enumerate(pairs, 1):
        print(f"vin_{number}_mv = {vin * 1e3:.2f}")
        print(f"code_{number} = {code}")
    print(f"error_lsb = {error_lsb(pairs):.3f}", flush=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        show(converted(folder, float(os.environ["SIGNOFF_VDD"])))
    except ValueError as error:
        sys.exit(f"adc_codes: {error}")


if __name__ == "__main__":
    main()

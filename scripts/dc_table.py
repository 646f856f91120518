#!/usr/bin/env python3
"""Table of the eight DC conversions from the printout of an adc_dc run."""
import re
import sys
from pathlib import Path

from scripts.adc_codes import INPUTS, LSB


def table(text):
    """Rows of (input in mV, code, ideal code, error in LSB) from the lines 'vin_N_mv = ' and 'code_N = '."""
    values = dict(re.findall(r"^(vin_\d+_mv|code_\d+) = (\S+)$", text, re.MULTILINE))
    rows = []
    for number in range(1, INPUTS + 1):
        try:
            vin, code = float(values[f"vin_{number}_mv"]), int(values[f"code_{number}"])
        except (KeyError, ValueError):
            raise ValueError(f"input {number} is missing or garbled")
        ideal = vin * 1e-3 / LSB + 511.5
        rows.append((vin, code, ideal, code - ideal))
    return rows


def main():
    path = Path(sys.argv[1])
    rows = table(path.read_text())
    print(f"{'input (mV)':>11} {'code':>6} {'ideal':>8} {'error (LSB)':>12}")
    for vin, code, ideal, error in rows:
        print(f"{vin:11.2f} {code:6d} {ideal:8.2f} {error:12.2f}")
    print(f"largest error {max(abs(row[3]) for row in rows):.2f} LSB")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, IndexError) as error:
        sys.exit(f"dc_table: {error}")

#!/usr/bin/env python3
"""Settling of the residue amplifier's differential output in each amplification window."""
import os
import sys
from pathlib import Path

import numpy as np

TOLERANCE = 1e-3  # of the final value
HOLD = 300e-9  # shortest amplification window of the settling bench
WINDOW = 75e-9  # shortest window of the converter's own timing, which the model's replay keeps
STILL = 20e-9  # the output must not move by more than the band over this span before the end
EDGE = 1e-9  # final value taken this long before amplification ends


def load(path):
    """Time, amplification phase, differential output and the ideal output from the deck's wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 8 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected eight columns and at least ten rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    time = data[:, 0]
    if not all(np.array_equal(time, data[:, column]) for column in (2, 4, 6)):
        raise ValueError(f"{path}: time columns disagree")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    ideal = data[:, 7]
    if not (np.ptp(ideal) == 0 and ideal[0] > 0):
        raise ValueError(f"{path}: the ideal output must be one positive value")
    return time, data[:, 1], data[:, 3] - data[:, 5], float(ideal[0])


def windows(time, phase):
    """Start and end times of every interval where the phase is high, at half its swing."""
    middle = (phase.min() + phase.max()) / 2
    if phase.max() - phase.min() < 0.5:
        raise ValueError("the amplification phase never switches")
    high = phase > middle
    edges = np.nonzero(high[1:] != high[:-1])[0]
    crossings = [time[k] + (middle - phase[k]) * (time[k + 1] - time[k]) / (phase[k + 1] - phase[k]) for k in edges]
    rises = [t for k, t in zip(edges, crossings) if high[k + 1]]
    falls = [t for k, t in zip(edges, crossings) if not high[k + 1]]
    pairs = []
    for start in rises:
        later = [t for t in falls if t > start]
        if not later:
            raise ValueError(f"amplification starting at {start * 1e9:.1f} ns never ends")
        pairs.append((start, later[0]))
    return pairs


def settle(time, output, start, end, hold=HOLD):
    """Final value and the time from start until the output last leaves the band around it."""
    if end - start < hold:
        raise ValueError(f"amplification from {start * 1e9:.1f} ns lasts under {hold * 1e9:.0f} ns")
    stop = end - EDGE
    final = float(np.interp(stop, time, output))
    band = TOLERANCE * abs(final)
    if band == 0:
        raise ValueError("final value is zero")
    if abs(final - np.interp(stop - STILL, time, output)) > band:
        raise ValueError(f"output still moving {stop * 1e9:.1f} ns, final value not reached")
    inside = (time >= start) & (time <= stop)
    indices = np.nonzero(inside)[0]
    error = np.abs(output[indices] - final) - band
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return final, 0.0
    last = indices[outside[-1]]
    if last + 1 > indices[-1]:
        raise ValueError("output outside the band at the end")
    before, after = abs(output[last] - final) - band, abs(output[last + 1] - final) - band
    leave = time[last] + before / (before - after) * (time[last + 1] - time[last])
    return final, leave - start


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, phase, output, ideal = load(folder / "amp_step.dat")
    results = [settle(time, output, start, end) for start, end in windows(time, phase)]
    positive = [result for result in results if result[0] > 0]
    negative = [result for result in results if result[0] < 0]
    if len(positive) != 1 or len(negative) != 1:
        raise ValueError("expected one positive and one negative step")
    (final_pos, settle_pos), (final_neg, settle_neg) = positive[0], negative[0]
    # The bench has no mismatch, so the two steps would mirror each other exactly but for what the
    # first conversion leaves behind; their sum, over the gain of 8, is that memory at the input.
    gain_error = max(abs(final_pos / ideal - 1), abs(-final_neg / ideal - 1))
    print(f"final_v = {final_pos:.5f}")
    print(f"final_neg_v = {final_neg:.5f}")
    print(f"gain_error_pct = {gain_error * 100:.3f}")
    print(f"memory_mv = {abs(final_pos + final_neg) / 8 * 1e3:.3f}")
    print(f"settle_pos_ns = {settle_pos * 1e9:.2f}")
    print(f"settle_neg_ns = {settle_neg * 1e9:.2f}")
    print(f"settle_ns = {max(settle_pos, settle_neg) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"amp_settle: {error}", file=sys.stderr)
        sys.exit(1)

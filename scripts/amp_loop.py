#!/usr/bin/env python3
"""Differential and common-mode loop gain of the residue amplifier from Tian's probe data."""
import math
import os
import sys
from pathlib import Path

import numpy as np

RUNS = {"dm": ("amp_loop_dv.dat", "amp_loop_di.dat", -1), "cm": ("amp_loop_cv.dat", "amp_loop_ci.dat", 1)}


def load(path):
    """Frequency and six complex vectors from an ngspice wrdata file: forward node, return node and
    probe current of the p side, then the same for the n side. The probe current flows from the return
    node through the probe into the forward node."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 18 or data.shape[0] < 2:
        raise ValueError(f"{path}: expected 18 columns and at least two rows")
    frequency = data[:, 0]
    if not all(np.allclose(frequency, data[:, 3 * k]) for k in range(6)):
        raise ValueError(f"{path}: frequency columns disagree")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency is not increasing")
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(6)]
    return frequency, vectors


def half_circuit(vectors, sign):
    """Forward voltage, return voltage and probe current of the half circuit (sign -1 differential, +1 common mode)."""
    forward_p, return_p, current_p, forward_n, return_n, current_n = vectors
    return ((forward_p + sign * forward_n) / 2, (return_p + sign * return_n) / 2,
            (current_p + sign * current_n) / 2)


def loop_gain(voltage_run, current_run):
    """Loop gain from the voltage-injection and current-injection runs (Middlebrook's combination)."""
    forward, back, _ = voltage_run
    _, _, current = current_run
    voltage_ratio = -back / forward
    current_ratio = -current / (current + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossover(frequency, gain):
    """Highest unity-gain frequency and the smallest phase margin over all unity-gain crossings."""
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # The first point is taken between 90 degrees of lead and 270 of lag. A loop with two poles below
    # the sweep starts near -180 degrees, where the angle alone could put it at either end.
    phase -= 360 * np.ceil((phase[0] - 90) / 360)
    crossings = np.nonzero(np.sign(magnitude[:-1]) * np.sign(magnitude[1:]) < 0)[0]
    if crossings.size == 0:
        raise ValueError("the loop gain never crosses unity")
    frequencies, margins = [], []
    for k in crossings:
        weight = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_f = math.log(frequency[k]) + weight * (math.log(frequency[k + 1]) - math.log(frequency[k]))
        frequencies.append(math.exp(log_f))
        margins.append(180 + phase[k] + weight * (phase[k + 1] - phase[k]))
    if max(margins) > 180:
        raise ValueError("the loop gain has the wrong sign at a crossing")
    return frequencies[-1], min(margins)


def measure(folder, mode):
    voltage_name, current_name, sign = RUNS[mode]
    frequency, voltage_vectors = load(folder / voltage_name)
    current_frequency, current_vectors = load(folder / current_name)
    if frequency.shape != current_frequency.shape or not np.allclose(frequency, current_frequency):
        raise ValueError(f"{mode}: the two runs use different frequencies")
    gain = loop_gain(half_circuit(voltage_vectors, sign), half_circuit(current_vectors, sign))
    if not np.all(np.isfinite(gain)):
        raise ValueError(f"{mode}: loop gain is not finite")
    return crossover(frequency, gain)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = {mode: measure(folder, mode) for mode in RUNS}
    print(f"pm_dm_deg = {results['dm'][1]:.2f}")
    print(f"pm_cm_deg = {results['cm'][1]:.2f}")
    print(f"fc_dm_mhz = {results['dm'][0] / 1e6:.3f}")
    print(f"fc_cm_mhz = {results['cm'][0] / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"amp_loop: {error}", file=sys.stderr)
        sys.exit(1)

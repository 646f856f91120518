#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

from scripts import adc_codes

LSB = adc_codes.LSB
CODE_COLUMNS = 2 + 1 + 1 + adc_codes.BITS   # time, two inputs, dvalid and the code bits
PINS = 5                                    # test_en and test_code[3:0]
FRAME_S = 200e-9
FORCED = (7, 8)                             # S1 = -1 and +1
STEPS = 8
SAMPLES = len(FORCED) * STEPS + 1           # and one normal conversion after leaving test mode
IDEAL_GAIN = 8
IDEAL_STEP = 64
TOLERANCE_LSB = 3


def ideal(vin, forced):
    """Ideal output code, the raw stage-2 code when a first-stage code is forced."""
    if forced is None:
        return vin / LSB + 511.5
    return vin / LSB + 63.5 - 32 * (2 * forced - 15)


def sample_times(table, supply):
    # codes() reports column 1 less column 2 at each sample's time, so putting time in column 1
    # gives the sample times of the same strobes
    timed = table.copy()
    timed[:, 1] = table[:, 0]
    timed[:, 2] = 0
    return [at for at, _ in adc_codes.codes(timed, supply)]


def forced_code(data, supply, at):
    """First-stage code forced by the pins at time `at`, or None for a normal conversion."""
    index = np.searchsorted(data[:, 0], at)
    if index >= len(data):
        raise ValueError("the record ends before the test pins can be read")
    pins = data[index, CODE_COLUMNS:] > supply / 2
    if not pins[0]:
        return None
    return int(pins[1:] @ [8, 4, 2, 1])


def samples(data, supply):
    """(input, forced code, forced code of the sample before, output code) for each sample.

    The pins are read at the sample time, like the input, and one frame earlier. The deck changes
    them only between the last forced decision of one sample and the sampling of the next."""
    if data.shape[1] != CODE_COLUMNS + PINS:
        raise ValueError(f"expected {CODE_COLUMNS + PINS} columns, found {data.shape[1]}")
    table = data[:, :CODE_COLUMNS]
    found = []
    for at, (vin, code) in zip(sample_times(table, supply), adc_codes.codes(table, supply)):
        found.append((vin, forced_code(data, supply, at), forced_code(data, supply, at - FRAME_S), code))
    return found


def step_codes(found):
    """Mean raw code at the lower forced code less the mean at the upper, over the same inputs."""
    groups = []
    for forced in FORCED:
        group = sorted((vin, code) for vin, code_forced, _, code in found if code_forced == forced)
        if len(group) != STEPS:
            raise ValueError(f"{len(group)} samples at forced code {forced}, expected {STEPS}")
        groups.append(np.array(group, dtype=float))
    low, high = groups

    if np.max(np.abs(low[:, 0] - high[:, 0])) > 0.05 * LSB:
        raise ValueError("the forced codes were not given the same inputs")
    spacing = np.diff(low[:, 0]) / (LSB / STEPS)
    if np.any(np.abs(spacing - 1) > 0.1):
        raise ValueError(f"the inputs do not cross one code in {STEPS} equal steps")
    raw = np.concatenate([low[:, 1], high[:, 1]])
    if np.any((raw < 1) | (raw > 126)):
        raise ValueError(f"raw codes {raw.astype(int).tolist()} reach or leave the stage-2 range")

    return low[:, 1].mean() - high[:, 1].mean()


def mode_errors(found):
    """Wrong codes on the samples that follow a change between test mode and normal conversion."""
    entered = left = errors = 0
    for vin, forced, before, code in found:
        if (forced is None) == (before is None):
            continue
        if forced is None:
            left += 1
        else:
            entered += 1
        if abs(code - ideal(vin, forced)) > TOLERANCE_LSB:
            errors += 1
    if not entered or not left:
        raise ValueError("the record does not both enter and leave the test mode")
    return errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    try:
        data = adc_codes.read(folder / "adc_gain.txt", extra=PINS)
        found = samples(data, supply)
        if len(found) != SAMPLES:
            raise ValueError(f"expected {SAMPLES} codes after the bias settled, found {len(found)}")
        step = step_codes(found)
        errors = mode_errors(found)
    except ValueError as error:
        sys.exit(f"adc_gain: {error}")

    gain = IDEAL_GAIN * step / IDEAL_STEP
    print(f"step_codes = {step:.3f}")
    print(f"gain = {gain:.4f}")
    print(f"gain_error_pct = {100 * (1 - gain / IDEAL_GAIN):.3f}")
    print(f"mode_errors = {errors}")


if __name__ == "__main__":
    main()

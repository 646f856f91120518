#!/usr/bin/env python3
"""Datasheet plots from the run folders of a signoff run (build/signoff/kobsar/spec)."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from scripts import adc_codes, amp_settle  # noqa: E402

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def dc_errors(spec, out):
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for corner, supply in CORNERS.items():
        pairs = adc_codes.codes(adc_codes.read(spec / "adc_dc" / corner / "adc_dc.txt"), supply)
        inputs = [vin * 1e3 for vin, _ in pairs]
        errors = [code - (vin / adc_codes.LSB + 511.5) for vin, code in pairs]
        axis.plot(inputs, errors, "o-", label=corner)
    axis.axhspan(-3, 3, color="0.9", zorder=0)
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("code error (LSB)")
    axis.set_ylim(-3.5, 3.5)
    axis.legend(fontsize=8)
    axis.set_title("adc_dc, amplifier extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "adc_dc_error.png")


def settling(spec, out):
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for corner in CORNERS:
        time, phase, output, _ = amp_settle.load(spec / "amp_step" / corner / "amp_step.dat")
        start, end = amp_settle.windows(time, phase)[0]
        final = float(np.interp(end - amp_settle.EDGE, time, output))
        span = (time >= start) & (time <= start + 100e-9)
        error = np.abs(output[span] - final) / abs(final)
        axis.semilogy((time[span] - start) * 1e9, np.maximum(error, 1e-6), label=corner)
    axis.axhline(1e-3, color="k", linewidth=0.8)
    axis.axvline(80, color="k", linewidth=0.8, linestyle=":")
    axis.set_xlabel("time from start of amplification (ns)")
    axis.set_ylabel("relative error")
    axis.legend(fontsize=8)
    axis.set_title("amp_step, full-scale residue, amplifier extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "amp_settling.png")


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kobsar/spec")
    out = Path("doc")
    dc_errors(spec, out)
    settling(spec, out)


if __name__ == "__main__":
    main()

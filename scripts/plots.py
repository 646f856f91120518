#!/usr/bin/env python3
"""Datasheet plots from the run folders of a signoff run (build/signoff/kobsar/spec)."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from scripts import adc_codes, amp_loop, amp_settle, model_bench, results_table, spectrum  # noqa: E402

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def dc_errors(spec, out):
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for corner, supply in CORNERS.items():
        pairs = sorted(adc_codes.codes(adc_codes.read(spec / "adc_dc" / corner / "adc_dc.txt"), supply))
        inputs = [vin * 1e3 for vin, _ in pairs]
        errors = [code - (vin / adc_codes.LSB + 511.5) for vin, code in pairs]
        axis.plot(inputs, errors, "o-", label=corner)
    axis.axhspan(-3, 3, color="0.9", zorder=0)
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("code error (LSB)")
    axis.set_ylim(-3.5, 3.5)
    axis.legend(fontsize=8)
    axis.set_title(f"adc_dc, {results_table.MIXED}", fontsize=9)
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
    axis.set_title("amp_step, full-scale residue, drawn cells extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "amp_settling.png")


def loops(spec, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5, 4.5), dpi=100, sharex=True)
    for mode, style in (("dm", "-"), ("cm", "--")):
        voltage_name, current_name, sign = amp_loop.RUNS[mode]
        for corner in CORNERS:
            folder = spec / "amp_loop" / corner
            frequency, voltage = amp_loop.load(folder / voltage_name)
            _, current = amp_loop.load(folder / current_name)
            gain = amp_loop.loop_gain(amp_loop.half_circuit(voltage, sign), amp_loop.half_circuit(current, sign))
            angle = np.degrees(np.unwrap(np.angle(gain)))
            angle -= 360 * np.round(angle[0] / 360)
            label = f"{'differential' if mode == 'dm' else 'common mode'}, {corner}"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, label=label)
            phase.semilogx(frequency, angle, style)
    magnitude.axhline(0, color="k", linewidth=0.8)
    phase.axhline(-180 + 55, color="k", linewidth=0.8, linestyle=":")
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=6, ncol=2)
    magnitude.set_title("amp_loop, Tian's method, extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "amp_loops.png")


def spectra(spec, out):
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for corner in CORNERS:
        codes = np.loadtxt(spec / "model_sndr" / corner / "sine_codes.txt")
        sndr, _ = spectrum.sndr(codes, model_bench.SINE_BIN)
        power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        power /= power.max()
        frequency = np.arange(power.size) / codes.size * model_bench.SAMPLE_RATE / 1e6
        axis.plot(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-14)), linewidth=0.5,
                  label=f"{corner}, SNDR {sndr:.1f} dB")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-130, 5)
    axis.legend(fontsize=7)
    axis.set_title("model_sndr, -0.5 dBFS near Nyquist, 4096 samples, model", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png")


def linearity(spec, out):
    figure, (dnl, inl) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    for corner in CORNERS:
        table = np.loadtxt(spec / "model_sndr" / corner / "linearity.txt")
        dnl.plot(table[:, 0], table[:, 1], linewidth=0.5, label=corner)
        inl.plot(table[:, 0], table[:, 2], linewidth=0.5, label=corner)
    dnl.set_ylabel("DNL (LSB)")
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("code")
    dnl.legend(fontsize=7)
    dnl.set_title("model_sndr, slow ramp of 16 samples a code, model without noise", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_linearity.png")


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kobsar/spec")
    out = Path("doc")
    dc_errors(spec, out)
    settling(spec, out)
    loops(spec, out)
    spectra(spec, out)
    linearity(spec, out)


if __name__ == "__main__":
    main()

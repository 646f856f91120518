#!/usr/bin/env python3
"""SNDR of a coherent sine record and INL/DNL of a slow ramp, both in output codes."""
import numpy as np

BITS = 10
CODES = 1 << BITS


def record(codes, length=None):
    """Codes as an integer array, checked for count, range and type."""
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("the record is empty or not one column")
    if length is not None and values.size != length:
        raise ValueError(f"expected {length} codes, found {values.size}")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise ValueError("a code is not an integer")
    if values.min() < 0 or values.max() > CODES - 1:
        raise ValueError("a code lies outside 0 to 1023")
    return values.astype(int)


def sndr(codes, signal_bin):
    """SNDR in dB and the signal's level in dBFS of a coherent record, with no window.

    The signal is the one bin given; noise and distortion are every other bin but DC."""
    values = record(codes)
    count = values.size
    if not 0 < signal_bin < count // 2:
        raise ValueError("the signal bin must lie between DC and Nyquist")
    if np.gcd(signal_bin, count) != 1:
        raise ValueError("the signal bin and the record length must be coprime")
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    signal = spectrum[signal_bin]
    rest = spectrum[1:].sum() - signal
    if rest <= 0:
        raise ValueError("the record has no noise at all")
    amplitude = 2 * np.sqrt(signal) / count
    return 10 * np.log10(signal / rest), 20 * np.log10(amplitude / (CODES / 2))


def linearity(codes, per_code):
    """DNL of every inner code and INL of every transition, in LSB, from a linear ramp's histogram,
    and the missing codes. The first and last codes collect the overrange, so they are left out, and
    the INL is taken against the line through the end transitions."""
    values = record(codes)
    if per_code < 16:
        raise ValueError("a ramp needs at least 16 samples a code")
    histogram = np.bincount(values, minlength=CODES)
    if histogram[0] == 0 or histogram[-1] == 0:
        raise ValueError("the ramp does not reach both ends of the range")
    inner = histogram[1:-1].astype(float)
    dnl = inner / inner.mean() - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)])
    missing = np.flatnonzero(histogram == 0)
    return dnl, inl, missing

import numpy as np
import pytest

from scripts import spectrum

COUNT = 4096
BIN = 2047


def sine(level_dbfs=-0.5, noise_lsb=0.0, seed=1):
    amplitude = 512 * 10 ** (level_dbfs / 20)
    phase = 2 * np.pi * BIN * np.arange(COUNT) / COUNT + 0.3
    noise = np.random.default_rng(seed).normal(0, noise_lsb, COUNT) if noise_lsb else 0
    return np.clip(np.floor(511.5 + amplitude * np.sin(phase) + noise + 0.5), 0, 1023)


def test_quantized_sine_gives_the_ideal_sndr():
    # 6.02 N + 1.76 dB at full scale, less the 0.5 dB back-off
    sndr, level = spectrum.sndr(sine(), BIN)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.4)
    assert level == pytest.approx(-0.5, abs=0.02)


def test_added_noise_sets_the_sndr():
    sndr, _ = spectrum.sndr(sine(noise_lsb=3.0), BIN)
    power = (512 * 10 ** (-0.5 / 20)) ** 2 / 2
    assert sndr == pytest.approx(10 * np.log10(power / (9 + 1 / 12)), abs=0.3)


def test_half_amplitude_loses_six_db():
    sndr, level = spectrum.sndr(sine(level_dbfs=-6.52), BIN)
    assert level == pytest.approx(-6.52, abs=0.02)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 6.52, abs=0.4)


def test_wrong_bin_is_not_the_signal():
    sndr, _ = spectrum.sndr(sine(), BIN - 2)
    assert sndr < 0


@pytest.mark.parametrize("bad", [[], [1.5] * COUNT, [np.nan] * COUNT, [1024] * COUNT, [-1] * COUNT])
def test_garbled_record_fails(bad):
    with pytest.raises(ValueError):
        spectrum.sndr(bad, BIN)


def test_short_record_fails():
    with pytest.raises(ValueError):
        spectrum.record(sine()[:-1], COUNT)


def test_bin_must_be_coprime_and_below_nyquist():
    with pytest.raises(ValueError):
        spectrum.sndr(sine(), 2048)
    with pytest.raises(ValueError):
        spectrum.sndr(sine(), 2046)


def ramp(per_code=16, widths=None):
    widths = np.full(1024, per_code) if widths is None else widths
    return np.repeat(np.arange(1024), widths)


def test_ideal_ramp_is_linear():
    dnl, inl, missing = spectrum.linearity(ramp(), 16)
    assert np.abs(dnl).max() == pytest.approx(0, abs=1e-12)
    assert np.abs(inl).max() == pytest.approx(0, abs=1e-12)
    assert missing.size == 0


def test_missing_and_wide_codes():
    widths = np.full(1024, 16)
    widths[300] = 0
    widths[301] = 32
    widths[700] = 24
    widths[701] = 8
    dnl, inl, missing = spectrum.linearity(ramp(widths=widths), 16)
    assert list(missing) == [300]
    assert dnl[299] == pytest.approx(-1, abs=0.01)
    assert dnl[300] == pytest.approx(1, abs=0.01)
    assert dnl[699] == pytest.approx(0.5, abs=0.01)
    assert dnl[700] == pytest.approx(-0.5, abs=0.01)
    assert np.abs(inl).max() == pytest.approx(1, abs=0.02)


def test_ramp_must_cover_the_range_and_be_slow():
    with pytest.raises(ValueError):
        spectrum.linearity(ramp()[16:], 16)
    with pytest.raises(ValueError):
        spectrum.linearity(ramp(per_code=8), 8)

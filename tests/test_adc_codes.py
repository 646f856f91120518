import numpy as np
import pytest

from scripts import adc_codes


def record(strobes, inputs, values, supply=1.8, step=1e-9, stop=2e-6):
    """A wrdata table with one strobe and one code per entry."""
    time = np.arange(0, stop, step)
    table = np.zeros((len(time), 14))
    table[:, 0] = time
    for start, vin, value in zip(strobes, inputs, values):
        window = (time >= start - 300e-9) & (time < start + 100e-9)
        table[window, 1] = 0.8 + vin / 2
        table[window, 2] = 0.8 - vin / 2
        table[(time >= start) & (time < start + 10e-9), 3] = supply
        for k in range(10):
            table[(time >= start) & (time < start + 100e-9), 4 + k] = supply * ((value >> (9 - k)) & 1)
    return table


def test_codes_known_answer():
    table = record([0.6e-6, 0.8e-6], [0.0, 0.4], [512, 767])
    pairs = adc_codes.codes(table, 1.8)
    assert [code for _, code in pairs] == [512, 767]
    assert pairs[1][0] == pytest.approx(0.4)


def test_strobes_before_settling_are_dropped():
    table = record([0.3e-6, 0.8e-6], [0.0, 0.0], [100, 512])
    assert [code for _, code in adc_codes.codes(table, 1.8)] == [512]


def test_error_known_answer():
    # 0.4 V is 256 LSB, so its ideal code is 767.5
    assert adc_codes.error_lsb([(0.4, 767)]) == pytest.approx(0.5)
    assert adc_codes.error_lsb([(0.4, 770)]) == pytest.approx(2.5)
    assert adc_codes.error_lsb([(0.4, 1023)]) == pytest.approx(255.5)


def test_error_takes_worst_in_both_orders():
    small, large = (0.0, 512), (0.0, 517)
    assert adc_codes.error_lsb([small, large]) == pytest.approx(5.5)
    assert adc_codes.error_lsb([large, small]) == pytest.approx(5.5)


def test_error_sign():
    assert adc_codes.error_lsb([(-0.4, 256)]) == pytest.approx(0.5)
    assert adc_codes.error_lsb([(0.4, 256)]) == pytest.approx(511.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        adc_codes.read(tmp_path / "adc_dc.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "adc_dc.txt"
    path.write_text("time v(src_p)\n0 0.8\n")
    with pytest.raises(ValueError):
        adc_codes.read(path)


def test_no_codes_fail():
    with pytest.raises(ValueError):
        adc_codes.error_lsb([])

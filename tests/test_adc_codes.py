import numpy as np
import pytest

from scripts import adc_codes


def record(strobes, inputs, values, supply=1.8, step=1e-9, stop=2e-6):
    """A wrdata table with one strobe and one code per entry.

    Each input stands only within 20 ns of its sample time, 230 ns before its strobe, and each code
    only while its strobe is high; elsewhere the input is 0.3 V off and the code is inverted, so a
    read at the wrong edge or latency gives another answer."""
    time = np.arange(0, stop, step)
    table = np.zeros((len(time), 14))
    table[:, 0] = time
    table[:, 1] = 0.8
    table[:, 2] = 0.8
    for start, vin, value in zip(strobes, inputs, values):
        sample = start - adc_codes.LATENCY_S
        around = (time >= sample - 100e-9) & (time < start + 50e-9)
        table[around, 1] = 0.8 + (vin + 0.3) / 2
        table[around, 2] = 0.8 - (vin + 0.3) / 2
        window = (time >= sample - 20e-9) & (time < sample + 20e-9)
        table[window, 1] = 0.8 + vin / 2
        table[window, 2] = 0.8 - vin / 2
        strobe = (time >= start) & (time < start + 10e-9)
        table[strobe, 3] = supply
        after = (time >= start + 10e-9) & (time < start + 100e-9)
        for k in range(10):
            bit = (value >> (9 - k)) & 1
            table[strobe, 4 + k] = supply * bit
            table[after, 4 + k] = supply * (1 - bit)
    return table


def write(path, table):
    names = ["time", "v(src_p)", "v(src_n)", "v(dvalid)"] + [f"v(dout{k})" for k in range(9, -1, -1)]
    lines = [" ".join(names)] + [" ".join(f"{value:.9g}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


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


@pytest.mark.parametrize("name, value", [("READ_S", 15e-9), ("READ_S", 65e-9), ("LATENCY_S", 115e-9)])
def test_read_at_the_wrong_time_is_caught(monkeypatch, name, value):
    # a read on the falling edge of dvalid, 60 ns late, or with half the latency
    table = record([0.6e-6, 0.8e-6], [0.0, 0.4], [512, 767])
    right = adc_codes.codes(table, 1.8)
    monkeypatch.setattr(adc_codes, name, value)
    wrong = adc_codes.codes(table, 1.8)
    assert [code for _, code in wrong] != [code for _, code in right] or \
        [vin for vin, _ in wrong] != pytest.approx([vin for vin, _ in right])


def test_non_finite_value_fails(tmp_path):
    table = record([0.6e-6, 0.8e-6], [0.0, 0.4], [512, 767])
    table[700, 5] = np.nan
    path = tmp_path / "adc_dc.txt"
    write(path, table)
    with pytest.raises(ValueError):
        adc_codes.read(path)


def test_main_prints_eight_codes(tmp_path, monkeypatch, capsys):
    strobes = [0.5e-6 + 0.2e-6 * k for k in range(8)]
    inputs = [-0.6984, 0.6976, -0.5013, 0.3972, -0.2989, 0.2019, -0.1026, 0.0007]
    values = [round(vin / adc_codes.LSB + 511.5) + (3 if k == 5 else 0) for k, vin in enumerate(inputs)]
    write(tmp_path / "adc_dc.txt", record(strobes, inputs, values, stop=2.3e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    adc_codes.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert [int(printed[f"code_{k}"]) for k in range(1, 9)] == values
    assert float(printed["vin_6_mv"]) == pytest.approx(201.9, abs=0.01)
    expected = abs(values[5] - (inputs[5] / adc_codes.LSB + 511.5))
    assert float(printed["error_lsb"]) == pytest.approx(expected, abs=1e-3)


def test_main_with_seven_codes_fails(tmp_path, monkeypatch):
    strobes = [0.5e-6 + 0.2e-6 * k for k in range(7)]
    write(tmp_path / "adc_dc.txt", record(strobes, [0.0] * 7, [512] * 7, stop=2.3e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit):
        adc_codes.main()

import numpy as np
import pytest

from scripts import adc_codes, adc_gain

LSB = adc_codes.LSB
STEPS = [(-0.5 + k / 8) * LSB for k in range(8)]
INPUTS = [STEPS[0]] + STEPS + STEPS + [0.3513]   # sample 0 converts while the bias settles
SUPPLY = 1.8


def converter(vin, forced, gain, offset):
    """Codes of a converter with an inter-stage gain `gain` and an offset in LSB."""
    if forced is None:
        return int(np.clip(np.floor(vin / LSB + 512 + offset), 0, 1023))
    s1 = 2 * forced - 15
    return int(np.clip(np.floor(64 + offset + gain / 8 * (vin / LSB - 32 * s1)), 0, 127))


def record(gain=8.0, offset=0.0, first=7, second=8, enter=210e-9, leave=3410e-9, change=1810e-9,
           wrong=None):
    """A wrdata table of the adc_gain run: sample n has cycle 0 at 60 ns + n x 200 ns, its input from
    1 ns into that cycle, its pins read at cycle 7 and its code strobed one frame later."""
    time = np.arange(0, 3.76e-6, 1e-9)
    table = np.zeros((len(time), adc_gain.CODE_COLUMNS + adc_gain.PINS))
    table[:, 0] = time
    test_en = (time >= enter) & (time < leave)
    table[:, 14] = SUPPLY * test_en
    code_pins = np.where(time < change, first, second)
    for k, weight in enumerate((8, 4, 2, 1)):
        table[:, 15 + k] = SUPPLY * ((code_pins // weight) % 2)

    for number, vin in enumerate(INPUTS):
        start = 60e-9 + number * adc_gain.FRAME_S
        held = time >= start + 1e-9
        table[held, 1] = 0.8 + vin / 2
        table[held, 2] = 0.8 - vin / 2

        read = np.searchsorted(time, start + 70e-9)
        forced = int(code_pins[read]) if test_en[read] else None
        code = converter(vin, forced, gain, offset)
        if wrong and number in wrong:
            code = wrong[number]
        strobe = start + 270e-9
        table[(time >= strobe) & (time < strobe + 10e-9), 3] = SUPPLY
        shown = time >= strobe
        for k in range(10):
            table[shown, 4 + k] = SUPPLY * ((code >> (9 - k)) & 1)
    return table


def write(path, table):
    names = (["time", "v(src_p)", "v(src_n)", "v(dvalid)"] + [f"v(dout{k})" for k in range(9, -1, -1)]
             + ["v(test_en)"] + [f"v(code{k})" for k in range(3, -1, -1)])
    lines = [" ".join(names)] + [" ".join(f"{value:.9g}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, monkeypatch, capsys, table):
    write(tmp_path / "adc_gain.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    adc_gain.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


def measure(table):
    found = adc_gain.samples(table, SUPPLY)
    return adc_gain.step_codes(found), adc_gain.mode_errors(found)


# KNOWN ANSWERS

def test_ideal_gain_is_exactly_eight(tmp_path, monkeypatch, capsys):
    printed = run(tmp_path, monkeypatch, capsys, record())
    assert printed["step_codes"] == 64
    assert printed["gain"] == 8
    assert printed["gain_error_pct"] == 0
    assert printed["mode_errors"] == 0


@pytest.mark.parametrize("offset", [0.0, 0.3, 0.7])
def test_known_gain_comes_back(offset):
    step, errors = measure(record(gain=7.94, offset=offset))
    assert 8 * step / 64 == pytest.approx(7.94, rel=0.002)
    assert errors == 0


def test_gain_error_sign(tmp_path, monkeypatch, capsys):
    printed = run(tmp_path, monkeypatch, capsys, record(gain=7.82, offset=0.4))
    assert printed["gain"] == pytest.approx(7.82, rel=0.002)
    assert printed["gain_error_pct"] == pytest.approx(2.25, abs=0.2)


def test_half_gain_is_not_rounded_away():
    step, _ = measure(record(gain=4.0, offset=0.4))
    assert step == pytest.approx(32, abs=0.125)


def test_groups_follow_the_pins_not_the_order():
    step, _ = measure(record(first=8, second=7))
    assert step == 64


def test_swapped_codes_give_a_negative_step():
    # the raw codes of the two forced codes exchanged, the pins left as they were
    swapped = {number: converter(vin, 15 - (7 if number < 9 else 8), 8.0, 0.0)
               for number, vin in enumerate(INPUTS) if 1 <= number <= 16}
    step, errors = measure(record(wrong=swapped))
    assert step == -64
    assert errors == 1


# MODE CHANGES

def test_wrong_code_after_entering_is_counted():
    step, errors = measure(record(wrong={1: converter(INPUTS[1], 7, 8.0, 0.0) + 4}))
    assert errors == 1


def test_wrong_code_after_leaving_is_counted():
    # a raw code, or the forced code 8 kept, in place of the normal code
    assert measure(record(wrong={17: 64}))[1] == 1
    assert measure(record(wrong={17: 32 + 127 + 448}))[1] == 1


def test_normal_code_is_held_to_three_lsb():
    # 0.3513 V is 736.3 in ideal code
    assert measure(record(wrong={17: 739}))[1] == 0
    assert measure(record(wrong={17: 740}))[1] == 1
    assert measure(record(wrong={17: 733}))[1] == 1


def test_record_that_never_leaves_fails():
    with pytest.raises(ValueError):
        measure(record(leave=1.0))


def test_record_that_never_enters_fails():
    table = record()
    found = [(vin, None, None, code) for vin, _, _, code in adc_gain.samples(table, SUPPLY)]
    with pytest.raises(ValueError):
        adc_gain.mode_errors(found)


# BAD RECORDS

def test_clipped_raw_code_fails():
    with pytest.raises(ValueError):
        measure(record(gain=16.0))


def test_unequal_inputs_fail():
    table = record()
    late = table[:, 0] >= 60e-9 + 16 * adc_gain.FRAME_S
    table[late, 1] += LSB / 4
    with pytest.raises(ValueError):
        measure(table)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(FileNotFoundError):
        adc_gain.main()


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit):
        table = record()
        run(tmp_path, monkeypatch, capsys, table[table[:, 0] < 3.5e-6])
    assert capsys.readouterr().out == ""


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "adc_gain.txt", record())
    text = (tmp_path / "adc_gain.txt").read_text().split("\n")
    text[1000] = " ".join(text[1000].split()[:-1])
    (tmp_path / "adc_gain.txt").write_text("\n".join(text))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(SystemExit):
        adc_gain.main()
    assert capsys.readouterr().out == ""


def test_non_finite_value_fails(tmp_path, monkeypatch, capsys):
    table = record()
    table[2000, 6] = np.nan
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys, table)


def test_record_without_pins_fails(tmp_path, monkeypatch, capsys):
    table = record()[:, :adc_gain.CODE_COLUMNS]
    names = ["time", "v(src_p)", "v(src_n)", "v(dvalid)"] + [f"v(dout{k})" for k in range(9, -1, -1)]
    lines = [" ".join(names)] + [" ".join(f"{value:.9g}" for value in row) for row in table]
    (tmp_path / "adc_gain.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(SystemExit):
        adc_gain.main()

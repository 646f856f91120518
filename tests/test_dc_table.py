import pytest

from scripts import dc_table

PRINTOUT = "\n".join(f"vin_{n}_mv = {v}\ncode_{n} = {c}" for n, (v, c) in enumerate(
    [(-698.40, 64), (697.60, 958), (-501.30, 191), (397.20, 766), (-298.90, 320), (201.90, 640), (-102.60, 446), (0.70, 513)], 1))


def test_known_rows():
    rows = dc_table.table(PRINTOUT + "\nerror_lsb = 1.05\n")
    assert len(rows) == 8
    vin, code, ideal, error = rows[7]
    # 0.7 mV is 0.448 LSB, so the ideal code is 511.948
    assert (vin, code) == (0.7, 513)
    assert ideal == pytest.approx(511.948, abs=1e-3)
    assert error == pytest.approx(1.052, abs=1e-3)
    assert rows[0][3] == pytest.approx(64 - (-698.4 / 1.5625 + 511.5), abs=1e-6)


@pytest.mark.parametrize("broken", [PRINTOUT.replace("code_5 = 320", ""), PRINTOUT.replace("= 320", "= x")])
def test_missing_or_garbled_input_fails(broken):
    with pytest.raises(ValueError):
        dc_table.table(broken)

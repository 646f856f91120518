import math

import numpy as np
import pytest

from scripts import amp_gain


def sweep(gains, edges, vcm=0.8, step=1e-6):
    """A balanced inverting sweep whose gain is gains[k] while the differential output magnitude lies between
    edges[k] and edges[k + 1]."""
    inputs = [0.0]
    outputs = [0.0]
    for gain, low, high in zip(gains, edges[:-1], edges[1:]):
        while outputs[-1] > -high:
            inputs.append(inputs[-1] + step)
            outputs.append(outputs[-1] - gain * step)
    half = np.array(outputs)
    vd = np.concatenate([-np.array(inputs[:0:-1]), np.array(inputs)])
    out = np.concatenate([-half[:0:-1], half])
    return vd, vcm + out / 2, vcm - out / 2, np.full(vd.shape, vcm)


def table(vd, outp, outn, vcm):
    return np.column_stack([vd, outp, vd, outn, vd, vcm])


def test_known_gain():
    gain = amp_gain.worst_gain(*sweep([2000, 2000], [0.0, 0.4, 1.2]))
    assert gain == pytest.approx(2000, rel=1e-6)


def test_worst_inside_range_in_both_orders():
    low_then_high = amp_gain.worst_gain(*sweep([1000, 3000, 3000], [0.0, 0.2, 0.8, 1.2]))
    high_then_low = amp_gain.worst_gain(*sweep([3000, 1000, 3000], [0.0, 0.2, 0.8, 1.2]))
    assert low_then_high == pytest.approx(1000, rel=1e-3)
    assert high_then_low == pytest.approx(1000, rel=1e-3)


def test_points_outside_range_are_ignored():
    # 0.9 V differential is 0.45 V per side, beyond the 0.4 V range
    gain = amp_gain.worst_gain(*sweep([3000, 100], [0.0, 0.9, 1.2]))
    assert gain == pytest.approx(3000, rel=1e-3)


def test_non_inverting_amplifier_fails():
    vd, outp, outn, vcm = sweep([2000, 2000], [0.0, 0.4, 1.2])
    with pytest.raises(ValueError):
        amp_gain.worst_gain(vd, outn, outp, vcm)


def test_main_prints_decibels(tmp_path, monkeypatch, capsys):
    np.savetxt(tmp_path / "amp_gain.dat", table(*sweep([1000, 1000], [0.0, 0.4, 1.2])))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    amp_gain.main()
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "gain_db"
    assert float(value) == pytest.approx(20 * math.log10(1000), abs=0.01)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(OSError):
        amp_gain.load(tmp_path / "amp_gain.dat")
    np.savetxt(tmp_path / "amp_gain.dat", np.zeros((10, 4)))
    with pytest.raises(ValueError):
        amp_gain.load(tmp_path / "amp_gain.dat")
    (tmp_path / "amp_gain.dat").write_text("1 2 3 4 5 nonsense\n")
    with pytest.raises(ValueError):
        amp_gain.load(tmp_path / "amp_gain.dat")


@pytest.mark.parametrize("where", [0, 1, 3, 5])
def test_non_finite_value_fails(tmp_path, where):
    # a NaN at the worst point would otherwise drop out of the minimum
    data = table(*sweep([3000, 500, 3000], [0.0, 0.2, 0.3, 1.2]))
    middle = np.argmin(np.abs(data[:, 0]))
    data[middle, where] = np.nan
    np.savetxt(tmp_path / "amp_gain.dat", data)
    with pytest.raises(ValueError):
        amp_gain.load(tmp_path / "amp_gain.dat")


def test_short_sweep_fails():
    # the outputs reach only 0.3 V either side, short of the 0.4 V range
    with pytest.raises(ValueError):
        amp_gain.worst_gain(*sweep([2000], [0.0, 0.6]))


def test_sweep_short_on_one_side_fails():
    vd, outp, outn, vcm = sweep([2000, 2000], [0.0, 0.4, 1.2])
    keep = vd > -0.2e-3
    with pytest.raises(ValueError):
        amp_gain.worst_gain(vd[keep], outp[keep], outn[keep], vcm[keep])

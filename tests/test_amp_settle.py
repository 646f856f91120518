import math

import numpy as np
import pytest

from scripts import amp_settle

STEP = 0.02e-9


def record(windows, supply=1.8, stop=900e-9, ideal=0.8):
    """A wrdata table with an amplification phase, an exponential differential step for each window and
    the ideal output.

    windows holds (start, end, final, tau); the output starts from zero at each start."""
    time = np.arange(0, stop, STEP)
    phase = np.zeros_like(time)
    output = np.zeros_like(time)
    for start, end, final, tau in windows:
        inside = (time >= start) & (time < end)
        phase[inside] = supply
        output[inside] = final * (1 - np.exp(-(time[inside] - start) / tau))
    return np.column_stack([time, phase, time, 0.8 + output / 2, time, 0.8 - output / 2, time, np.full_like(time, ideal)])


def run(tmp_path, monkeypatch, capsys, table):
    np.savetxt(tmp_path / "amp_step.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    amp_settle.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


def test_exponential_known_answer(tmp_path, monkeypatch, capsys):
    # exp(-t / tau) reaches 0.1% after tau * ln(1000)
    printed = run(tmp_path, monkeypatch, capsys, record([(50e-9, 400e-9, 0.8, 4e-9), (450e-9, 800e-9, -0.8, 4e-9)]))
    assert printed["settle_ns"] == pytest.approx(4 * math.log(1000), abs=0.05)
    assert printed["final_v"] == pytest.approx(0.8, abs=1e-5)
    assert printed["final_neg_v"] == pytest.approx(-0.8, abs=1e-5)


@pytest.mark.parametrize("slow_first", [True, False])
def test_worse_step_in_both_orders(tmp_path, monkeypatch, capsys, slow_first):
    taus = (6e-9, 3e-9) if slow_first else (3e-9, 6e-9)
    printed = run(tmp_path, monkeypatch, capsys,
                  record([(50e-9, 400e-9, 0.8, taus[0]), (450e-9, 800e-9, -0.8, taus[1])]))
    assert printed["settle_ns"] == pytest.approx(6 * math.log(1000), abs=0.05)
    assert printed["settle_pos_ns"] == pytest.approx(taus[0] * 1e9 * math.log(1000), abs=0.05)
    assert printed["settle_neg_ns"] == pytest.approx(taus[1] * 1e9 * math.log(1000), abs=0.05)


def test_output_still_moving_fails(tmp_path, monkeypatch, capsys):
    table = record([(50e-9, 400e-9, 0.8, 4e-9), (450e-9, 800e-9, -0.8, 4e-9)])
    table[:, 3] += 1e-4 * table[:, 0] / 1e-9  # 2 mV in the last 20 ns, over the 0.8 mV band
    with pytest.raises(ValueError):
        run(tmp_path, monkeypatch, capsys, table)


def test_short_window_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError):
        run(tmp_path, monkeypatch, capsys, record([(50e-9, 300e-9, 0.8, 4e-9), (450e-9, 800e-9, -0.8, 4e-9)]))


def test_two_steps_of_one_sign_fail(tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError):
        run(tmp_path, monkeypatch, capsys, record([(50e-9, 400e-9, 0.8, 4e-9), (450e-9, 800e-9, 0.8, 4e-9)]))


def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        amp_settle.main()
    np.savetxt(tmp_path / "amp_step.dat", np.zeros((20, 7)))
    with pytest.raises(ValueError):
        amp_settle.load(tmp_path / "amp_step.dat")


@pytest.mark.parametrize("short_first", [True, False])
def test_gain_error_and_memory_known_answer(tmp_path, monkeypatch, capsys, short_first):
    # 0.796 and -0.792 against 0.8: 0.5% and 1.0% short, and 4 mV apart, 0.5 mV at the input
    finals = (0.796, -0.792) if short_first else (-0.792, 0.796)
    printed = run(tmp_path, monkeypatch, capsys,
                  record([(50e-9, 400e-9, finals[0], 4e-9), (450e-9, 800e-9, finals[1], 4e-9)]))
    assert printed["gain_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert printed["memory_mv"] == pytest.approx(0.5, abs=1e-3)


def test_gain_error_counts_a_step_past_ideal(tmp_path, monkeypatch, capsys):
    printed = run(tmp_path, monkeypatch, capsys,
                  record([(50e-9, 400e-9, 0.808, 4e-9), (450e-9, 800e-9, -0.8, 4e-9)]))
    assert printed["gain_error_pct"] == pytest.approx(1.0, abs=1e-3)


def test_gain_error_scales_with_the_ideal_value(tmp_path, monkeypatch, capsys):
    printed = run(tmp_path, monkeypatch, capsys,
                  record([(50e-9, 400e-9, 0.4, 4e-9), (450e-9, 800e-9, -0.4, 4e-9)], ideal=0.4))
    assert printed["gain_error_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("column", [1, 3, 5, 7])
def test_non_finite_value_fails(tmp_path, monkeypatch, capsys, column):
    table = record([(50e-9, 400e-9, 0.8, 4e-9), (450e-9, 800e-9, -0.8, 4e-9)])
    table[len(table) // 3, column] = np.nan
    with pytest.raises(ValueError):
        run(tmp_path, monkeypatch, capsys, table)


def test_ideal_that_moves_fails(tmp_path, monkeypatch, capsys):
    table = record([(50e-9, 400e-9, 0.8, 4e-9), (450e-9, 800e-9, -0.8, 4e-9)])
    table[-1, 7] = 0.7
    with pytest.raises(ValueError):
        run(tmp_path, monkeypatch, capsys, table)

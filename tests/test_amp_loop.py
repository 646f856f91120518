import math

import numpy as np
import pytest

from scripts import amp_loop

FREQUENCY = np.logspace(4, 10, 601)


def two_node_loop(transconductance, forward, back):
    """Probe readings of a bilateral loop whose return ratio is transconductance / (forward + back).

    The forward node has admittance forward to ground. The return node has admittance back to ground
    and a current transconductance * v(forward) drawn out of it."""
    forward_voltage = -1 / (1 + (transconductance + forward) / back)
    voltage_run = (forward_voltage, forward_voltage + 1, np.zeros_like(forward_voltage))
    node = 1 / (forward + back + transconductance)
    current_run = (node, node, -(back + transconductance) * node)
    return voltage_run, current_run


def bilateral(gain):
    """Readings with frequency-dependent admittances on both sides that give the loop gain gain."""
    forward = 1e-3 * (0.3 + 2j * FREQUENCY / 1e8)
    back = 1e-3 * (1 + 1j * FREQUENCY / 1e9)
    return two_node_loop(gain * (forward + back), forward, back)


def write(folder, runs, sign, names):
    """Both runs as the deck writes them, the n side being sign times the p side."""
    for name, (forward, back, current) in zip(names, runs):
        columns = []
        for vector in (forward, back, current, sign * forward, sign * back, sign * current):
            columns += [FREQUENCY, vector.real, vector.imag]
        np.savetxt(folder / name, np.column_stack(columns))


def integrator_with_pole(unity, pole):
    s = 2j * np.pi * FREQUENCY
    return 2 * np.pi * unity / s / (1 + s / (2 * np.pi * pole))


def expected(unity, pole):
    """Crossover in Hz and phase margin in degrees of integrator_with_pole(unity, pole)."""
    ratio = unity / pole
    crossing = pole * math.sqrt((math.sqrt(1 + 4 * ratio ** 2) - 1) / 2)
    return crossing, 90 - math.degrees(math.atan(crossing / pole))


def test_middlebrook_combination_recovers_return_ratio():
    gain = integrator_with_pole(25e6, 80e6)
    assert np.allclose(amp_loop.loop_gain(*bilateral(gain)), gain)


def test_crossover_known_answer():
    crossing, margin = amp_loop.crossover(FREQUENCY, integrator_with_pole(25e6, 80e6))
    want_crossing, want_margin = expected(25e6, 80e6)
    assert crossing == pytest.approx(want_crossing, rel=1e-3)
    assert margin == pytest.approx(want_margin, abs=0.2)


@pytest.mark.parametrize("lag", [179.5, 180.5])
def test_two_poles_below_the_sweep_either_side_of_180_degrees(lag):
    # Two poles far below the sweep leave about 180 degrees of lag at its first point, and a zero at
    # 3 MHz brings the phase back up; the margin must not depend on which side of -180 the sweep starts.
    phase = -180 - (lag - 180) * FREQUENCY[0] / FREQUENCY + np.degrees(np.arctan(FREQUENCY / 3e6))
    magnitude = 1e15 / FREQUENCY ** 2 * np.sqrt(1 + (FREQUENCY / 3e6) ** 2)
    crossing, margin = amp_loop.crossover(FREQUENCY, magnitude * np.exp(1j * np.radians(phase)))
    want = 180 + np.interp(np.log(crossing), np.log(FREQUENCY), phase)
    assert margin == pytest.approx(want, abs=0.1)
    assert 60 < margin < 90


def test_positive_feedback_fails():
    with pytest.raises(ValueError):
        amp_loop.crossover(FREQUENCY, -integrator_with_pole(25e6, 80e6))


@pytest.mark.parametrize("early, late, worst", [(-100, -150, 30), (-150, -100, 30)])
def test_smallest_margin_over_three_crossings(early, late, worst):
    # |T| falls through 1, rises through it at 20 MHz and falls again; the phase steps at 20 MHz
    corners = np.log([1e4, 1e7, 3e7, 1e9, 1e10])
    levels = np.log([10, 0.5, 2, 0.1, 0.01])
    magnitude = np.exp(np.interp(np.log(FREQUENCY), corners, levels))
    phase = np.where(FREQUENCY < 2e7, early, late)
    crossing, margin = amp_loop.crossover(FREQUENCY, magnitude * np.exp(1j * np.radians(phase)))
    assert crossing == pytest.approx(3e7 * (1e9 / 3e7) ** (math.log(2) / math.log(20)), rel=1e-6)
    assert margin == pytest.approx(worst)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        amp_loop.crossover(FREQUENCY, 1e-4 * integrator_with_pole(25e6, 80e6))


def test_main_reads_both_loops(tmp_path, monkeypatch, capsys):
    write(tmp_path, bilateral(integrator_with_pole(25e6, 80e6)), -1, ("amp_loop_dv.dat", "amp_loop_di.dat"))
    write(tmp_path, bilateral(integrator_with_pole(12e6, 40e6)), 1, ("amp_loop_cv.dat", "amp_loop_ci.dat"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    amp_loop.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    dm_crossing, dm_margin = expected(25e6, 80e6)
    cm_crossing, cm_margin = expected(12e6, 40e6)
    assert float(printed["fc_dm_mhz"]) == pytest.approx(dm_crossing / 1e6, rel=1e-3)
    assert float(printed["pm_dm_deg"]) == pytest.approx(dm_margin, abs=0.2)
    assert float(printed["fc_cm_mhz"]) == pytest.approx(cm_crossing / 1e6, rel=1e-3)
    assert float(printed["pm_cm_deg"]) == pytest.approx(cm_margin, abs=0.2)


def test_common_mode_readings_in_differential_files_fail(tmp_path, monkeypatch):
    # equal p and n readings have no differential part
    write(tmp_path, bilateral(integrator_with_pole(25e6, 80e6)), 1, ("amp_loop_dv.dat", "amp_loop_di.dat"))
    write(tmp_path, bilateral(integrator_with_pole(12e6, 40e6)), 1, ("amp_loop_cv.dat", "amp_loop_ci.dat"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError), np.errstate(all="ignore"):
        amp_loop.main()


def test_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        amp_loop.main()
    np.savetxt(tmp_path / "amp_loop_dv.dat", np.zeros((5, 17)))
    with pytest.raises(ValueError):
        amp_loop.load(tmp_path / "amp_loop_dv.dat")

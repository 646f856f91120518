import math

import numpy as np
import pytest

from scripts import adc_codes, model_bench
from tests import test_adc_codes
from tests.test_amp_settle import record

CAPS = """c1_vb13 = 500
c1_vb12 = 250
c1_vb11 = 125
c1_vb10 = 62.5
c1_vb1d = 62.5
c1_vt1 = 1030
c2_vb25 = 160
c2_vb24 = 80
c2_vb23 = 40
c2_vb22 = 20
c2_vb21 = 10
c2_vb20 = 5
c2_vb2d = 5
c2_vt2 = 332
"""


def logs(msb_error="7.2", offset="-0.25"):
    return {
        "array_caps": CAPS,
        "amp_noise": "amp_noise_mv = 0.8\n",
        "cmp_offset": f"offset_mv = {offset}\n",
        "cmp_noise": "t_int_ns = 0.16\nnoise_mv = 0.44\n",
        "dac2_decision": f"up_mv = -7\ndown_mv = 7\nmsb_error_mv = {msb_error}\n",
    }


def known(tmp_path, monkeypatch, positive=0.78, negative=-0.76, tau=4e-9, window=80e-9):
    """The replay's record: two amplification windows of the converter's length, one of each sign."""
    np.savetxt(tmp_path / "amp_replay.dat",
               record([(50e-9, 50e-9 + window, positive, tau), (250e-9, 250e-9 + window, negative, tau)], stop=400e-9))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def test_block_figures_give_known_parameters(tmp_path, monkeypatch):
    folder = known(tmp_path, monkeypatch)
    values = model_bench.parameters(folder, logs())
    # 8 x (0.78 + 0.76) / (2 x 0.8) and the mean of the two finals
    assert values["gain"] == pytest.approx(7.7, abs=1e-4)
    assert values["amp_offset_mv"] == pytest.approx(10, abs=0.01)
    # a 4 ns pole settles to 0.1% in 4 ln(1000) ns, so the fit gives 4 ns back
    assert values["tau_ns"] == pytest.approx(4, abs=0.02)
    assert values["dac2_scale"] == pytest.approx(1 - 7.2e-3 / 0.4)
    assert values["cmp1_offset_mv"] == values["cmp2_offset_mv"] == -0.25
    assert values["c1"] == [500, 250, 125, 62.5, 62.5]
    assert values["c1_parasitic"] == pytest.approx(30 + 2 * 62.5)
    assert values["c2_parasitic"] == pytest.approx(12)
    kt = 1.380649e-23 * 300.15
    assert values["ktc1_uv"] == pytest.approx(math.sqrt(2 * kt / 1030e-15) * 1e6)
    assert values["ktc2_uv"] == pytest.approx(91.3 * math.sqrt(1000 / 332), rel=0.01)


def test_gain_follows_the_step_sizes_in_both_orders(tmp_path, monkeypatch):
    small = model_bench.parameters(known(tmp_path, monkeypatch, 0.4, -0.4), logs())
    assert small["gain"] == pytest.approx(4, abs=1e-4)
    swapped = model_bench.parameters(known(tmp_path, monkeypatch, 0.76, -0.78), logs())
    assert swapped["gain"] == pytest.approx(7.7, abs=1e-4)
    assert swapped["amp_offset_mv"] == pytest.approx(-10, abs=0.01)


def test_a_sign_error_in_the_dac_figure_shows(tmp_path, monkeypatch):
    values = model_bench.parameters(known(tmp_path, monkeypatch), logs(msb_error="-7.2"))
    assert values["dac2_scale"] == pytest.approx(1.018)


@pytest.mark.parametrize("text", ["", "msb_error_mv = nan\n", "msb_error_mv = 1\nmsb_error_mv = 2\n", "msb_error_mv = x\n"])
def test_missing_or_garbled_figures_fail(tmp_path, monkeypatch, text):
    folder = known(tmp_path, monkeypatch)
    broken = logs()
    broken["dac2_decision"] = text
    with pytest.raises((model_bench.BenchError, ValueError)):
        model_bench.parameters(folder, broken)


def test_missing_step_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(OSError):
        model_bench.parameters(tmp_path, logs())


def test_a_window_shorter_than_the_converter_s_fails(tmp_path, monkeypatch):
    with pytest.raises(ValueError):
        model_bench.parameters(known(tmp_path, monkeypatch, window=60e-9), logs())


def test_a_simulator_error_fails_the_run(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.run(tmp_path, "deck", "broken deck\nx1 a b nosuchcell\n.tran 1n 10n\n.end\n")


def test_the_project_is_reached_through_a_lower_case_link(tmp_path, monkeypatch):
    project = tmp_path / "Project Root"
    (project / "build").mkdir(parents=True)
    (project / "build" / "value.inc").write_text(".param value=0.25\n")
    (project / "deck.sp").write_text("title\n.model m d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n")
    monkeypatch.setattr(model_bench, "ROOT", project)
    assert 'sim_args=["project/build/x.vvp"]' in model_bench.deck("deck.sp", "/h.spice", "/n.spice")
    folder = tmp_path / "run"
    folder.mkdir()
    log = model_bench.run(folder, "deck", "link\n.include project/build/value.inc\nv1 a 0 {value}\nr1 a 0 1k\n"
                                          ".control\nop\necho \"read = $&v(a)\"\n.endc\n.end\n")
    assert model_bench.printed(log, "read") == pytest.approx(0.25)


def test_a_missing_co_simulation_program_fails_before_the_run(tmp_path):
    with pytest.raises(model_bench.BenchError, match="co-simulation"):
        model_bench.run(tmp_path, "deck", 'cosim\n.model m d_cosim simulation="ivlng" sim_args=["project/No.vvp"]\n.end\n')
    assert not (tmp_path / "deck.log").exists()


def test_a_clean_run_returns_its_log(tmp_path):
    log = model_bench.run(tmp_path, "deck", "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\n"
                                            "echo \"half = $&v(b)\"\n.endc\n.end\n")
    assert model_bench.printed(log, "half") == pytest.approx(0.75)


def test_includes_are_written_in(tmp_path, monkeypatch):
    (tmp_path / "part.inc").write_text("r1 a b 1k\n")
    (tmp_path / "deck.sp").write_text("title\n.include part.inc\n.control\nrun\n.endc\n.end\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    text = model_bench.deck("deck.sp", "/h.spice", "/n.spice", control=".control\nop\n.endc")
    assert text.splitlines()[:4] == ["title", ".include /h.spice", ".include /n.spice", "r1 a b 1k"]
    assert "op" in text and "run" not in text


def test_ideal_model_transitions(tmp_path):
    # The ideal code is floor(vin / LSB + 512): 0.7 mV lies 0.448 LSB above the transition at 0 V.
    values = {name: 0.0 for name in model_bench.MODEL_FIGURES}
    values.update(gain=8.0, dac2_scale=1.0, c1=[500, 250, 125, 62.5, 62.5], c1_parasitic=0.0,
                  c2=[160, 80, 40, 20, 10, 5, 5], c2_parasitic=0.0)
    inputs = [0.7e-3, -102.6e-3]
    codes = model_bench.run_model(tmp_path, "dc", inputs, values, noise=False)
    assert list(codes) == [512, 446]
    distances = model_bench.nearest_transitions(tmp_path, inputs, values)
    assert distances[0] == pytest.approx(0.448, abs=0.01)
    assert distances[1] == pytest.approx(0.336, abs=0.01)


# DC BENCH
IDEAL = {name: 0.0 for name in model_bench.MODEL_FIGURES}
IDEAL.update(gain=8.0, dac2_scale=1.0, c1=[500, 250, 125, 62.5, 62.5], c1_parasitic=0.0,
             c2=[160, 80, 40, 20, 10, 5, 5], c2_parasitic=0.0)
INPUTS = [-0.6984, 0.6976, -0.5013, 0.3972, -0.2989, 0.2019, -0.1026, 0.0007]


def converter(tmp_path, monkeypatch, codes):
    """dc() with a converter run that writes the given codes and the model's blocks at the ideal values."""
    strobes = [0.6e-6 + 0.2e-6 * k for k in range(len(codes))]
    test_adc_codes.write(tmp_path / "adc_dc.txt", test_adc_codes.record(strobes, INPUTS[:len(codes)], codes, stop=2.4e-6))

    def fake_run(folder, name, text):
        assert name == "adc_dc"
        return "power_mw = 0.84\nguard_ns = 4.9\n"

    monkeypatch.setattr(model_bench, "run", fake_run)
    monkeypatch.setattr(model_bench, "blocks", lambda *arguments: {})
    monkeypatch.setattr(model_bench, "parameters", lambda *arguments: IDEAL)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def figures(text):
    return [line.split(" = ") for line in text.splitlines() if " = " in line]


def test_dc_prints_the_converter_first_and_the_agreement(tmp_path, monkeypatch, capsys):
    # The ideal model gives floor(vin / LSB + 512) for each input.
    ideal = [int(np.floor(vin / adc_codes.LSB + 512)) for vin in INPUTS]
    codes = list(ideal)
    codes[3] += 2
    converter(tmp_path, monkeypatch, codes)
    model_bench.dc(tmp_path, "h", "n")
    printed = figures(capsys.readouterr().out)
    names = [name for name, _ in printed]
    assert names[:3] == ["power_mw", "guard_ns", "vin_1_mv"]
    assert names.index("error_lsb") < names.index("gain") < names.index("model_1") < names.index("agree_lsb")
    values = dict(printed)
    assert [int(values[f"model_{k}"]) for k in range(1, 9)] == ideal
    assert int(values["code_4"]) == ideal[3] + 2
    assert values["agree_lsb"] == "2"
    assert float(values["error_lsb"]) == pytest.approx(adc_codes.error_lsb(list(zip(INPUTS, codes))), abs=1e-3)


def test_dc_fails_on_a_missing_code(tmp_path, monkeypatch, capsys):
    converter(tmp_path, monkeypatch, [512] * 7)
    with pytest.raises(ValueError):
        model_bench.dc(tmp_path, "h", "n")


def test_stage_gain_is_gain_over_scale():
    assert model_bench.stage_gain({"gain": 7.84, "dac2_scale": 0.98}) == pytest.approx(8.0)

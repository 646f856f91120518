from scripts import results_table

LIMITS = """
[[spec]]
name = "gain"
figure = "amp_gain.gain_db"
min = 63
unit = "dB"

[[spec]]
name = "offset"
figure = "offset.offset_lsb"
min = -10
max = 10
samples = 3
statistic = "3sigma"

[[spec]]
name = "residue"
figure = "stage1.residue_v"
max = 0.8
samples = 3

[[spec]]
name = "power"
figure = "adc_dc.power_mw"
max = 1.6
corners = ["tt"]
"""

VALUES = """row,where,value,unit,netlist
gain,tt,68,dB,schematic
gain,ss_cold,62,dB,schematic
offset,"tt, 3sigma of 3 samples",-5,LSB,schematic
offset,"tt, 3sigma of 3 samples",4,LSB,schematic
residue,tt sample 1,0.3,V,schematic
residue,tt sample 2,-0.5,V,schematic
residue,tt sample 3,0.4,V,schematic
power,tt,0.8,mW,schematic
"""


def table(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text(VALUES)
    lines = results_table.markdown(tmp_path / "limits.toml", tmp_path / "values.csv").splitlines()
    return {line.split(" | ")[0].strip("| "): line.split(" | ")[1:] for line in lines[2:]}


def test_rows_limits_and_corners(tmp_path):
    rows = table(tmp_path)
    assert rows["gain"][:4] == ["at least 63 dB", "68", "62", "not run"]
    assert rows["power"][:4] == ["at most 1.6", "0.8", "-", "-"]
    assert rows["offset"][1] == "-5 to 4 (3sigma of 3 samples)"
    # the worst sample is the largest in size, whatever its sign
    assert rows["residue"][1] == "-0.5 (worst of 3 samples)"
    assert rows["residue"][2] == "-"
    assert rows["gain"][4] == results_table.MIXED + " |"


def test_a_figure_takes_its_own_source_before_its_bench_s():
    assert results_table.source({"figure": "adc_dc.agree_lsb"}).startswith("model against the transistors")
    assert results_table.source({"figure": "adc_dc.error_lsb"}, {"schematic"}) == results_table.MIXED
    assert results_table.source({"figure": "model_sndr.sndr_db"}).startswith("model,")
    assert results_table.source({"figure": "bias_start.start_us"}, {"extracted"}) == "extracted"
    assert results_table.source({"figure": "phasegen.step_ns"}, {"extracted", "schematic"}) == results_table.MIXED


def test_a_row_with_conditions_gets_a_numbered_note_after_the_table(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS + '[[spec]]\nname = "bias_start"\nfigure = "bias_start.start_us"\nmax = 2\n')
    (tmp_path / "values.csv").write_text(VALUES + "bias_start,tt,0.04,us,extracted\n")
    lines = results_table.markdown(tmp_path / "limits.toml", tmp_path / "values.csv").splitlines()
    assert lines[-3].startswith("| bias_start (1) | at most 2 | 0.04 |")
    assert lines[-2:] == ["", "(1) " + results_table.NOTES["bias_start.start_us"]]


def test_table_goes_between_the_markers(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text("intro\n" + results_table.BEGIN + "old\n" + results_table.END + "after\n")
    results_table.write_into(document, "| new |\n")
    assert document.read_text() == "intro\n" + results_table.BEGIN + "| new |\n" + results_table.END + "after\n"
    document.write_text("no markers\n")
    import pytest
    with pytest.raises(ValueError):
        results_table.write_into(document, "| new |\n")

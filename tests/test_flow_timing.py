import json
import math

import pytest

from flow import logic_timing, timing


def path(arrival, edge_time, slack=0.1e-9, start="clk", endpoint="trk1"):
    """One report_checks json path launched at edge_time (seconds) at the pin start."""
    return {"endpoint": endpoint, "slack": slack, "data_arrival_time": arrival,
            "source_clock_path": [{"pin": start, "arrival": edge_time}]}


def write(folder, name, checks):
    (folder / name).write_text(json.dumps({"checks": checks}))
    return folder / name


def reports(folder, rise, fall):
    """rise and fall: {port: arrival after its edge in ns}; ports left out get no path."""
    for port in timing.SWITCH_PORTS:
        name = timing.file_name(port)
        write(folder, f"rise_{name}.json", [path(rise[port] * 1e-9, 0.0)] if port in rise else [])
        write(folder, f"fall_{name}.json", [path((5 + fall[port]) * 1e-9, 5e-9)] if port in fall else [])
    return folder


# READING CHECKS
def test_read_checks(tmp_path):
    checks = timing.read_checks(write(tmp_path, "a.json", [path(1e-9, 0.0, slack=-2e-10)]))
    assert checks[0]["slack"] == -2e-10
    assert timing.read_checks(write(tmp_path, "b.json", [])) == []


@pytest.mark.parametrize("text", ["No paths found.", "", '{"checks": [{"slack": 1e-10}]}',
                                  '{"checks": [{"slack": NaN, "data_arrival_time": 1e-9}]}', '{"paths": []}'])
def test_read_checks_garbled(tmp_path, text):
    (tmp_path / "c.json").write_text(text)
    with pytest.raises(ValueError):
        timing.read_checks(tmp_path / "c.json")


def test_read_checks_missing(tmp_path):
    with pytest.raises(OSError):
        timing.read_checks(tmp_path / "none.json")


# WORST SLACK
@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_picks_the_least(order):
    slacks = [0.3e-9, -0.12e-9, 0.05e-9][::order]
    checks = [path(1e-9, 0.0, slack=value) for value in slacks]
    assert timing.worst_slack_ns(checks) == pytest.approx(-0.12)


def test_worst_slack_needs_a_path():
    with pytest.raises(ValueError):
        timing.worst_slack_ns([])


# CLOCK TO OUTPUT
def test_clock_to_output_counts_from_the_launching_edge():
    assert timing.clock_to_output_ns(path(1.86e-9, 0.0)) == pytest.approx(1.86)
    assert timing.clock_to_output_ns(path(6.617e-9, 5e-9)) == pytest.approx(1.617)


def test_clock_to_output_refuses_another_start():
    with pytest.raises(ValueError):
        timing.clock_to_output_ns(path(1e-9, 0.0, start="dec1"))
    with pytest.raises(ValueError):
        timing.clock_to_output_ns({"slack": 0.0, "data_arrival_time": 1e-9})


@pytest.mark.parametrize("order", [1, -1])
def test_switch_delays(tmp_path, order):
    ports = timing.SWITCH_PORTS[::order]
    rise = {port: 1.0 + 0.01 * k for k, port in enumerate(ports)}
    falling = [port for port in ports if port in timing.FALLING_PORTS]
    fall = {port: 2.0 - 0.1 * k for k, port in enumerate(falling)}
    delays = timing.switch_delays_ns(reports(tmp_path, rise, fall))
    assert delays["rise"] == pytest.approx(1.0 + 0.01 * (len(ports) - 1))
    assert delays["fall"] == pytest.approx(2.0)


def test_switch_delays_need_every_edge(tmp_path):
    rise = {port: 1.0 for port in timing.SWITCH_PORTS}
    fall = {port: 1.5 for port in timing.FALLING_PORTS[1:]}
    with pytest.raises(ValueError, match="falling edge|no path"):
        timing.switch_delays_ns(reports(tmp_path, rise, fall))


def test_switch_delays_refuse_a_falling_path_to_a_rising_output(tmp_path):
    rise = {port: 1.0 for port in timing.SWITCH_PORTS}
    fall = {port: 1.5 for port in timing.FALLING_PORTS + ["trk2"]}
    with pytest.raises(ValueError, match="trk2"):
        timing.switch_delays_ns(reports(tmp_path, rise, fall))


def test_switch_delays_missing_report(tmp_path):
    reports(tmp_path, {port: 1.0 for port in timing.SWITCH_PORTS}, {port: 1.0 for port in timing.FALLING_PORTS})
    (tmp_path / "rise_cmp2.json").unlink()
    with pytest.raises(OSError):
        timing.switch_delays_ns(tmp_path)


# ROUTING VIOLATIONS
def test_violations(tmp_path):
    (tmp_path / "route.json").write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 59,
                                                     "detailedroute__route__drc_errors": 3}))
    assert timing.violations(tmp_path / "route.json") == 3


@pytest.mark.parametrize("text", ["{}", '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": true}', "not json"])
def test_violations_garbled(tmp_path, text):
    (tmp_path / "route.json").write_text(text)
    with pytest.raises(ValueError):
        timing.violations(tmp_path / "route.json")


def test_check_setup(tmp_path):
    (tmp_path / "clean.txt").write_text("")
    timing.check_setup_clean(tmp_path / "clean.txt")
    (tmp_path / "dirty.txt").write_text("Warning: There is 1 unconstrained endpoint.\n  dout[3]\n")
    with pytest.raises(ValueError):
        timing.check_setup_clean(tmp_path / "dirty.txt")


# GENERATED DELAYS
DELAYS = {"slow": {"rise": 1.86, "fall": 1.673}, "fast": {"rise": 0.663, "fall": 0.568},
          "typical": {"rise": 0.948, "fall": 0.83}}


def test_render_keeps_corners_and_edges_apart():
    lines = logic_timing.render(DELAYS, "a test").splitlines()
    assert lines[0].startswith("* Generated by flow/logic_timing.py from a test")
    assert ".param logic_rise_slow = 1.860n logic_fall_slow = 1.673n" in lines
    assert ".param logic_rise_typical = 0.948n logic_fall_typical = 0.830n" in lines
    assert ".param logic_rise_fast = 0.663n logic_fall_fast = 0.568n" in lines
    assert all(line.startswith(("*", ".param")) for line in lines)
    assert ".param logic_rise = {vdd < 1.7 ? logic_rise_slow : vdd > 1.9 ? logic_rise_fast : logic_rise_typical}" in lines
    assert ".param logic_fall = {vdd < 1.7 ? logic_fall_slow : vdd > 1.9 ? logic_fall_fast : logic_fall_typical}" in lines


@pytest.mark.parametrize("value", [0.0, 0.3, -0.5, 4.6, math.nan])
def test_render_refuses_a_delay_out_of_range(value):
    delays = {corner: dict(edges) for corner, edges in DELAYS.items()}
    delays["typical"]["fall"] = value
    with pytest.raises(ValueError):
        logic_timing.render(delays, "a test")


def test_render_needs_every_corner():
    with pytest.raises(KeyError):
        logic_timing.render({"slow": DELAYS["slow"], "fast": DELAYS["fast"]}, "a test")


# OPENSTA RUN
def test_run_sta_needs_the_routed_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        timing.run_sta("slow", tmp_path / "out", results=tmp_path)


def test_run_sta_fails_on_a_broken_netlist(tmp_path):
    (tmp_path / "6_final.v").write_text("module sar_ctrl (clk);\n input clk;\n garbage\nendmodule\n")
    (tmp_path / "6_final.spef").write_text("")
    with pytest.raises(RuntimeError):
        timing.run_sta("slow", tmp_path / "out", results=tmp_path)

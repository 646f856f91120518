"""Routed timing of sar_ctrl from OpenSTA: worst slack, clock-to-output of the switch outputs, and
the detailed router's violation count."""
import json
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build/flow/results/sky130hd/sar_ctrl/base"
ROUTE_METRICS = ROOT / "build/flow/logs/sky130hd/sar_ctrl/base/5_2_route.json"
STA_SCRIPT = Path(__file__).resolve().parent / "sta.tcl"

CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}

# Switch outputs, and those that the falling-edge register late0 moves as well
SWITCH_PORTS = (["trk1"] + [f"up1[{k}]" for k in range(4)] + [f"dn1[{k}]" for k in range(4)]
                + ["cmp1", "rst_amp", "trk2"] + [f"up2[{k}]" for k in range(6)]
                + [f"dn2[{k}]" for k in range(6)] + ["cmp2"])
FALLING_PORTS = ["trk1", "rst_amp"] + [f"up1[{k}]" for k in range(4)] + [f"dn1[{k}]" for k in range(4)]


def liberty(corner):
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / CORNERS[corner]


def file_name(port):
    return re.sub(r"[][]", "_", port)


def run_sta(corner, out, results=RESULTS):
    """OpenSTA on the routed netlist and SPEF at one Liberty corner, reports written to out."""
    for name in ("6_final.v", "6_final.spef"):
        if not (Path(results) / name).is_file():
            raise FileNotFoundError(f"{results}/{name} is missing: run make flow")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, STA_LIBERTY=str(liberty(corner)), STA_RESULTS=str(results), STA_OUT=str(out))
    run = subprocess.run(["sta", "-no_init", "-exit", str(STA_SCRIPT)], env=env,
                         capture_output=True, text=True)
    (out / "sta.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "Error" in run.stdout + run.stderr:
        raise RuntimeError(f"OpenSTA failed at the {corner} corner, see {out}/sta.log")
    return out


def read_checks(path):
    """The paths of one report_checks -format json file; an empty list where none was found."""
    try:
        checks = json.loads(Path(path).read_text())["checks"]
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not a report_checks json file ({error})") from None
    for check in checks:
        for key in ("slack", "data_arrival_time"):
            if not isinstance(check.get(key), (int, float)) or not math.isfinite(check[key]):
                raise ValueError(f"{path}: a path without a finite {key}")
    return checks


def check_setup_clean(path):
    text = Path(path).read_text()
    if text.strip():
        raise ValueError(f"check_setup is not clean:\n{text}")


def worst_slack_ns(checks):
    if not checks:
        raise ValueError("no constrained path")
    return min(check["slack"] for check in checks) * 1e9


def clock_to_output_ns(check):
    """Output arrival less the launching edge at the clk port."""
    try:
        edge = check["source_clock_path"][0]
        if edge["pin"] != "clk":
            raise ValueError(f"the path to {check['endpoint']} starts at {edge['pin']}, not clk")
        return (check["data_arrival_time"] - edge["arrival"]) * 1e9
    except (KeyError, IndexError, TypeError) as error:
        raise ValueError(f"a path without its clock edge ({error})") from None


def switch_delays_ns(out):
    """Largest clock-to-output over the switch outputs, from the rising and from the falling edge."""
    worst = {"rise": -math.inf, "fall": -math.inf}
    for port in SWITCH_PORTS:
        for edge in worst:
            checks = read_checks(Path(out) / f"{edge}_{file_name(port)}.json")
            expected = edge == "rise" or port in FALLING_PORTS
            if expected and not checks:
                raise ValueError(f"no path to {port} from the {edge} edge")
            if checks and not expected:
                raise ValueError(f"{port} has a path from the falling edge, which its budget leaves out")
            for check in checks:
                worst[edge] = max(worst[edge], clock_to_output_ns(check))
    return worst


def violations(path=ROUTE_METRICS):
    """Violations left after the last iteration of detailed routing."""
    try:
        count = json.loads(Path(path).read_text())["detailedroute__route__drc_errors"]
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: no detailed-routing violation count ({error})") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"{path}: violation count {count!r} is not a count")
    return count

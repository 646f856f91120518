#!/usr/bin/env python3
"""Run each block's shortest bench once at the crossings of the supply, temperature and passive ranges,
and write what the benches and the sign-off command printed to doc/crossings.md."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BUILD = Path("build/crossings")
CONFIG = BUILD / "crossings.toml"
REPORT = Path("doc/crossings.md")

# name, process, supply, temperature, passives ("" for typical), what it crosses
CROSSINGS = [
    ("x_ss_1v62_m40", "ss", 1.62, -40, "", "slow devices, low supply, cold, typical passives"),
    ("x_ss_1v62_110", "ss", 1.62, 110, "high", "slow devices, low supply, hot"),
    ("x_ff_1v62_110", "ff", 1.62, 110, "low", "fast devices, low supply, hot"),
    ("x_ff_1v98_m40", "ff", 1.98, -40, "low", "fast devices, high supply, cold"),
    ("x_ss_rc_low", "ss", 1.62, -40, "low", "slow devices against low resistance and capacitance"),
    ("x_ff_rc_high", "ff", 1.98, 110, "high", "fast devices against high resistance and capacitance"),
]

# block, its shortest benches
BENCHES = [
    ("bootstrap", ["boot_ron"]),
    ("tgate", ["switch_ron"]),
    ("dacsw1, cdac1", ["dac1_settle"]),
    ("dacsw2, cdac2", ["dac2_settle"]),
    ("strongarm, srlatch", ["cmp_decide"]),
    ("bias", ["bias_start"]),
    ("phasegen", ["phasegen"]),
    ("resamp", ["amp_gain", "amp_loop", "amp_step"]),
]


def config():
    lines = ['include = ["signoff/kobsar.toml"]', 'name = "crossings"', ""]
    for name, process, supply, temperature, passives, _ in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {supply}",
                  f"temp = {temperature}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines.append("")
    return "\n".join(lines)


def run(bench, corner):
    out = BUILD / f"{bench}_{corner}"
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--out", str(out), "-j", "1"]
    result = subprocess.run(command, capture_output=True, text=True)
    printed = [line for line in result.stdout.splitlines() if line.strip()]
    if result.stderr.strip():
        printed.append(result.stderr.strip()[-300:])
    printed.append(f"(exit {result.returncode})")
    return bench, corner, " ".join(command[:5] + command[5:7]), printed


def report(results):
    lines = ["# Crossings", "",
             "Each block's shortest benches run once, outside CI, at the crossings of the supply, temperature",
             "and passive ranges, by `make crossings` (tools/crossings.py). The lines below are what each bench",
             "and the sign-off command printed, unedited, including its verdict on each row at that crossing;",
             "exit 1 follows a missed row or a run that gave no value. resamp is simulated from its",
             "extracted layout and every other cell from its schematic, which is why the sign-off command calls",
             "each verdict one on the schematic.",
             "The configuration is the converter's own with six more corners:", "",
             "| Crossing | Devices | Supply | Temperature | R and C | What it crosses |",
             "|---|---|---|---|---|---|"]
    for name, process, supply, temperature, passives, why in CROSSINGS:
        lines.append(f"| {name} | {process} | {supply} V | {temperature} C | {passives or 'typical'} | {why} |")
    for block, benches in BENCHES:
        lines += ["", f"## {block}"]
        for bench in benches:
            for name, *_ in CROSSINGS:
                command, printed = results[(bench, name)]
                lines += ["", f"`{command}`", "", "```", *printed, "```"]
    return "\n".join(lines) + "\n"


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(config())
    jobs = [(bench, name) for _, benches in BENCHES for bench in benches for name, *_ in CROSSINGS]
    workers = int(os.environ.get("CROSSING_JOBS", "6"))
    with ThreadPoolExecutor(workers) as pool:
        done = pool.map(lambda job: run(*job), jobs)
        results = {(bench, corner): (command, printed) for bench, corner, command, printed in done}
    REPORT.write_text(report(results))
    failed = [job for job, (_, printed) in results.items() if printed[-1] != "(exit 0)"]
    print(f"{REPORT}: {len(jobs)} runs, {len(failed)} with a missed row or no value")
    return 0


if __name__ == "__main__":
    sys.exit(main())

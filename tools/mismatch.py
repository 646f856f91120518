#!/usr/bin/env python3
"""Convert the eight DC inputs over ten fixed-seed mismatch samples at tt, and keep what the benches
and the sign-off command printed in build/mismatch/adc_dc.txt."""
import os
import subprocess
import sys
from pathlib import Path

BUILD = Path("build/mismatch")
CONFIG = BUILD / "mismatch.toml"
SAMPLES = 10

EXTRA = f"""include = ["signoff/kobsar.toml"]
name = "mismatch"

[[bench]]
name = "adc_dc_mismatch"
deck = "benches/adc_dc_mismatch.sp"
post = "python3 scripts/adc_codes.py"
minutes = 60

[[spec]]
name = "dc_error_mismatch"
figure = "adc_dc_mismatch.error_lsb"
max = 3
unit = "LSB"
samples = {SAMPLES}
about = "largest error of the eight DC conversions, each sample with its own device mismatch"
"""


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(EXTRA)
    jobs = os.environ.get("MISMATCH_JOBS", "8")
    command = ["signoff", "sim", str(CONFIG), "adc_dc_mismatch", "--corner", "tt", "--samples", str(SAMPLES),
               "--out", str(BUILD / "run"), "-j", jobs]
    result = subprocess.run(command, capture_output=True, text=True)
    text = "$ " + " ".join(command) + "\n" + result.stdout + result.stderr + f"(exit {result.returncode})\n"
    (BUILD / "adc_dc.txt").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

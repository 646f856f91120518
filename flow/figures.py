#!/usr/bin/env python3
"""Sign-off figures of the routed sar_ctrl: setup slack at the slow corner, hold slack at the fast
corner (both with the SDC's 5% derate) and the detailed router's violations."""
import os
import sys
import tempfile
from pathlib import Path

from flow import timing


def main():
    if os.environ.get("SIGNOFF_DIR"):
        figures(Path(os.environ["SIGNOFF_DIR"]))
    else:
        with tempfile.TemporaryDirectory(prefix="flow_") as work:
            figures(Path(work))


def figures(work):
    slow = timing.run_sta("slow", work / "slow")
    fast = timing.run_sta("fast", work / "fast")
    for out in (slow, fast):
        timing.check_setup_clean(out / "check_setup.txt")

    setup = timing.worst_slack_ns(timing.read_checks(slow / "setup.json"))
    hold = timing.worst_slack_ns(timing.read_checks(fast / "hold.json"))
    count = timing.violations()

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {count}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        sys.exit(1)

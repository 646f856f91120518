#!/usr/bin/env python3
"""Minutes of each bench in a signoff run folder, summed over its runs.

Usage: python3 tools/bench_times.py build/signoff/kobsar

A run lasts from the creation of its simulator or command log to the last file written in its folder,
so the time that it waited for a core is left out. Every bench runs one simulator at a time, so while
no more runs go at once than cores this is also the CPU time of the run."""
import subprocess
import sys
from pathlib import Path

LOGS = ("run.log", "command.log")


def birth(path):
    """Creation time of a file in seconds, from the file system."""
    text = subprocess.run(["stat", "--format=%W", str(path)], capture_output=True, text=True, check=True).stdout
    value = int(text.strip())
    if value <= 0:
        raise ValueError(f"{path}: the file system keeps no creation time")
    return value


def span(folder, created=birth):
    """Seconds from the start of a run's log to the last file written in its folder."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if len(logs) != 1:
        raise ValueError(f"{folder}: expected one of {', '.join(LOGS)}")
    end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    seconds = end - created(logs[0])
    if seconds < 0:
        raise ValueError(f"{folder}: the last file is older than the log")
    return seconds


def benches(spec, created=birth):
    """{bench: (runs, minutes, longest run in minutes)} for every bench folder under spec/."""
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        spans = [span(run, created) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not spans:
            raise ValueError(f"{bench}: no runs")
        found[bench.name] = (len(spans), sum(spans) / 60, max(spans) / 60)
    if not found:
        raise ValueError(f"{spec}: no benches")
    return found


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.split("\n\n")[1])
    table = benches(Path(sys.argv[1]) / "spec")
    print("| Bench | Runs | Minutes | Longest run, minutes |")
    print("|---|---|---|---|")
    for name, (runs, minutes, longest) in sorted(table.items(), key=lambda item: -item[1][1]):
        print(f"| {name} | {runs} | {minutes:.1f} | {longest:.1f} |")
    print(f"| all | {sum(runs for runs, _, _ in table.values())} | {sum(m for _, m, _ in table.values()):.1f} | |")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        sys.exit(f"bench_times: {error}")

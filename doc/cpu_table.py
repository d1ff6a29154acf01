#!/usr/bin/env python3
"""Seconds by bench from the run folders of signoff."""

# Every simulation runs on one thread, so a run folder's span, from its first
# file to its last, stands for that run's CPU time. A fault's own folder holds
# the log of its whole nested run, so only its build is counted there. Checks
# that write no run folder (DRC, LVS, extraction, the main build) are not
# counted here.

import sys
from collections import defaultdict
from pathlib import Path

RUN_FILES = ("run.log", "command.log")


def runs(root):
    """(config, bench or fault, seconds) for every run folder under root."""
    for log in sorted(root.rglob("*")):
        if log.name not in RUN_FILES or not log.is_file():
            continue
        folder = log.parent
        parts = folder.relative_to(root).parts
        config = parts[0]
        if len(parts) >= 2 and parts[-2] == "faults":
            build = folder / "build.log"
            if log.name == "run.log" and build.is_file():
                seconds = build.stat().st_mtime - (folder / "build.log.cmd").stat().st_mtime
                yield config, f"{parts[-1]} (build)", seconds
            continue
        times = [path.lstat().st_mtime for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
        name = parts[parts.index("spec") + 1] if "spec" in parts else parts[-2]
        if "faults" in parts:
            name = f"{parts[parts.index('faults') + 1]} ({name})"
        yield config, name, max(times) - min(times)


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    totals, counts = defaultdict(float), defaultdict(int)
    for config, name, seconds in runs(root):
        totals[(config, name)] += seconds
        counts[(config, name)] += 1
    if not totals:
        print(f"error: no run folders under {root}")
        return 1
    print("| Configuration | Bench or fault | Runs | Seconds |")
    print("|---|---|---|---|")
    for key in sorted(totals, key=totals.get, reverse=True):
        print(f"| {key[0]} | {key[1]} | {counts[key]} | {totals[key]:.0f} |")
    print(f"| all | | {sum(counts.values())} | {sum(totals.values()):.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

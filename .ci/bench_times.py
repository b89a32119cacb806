#!/usr/bin/env python3
# Run time and points of each bench run

import re
import sys
from pathlib import Path

ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")


def main():
    root = Path(sys.argv[1])
    runs = sorted(root.glob("spec/*/**/run.sp"))
    if not runs:
        print(f"no bench runs under {root}")
        return 1
    print(f"{'bench':<14} {'run':<34} {'seconds':>8} {'points':>8}")
    total = 0.0
    for deck in runs:
        log = deck.with_name("run.log")
        if not log.is_file():
            print(f"{deck.parent}: no run.log")
            continue
        parts = deck.parent.relative_to(root).parts
        bench = parts[1]
        run = "/".join(parts[2:]) or "-"
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        total += seconds
        # Count the points of every analysis in the run
        points = sum(int(count) for count in ROWS.findall(log.read_text(errors="replace")))
        print(f"{bench:<14} {run:<34} {seconds:8.1f} {points:8d}")

    # Time each command bench as a whole, from its command line to the end of its log
    for line in sorted(root.glob("spec/*/**/command.log.cmd")):
        log = line.with_name("command.log")
        if not log.is_file():
            print(f"{line.parent}: no command.log")
            continue
        parts = line.parent.relative_to(root).parts
        seconds = log.stat().st_mtime - line.stat().st_mtime
        print(f"{parts[1]:<14} {'/'.join(parts[2:]) or '-':<34} {seconds:8.1f} {'command':>8}")
    print(f"sum of bench run times {total / 60:.1f} min, deck runs and the decks inside commands")
    return 0


if __name__ == "__main__":
    sys.exit(main())

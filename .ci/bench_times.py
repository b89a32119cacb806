#!/usr/bin/env python3
# Run time of each bench run

import sys
from pathlib import Path


def main():
    root = Path(sys.argv[1])
    runs = sorted(root.glob("spec/*/**/run.sp"))
    if not runs:
        print(f"no bench runs under {root}")
        return 1
    print(f"{'bench':<12} {'run':<28} {'seconds':>8}")
    for deck in runs:
        log = deck.with_name("run.log")
        if not log.is_file():
            print(f"{deck.parent}: no run.log")
            continue
        parts = deck.parent.relative_to(root).parts
        bench = parts[1]
        run = "/".join(parts[2:]) or "-"
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        print(f"{bench:<12} {run:<28} {seconds:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

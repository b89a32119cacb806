# One-level compliance of the output

import argparse
import re
import sys
from pathlib import Path


class ComplianceError(ValueError):
    """Currents that are missing or garbled."""


def drop_pct(current_high, current_low):
    """Absolute change of the one-level current, as a share of the current at the higher output voltage."""
    if current_high <= 0:
        raise ComplianceError("the one-level current at the higher voltage is not positive")
    return 100 * abs(current_low - current_high) / current_high


def read_currents(path):
    """The two currents written by the compliance bench."""
    path = Path(path)
    if not path.is_file():
        raise ComplianceError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(i_one_1v0|i_one_0v6)\s*=\s*([-+0-9.eE]+)\s*", line)
        if not match:
            raise ComplianceError(f"{path}: unreadable line {line!r}")
        found[match.group(1)] = float(match.group(2))
    if set(found) != {"i_one_1v0", "i_one_0v6"}:
        raise ComplianceError(f"{path}: needs i_one_1v0 and i_one_0v6, has {sorted(found)}")
    return abs(found["i_one_1v0"]), abs(found["i_one_0v6"])


def main():
    parser = argparse.ArgumentParser(description="Compliance figure from the compliance bench's currents")
    parser.add_argument("currents")
    arguments = parser.parse_args()
    try:
        high, low = read_currents(arguments.currents)
        drop = drop_pct(high, low)
    except ComplianceError as error:
        print(f"compliance measurement failed: {error}", file=sys.stderr)
        return 1
    print(f"i_one_1v0_ma = {high * 1e3:.4f}")
    print(f"i_one_0v6_ma = {low * 1e3:.4f}")
    print(f"drop_pct = {drop:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

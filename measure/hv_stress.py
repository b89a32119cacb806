# Terminal voltages of the hv devices

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure import rawfile

# A flattened device line of `listing e`, for example
#   926 : n.xdut.xarray.xm30.xmc.nsg13_hv_nmos out xdut.vcas xdut.xarray.xm30.x pgnd xdut.xarray.xm30.xmc:sg13g2_hv_nmos_psp w=...
DEVICE = re.compile(r"^\s*(?:\d+\s*:\s*)?(n\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(?:\S+:)?(sg13g2_hv_[np]mos\w*)(?:\s|$)",
                    re.IGNORECASE)
PAIRS = {"vds": ("d", "s"), "vgs": ("g", "s"), "vgd": ("g", "d"), "vgb": ("g", "b")}


class StressError(ValueError):
    """A device list or record that can't give the terminal voltages."""


def read_devices(path):
    """Every hv device of a flattened listing, as (name, {terminal: node})."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such device list")
    devices = []
    for line in path.read_text(errors="replace").splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        name = re.sub(r"^n\.", "", name)
        name = re.sub(r"\.nsg13_hv_[np]mos$", "", name)
        nodes = dict(zip("dgsb", (node.lower() for node in match.group(2, 3, 4, 5))))
        devices.append((name, nodes))
    if not devices:
        raise StressError(f"{path}: no hv device found")
    return devices


def node_voltage(vectors, node, points):
    """The voltage of a node over the record, ground included."""
    if node in ("0", "gnd"):
        return np.zeros(points)
    for key in (f"v({node})", node):
        if key in vectors:
            return vectors[key]
    raise StressError(f"the record has no voltage of node {node}")


def stresses(devices, vectors, start=None):
    """The largest magnitude of each terminal pair of each device, from start to the end of the record."""
    if "time" not in vectors:
        raise StressError("the record has no time vector")
    time = vectors["time"]
    points = len(time)
    window = np.ones(points, dtype=bool) if start is None else time >= start
    if not window.any():
        raise StressError(f"the record ends at {time[-1]:.4g} s, before {start:.4g} s")
    table = {}
    for name, nodes in devices:
        voltages = {terminal: node_voltage(vectors, node, points)[window] for terminal, node in nodes.items()}
        table[name] = {pair: float(np.max(np.abs(voltages[a] - voltages[b]))) for pair, (a, b) in PAIRS.items()}
    return table


def worst(table, pair):
    """The device with the largest voltage of one pair, and that voltage."""
    name = max(table, key=lambda device: table[device][pair])
    return name, table[name][pair]


def figure_name(device, pair):
    return f"{device.replace('.', '_')}_{pair}_v"


def main():
    parser = argparse.ArgumentParser(description="Largest terminal voltages of every hv device in a run")
    parser.add_argument("raw")
    parser.add_argument("devices", help="the flattened listing written by `listing e`")
    parser.add_argument("--in-use-from-us", type=float,
                        help="also give the largest voltages from this time on, as in_use_hv_*_max_v")
    arguments = parser.parse_args()

    print(f"reading {arguments.devices} and {arguments.raw}", flush=True)
    try:
        devices = read_devices(arguments.devices)
        vectors = rawfile.read(arguments.raw)
        table = stresses(devices, vectors)
        in_use = None
        if arguments.in_use_from_us is not None:
            in_use = stresses(devices, vectors, arguments.in_use_from_us * 1e-6)
    except (rawfile.RawFileError, StressError) as error:
        print(f"stress measurement failed: {error}", file=sys.stderr)
        return 1

    # Print each device, then the largest of each pair
    for device in sorted(table):
        for pair in PAIRS:
            print(f"{figure_name(device, pair)} = {table[device][pair]:.4f}")
    print(f"hv_devices = {len(table)}")
    for pair in PAIRS:
        device, value = worst(table, pair)
        print(f"largest {pair.upper()} is {value:.3f} V on {device}")
        print(f"hv_{pair}_max_v = {value:.4f}")
    if in_use is not None:
        for pair in PAIRS:
            device, value = worst(in_use, pair)
            print(f"largest {pair.upper()} from {arguments.in_use_from_us:g} us is {value:.3f} V on {device}")
            print(f"in_use_hv_{pair}_max_v = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

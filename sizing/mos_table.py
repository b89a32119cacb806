#!/usr/bin/env python3
# gm/ID tables of the kit's MOS devices

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

OUT = kit.ROOT / "build" / "sizing"
WIDTH_UM = 10.0

DEVICES = {
    "lv_nmos": {"model": "sg13_lv_nmos", "sign": 1, "vds": 0.6, "vgs_max": 1.2, "lengths": [0.13, 0.2, 0.5, 1.0, 2.0]},
    "lv_pmos": {"model": "sg13_lv_pmos", "sign": -1, "vds": 0.6, "vgs_max": 1.2, "lengths": [0.13, 0.2, 0.5, 1.0, 2.0]},
    "hv_nmos": {"model": "sg13_hv_nmos", "sign": 1, "vds": 1.0, "vgs_max": 3.3, "lengths": [0.45, 0.6, 1.0]},
    "hv_pmos": {"model": "sg13_hv_pmos", "sign": -1, "vds": 1.0, "vgs_max": 3.3, "lengths": [0.45, 0.6, 1.0]},
}

COLUMNS = ["l_um", "vgs", "id_ua_per_um", "gm_id", "gm_gds", "ft_ghz", "vdsat", "vth"]


def sweep(name, device, length, corner):
    """Sweep the gate of one 10 um device at a fixed drain voltage."""
    sign = device["sign"]
    instance = f"n.xm.n{device['model']}"
    probes = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss", "vth"]
    saves = " ".join(f"@{instance}[{probe}]" for probe in probes)
    deck = f"""* {name} sweep
{kit.header(corner)}
vd d 0 {sign * device['vds']}
vg g 0 0
xm d g 0 0 {device['model']} w={WIDTH_UM}u l={length}u ng=2
.control
set num_threads=1
save {saves}
dc vg 0 {sign * device['vgs_max']} {sign * 0.01}
wrdata table.dat {saves}
.endc
.end
"""
    folder = kit.ROOT / "build" / "sizing" / "runs" / f"{name}_{corner}_{length}"
    kit.run(deck, folder)
    raw = np.loadtxt(folder / "table.dat")
    vgs = np.abs(raw[:, 0])
    ids, gm, gds, cgg, cgsol, cgdol, vdss, vth = (np.abs(raw[:, 2 * k + 1]) for k in range(len(probes)))
    ft = gm / (2 * np.pi * (cgg + cgsol + cgdol))
    with np.errstate(divide="ignore", invalid="ignore"):
        rows = np.column_stack([
            np.full_like(vgs, length), vgs, ids / WIDTH_UM * 1e6, gm / ids, gm / gds, ft / 1e9, vdss, vth,
        ])
    return rows[vgs > 0.05]


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    OUT.mkdir(parents=True, exist_ok=True)
    summaries = []
    for name, device in DEVICES.items():
        blocks = []
        for length in device["lengths"]:
            print(f"sweeping {name} l={length}u at {corner}", flush=True)
            blocks.append(sweep(name, device, length, corner))
        table = np.vstack(blocks)
        path = OUT / f"{name}_{corner}.csv"
        np.savetxt(path, table, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.5g")
        print(f"wrote {path}", flush=True)
        summaries.append(summarise(name, table))
    summary_path = OUT / f"summary_{corner}.txt"
    summary_path.write_text("\n".join(summaries))
    print(f"wrote {summary_path}", flush=True)


def summarise(name, table):
    """Current density, fT and Vdsat at round gm/ID values, one line per length."""
    targets = [5, 10, 15, 20, 25]
    lines = [f"{name}: uA/um, fT GHz, Vdsat V at gm/ID = {targets}"]
    for length in np.unique(table[:, 0]):
        rows = table[table[:, 0] == length]
        rows = rows[np.isfinite(rows[:, 3])]
        order = np.argsort(rows[:, 3])
        cells = []
        for target in targets:
            if target > rows[:, 3].max():
                cells.append("-")
                continue
            density, ft, vdsat = (np.interp(target, rows[order, 3], rows[order, column]) for column in (2, 5, 6))
            cells.append(f"{density:.3g}/{ft:.3g}/{vdsat:.3f}")
        lines.append(f"  l={length:g}u  " + "  ".join(cells))
    return "\n".join(lines)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Inverter and starved-stage delay tables

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

OUT = kit.ROOT / "build" / "sizing"
RUNS = OUT / "runs"

CORNER = "tt"
VDD = kit.CORNERS[CORNER]["vdd"]
PERIOD_NS = 4.0

INVERTER_SIZES = [(0.5, 1.0), (1.0, 2.0), (2.0, 4.0)]
FANOUTS = [1, 2, 4, 8]

STARVE_CURRENTS_UA = [5, 10, 20, 40, 80]
STARVE_LOADS_FF = [0, 10, 20, 40]
STARVE_DEVICES = {
    "n": {"model": "sg13_lv_nmos", "w": 2.0, "l": 0.5},
    "p": {"model": "sg13_lv_pmos", "w": 6.0, "l": 0.5},
}
SWITCH_N_W = 0.5
SWITCH_P_W = 1.0

INVERTER_COLUMNS = ["wn_um", "wp_um", "fanout", "tphl_ps", "tplh_ps", "tp_ps", "tfall_ps", "trise_ps"]
STARVED_COLUMNS = ["starved_edge", "starve_w_um", "starve_l_um", "i_starve_ua", "c_load_ff",
                   "delay_slow_ps", "delay_fast_ps", "slow_edge_20_80_ps", "v_starve_gate"]

MEAS_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def inverter(name, a, y, wn, wp, m=1):
    """One inverter of kit devices; junction areas come from the kit's defaults."""
    return (f"x{name}n {y} {a} 0 0 sg13_lv_nmos w={wn}u l=0.13u ng=1 m={m}\n"
            f"x{name}p {y} {a} vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng=1 m={m}\n")


def source_lines(period_ns):
    half = period_ns / 2
    return (f"vdd vdd 0 {VDD}\n"
            f"vin src 0 pulse(0 {VDD} 0.5n 50p 50p {half - 0.05}n {period_ns}n)\n")


def measure(log, names):
    """Pull 'name = value' lines from a log; fail on any missing one."""
    found = {key.lower(): float(value) for key, value in MEAS_LINE.findall(log)}
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"measurement failed: {', '.join(missing)}")
    return [found[name] for name in names]


def crossing_measures(node_in, node_out, period_ns, tag=""):
    """Delays and 20-80% times of both output edges, taken in the second period."""
    half = VDD / 2
    start = period_ns + 0.2
    return [
        f"meas tran tphl{tag} trig v({node_in}) val={half} rise=1 from={start}n"
        f" targ v({node_out}) val={half} fall=1 from={start}n",
        f"meas tran tplh{tag} trig v({node_in}) val={half} fall=1 from={start}n"
        f" targ v({node_out}) val={half} rise=1 from={start}n",
        f"meas tran tfall{tag} trig v({node_out}) val={0.8 * VDD} fall=1 from={start}n"
        f" targ v({node_out}) val={0.2 * VDD} fall=1 from={start}n",
        f"meas tran trise{tag} trig v({node_out}) val={0.2 * VDD} rise=1 from={start}n"
        f" targ v({node_out}) val={0.8 * VDD} rise=1 from={start}n",
    ]


def inverter_row(wn, wp, fanout):
    """FO-n delay of one inverter size, driven and loaded by copies of itself."""
    deck = [f"* inverter delay wn={wn} wp={wp} fanout={fanout}", kit.header(CORNER), source_lines(PERIOD_NS)]
    deck.append(inverter("shape", "src", "a", wn, wp))
    deck.append(inverter("drive", "a", "in", wn, wp))
    deck.append(inverter("dut", "in", "out", wn, wp))
    deck.append(inverter("load", "out", "next", wn, wp, m=fanout))
    deck.append(inverter("tail", "next", "last", wn, wp, m=fanout * fanout))
    control = ["set num_threads=1", "option reltol=1e-4 method=gear", "save v(in) v(out)",
               f"tran 1p {2 * PERIOD_NS + 0.5}n"]
    control += crossing_measures("in", "out", PERIOD_NS)
    deck += [".control", *control, ".endc", ".end", ""]
    name = f"delay_inv_{wn}_{wp}_{fanout}"
    log = kit.run("\n".join(deck), RUNS / name)
    tphl, tplh, tfall, trise = measure(log, ["tphl", "tplh", "tfall", "trise"])
    return [wn, wp, fanout, tphl * 1e12, tplh * 1e12, (tphl + tplh) / 2 * 1e12, tfall * 1e12, trise * 1e12]


def starved_stage(edge, index, load_ff):
    """One starved stage with its own mirror, input driver and next-stage load."""
    device = STARVE_DEVICES[edge]
    size = f"w={device['w']}u l={device['l']}u ng=1"
    tag = f"{index}"
    text = inverter(f"drv{tag}", "src", f"in{tag}", SWITCH_N_W, SWITCH_P_W)
    if edge == "n":
        text += (f"x{tag}p out{tag} in{tag} vdd vdd sg13_lv_pmos w={SWITCH_P_W}u l=0.13u ng=1\n"
                 f"x{tag}n out{tag} in{tag} tail{tag} 0 sg13_lv_nmos w={SWITCH_N_W}u l=0.13u ng=1\n"
                 f"x{tag}s tail{tag} bias 0 0 {device['model']} {size}\n")
    else:
        text += (f"x{tag}s tail{tag} bias vdd vdd {device['model']} {size}\n"
                 f"x{tag}p out{tag} in{tag} tail{tag} vdd sg13_lv_pmos w={SWITCH_P_W}u l=0.13u ng=1\n"
                 f"x{tag}n out{tag} in{tag} 0 0 sg13_lv_nmos w={SWITCH_N_W}u l=0.13u ng=1\n")
    text += inverter(f"next{tag}", f"out{tag}", f"after{tag}", SWITCH_N_W, SWITCH_P_W)
    if load_ff > 0:
        text += f"cload{tag} out{tag} 0 {load_ff}f\n"
    return text


def starved_rows(edge, current_ua):
    """Delays of one starved stage type at one current, every load in one deck."""
    device = STARVE_DEVICES[edge]
    size = f"w={device['w']}u l={device['l']}u ng=1"
    # Allow four worst-case delays in each half period
    period = max(PERIOD_NS, 8 * (max(STARVE_LOADS_FF) + 20) * 1e-15 * VDD / (current_ua * 1e-6) * 1e9)
    deck = [f"* starved stage {edge} at {current_ua} uA", kit.header(CORNER), source_lines(period)]
    if edge == "n":
        deck.append(f"iref vdd bias {current_ua}u\nxdiode bias bias 0 0 {device['model']} {size}\n")
    else:
        deck.append(f"iref bias 0 {current_ua}u\nxdiode bias bias vdd vdd {device['model']} {size}\n")
    for index, load in enumerate(STARVE_LOADS_FF):
        deck.append(starved_stage(edge, index, load))
    saves = " ".join(f"v(in{k}) v(out{k})" for k in range(len(STARVE_LOADS_FF)))
    control = ["set num_threads=1", "option reltol=1e-4 method=gear", f"save {saves} v(bias)",
               f"tran 1p {2 * period + 0.5}n"]
    for index in range(len(STARVE_LOADS_FF)):
        control += crossing_measures(f"in{index}", f"out{index}", period, tag=f"_{index}")
    control.append(f"meas tran vbias find v(bias) at={period}n")
    deck += [".control", *control, ".endc", ".end", ""]
    name = f"delay_starved_{edge}_{current_ua}"
    log = kit.run("\n".join(deck), RUNS / name)
    (vbias,) = measure(log, ["vbias"])
    rows = []
    for index, load in enumerate(STARVE_LOADS_FF):
        tphl, tplh, tfall, trise = measure(log, [f"{key}_{index}" for key in ("tphl", "tplh", "tfall", "trise")])
        if edge == "n":
            slow, fast, slope = tphl, tplh, tfall
        else:
            slow, fast, slope = tplh, tphl, trise
        rows.append([edge, device["w"], device["l"], current_ua, load,
                     slow * 1e12, fast * 1e12, slope * 1e12, vbias])
    return rows


def write(path, columns, rows):
    lines = [",".join(columns)]
    for row in rows:
        lines.append(",".join(item if isinstance(item, str) else f"{item:.5g}" for item in row))
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}", flush=True)


def main():
    OUT.mkdir(parents=True, exist_ok=True)

    # Sweep inverter fanout
    inverter_rows = []
    for wn, wp in INVERTER_SIZES:
        for fanout in FANOUTS:
            print(f"inverter wn={wn}u wp={wp}u fanout {fanout}", flush=True)
            inverter_rows.append(inverter_row(wn, wp, fanout))
    write(OUT / "delay_inverter.csv", INVERTER_COLUMNS, inverter_rows)

    # Sweep starving current
    starved = []
    for edge in STARVE_DEVICES:
        for current in STARVE_CURRENTS_UA:
            print(f"starved stage, {edge} edge, {current} uA", flush=True)
            starved += starved_rows(edge, current)
    write(OUT / "delay_starved.csv", STARVED_COLUMNS, starved)

    # Report the FO4 figure
    table = np.array([row for row in inverter_rows if row[2] == 4])
    for row in table:
        print(f"FO4 wn={row[0]:g}u wp={row[1]:g}u: {row[5]:.1f} ps", flush=True)


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"delay_table: {error}", file=sys.stderr)
        sys.exit(1)

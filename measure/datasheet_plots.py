# Datasheet plots

import argparse
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from measure import compliance, eye, prbs, rawfile
from measure.results_page import ResultsError, folder_view, read_figures, read_values

CORNERS = ("tt", "slow", "fast")
COLORS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
WIDTH_IN = 8
DPI = 100
HALF_BIT_NS = 1.6667
EYE_TOLERANCE_PP = 0.01


class PlotError(ValueError):
    """Run data that a plot can't be drawn from."""


def pyplot():
    """Matplotlib without a display."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path, label):
    """Write a figure with the run that made it along its bottom edge."""
    lines = textwrap.wrap(label, 150)
    figure.text(0.005, 0.005, "\n".join(lines), fontsize=7, color="0.3", ha="left", va="bottom")
    footer = (0.04 + 0.13 * len(lines)) / figure.get_figheight()
    figure.tight_layout(rect=(0, footer, 1, 1))
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)", flush=True)


def view_words(folders):
    """The output array's view in a set of run folders."""
    views = {folder_view(folder) for folder in folders}
    if None in views:
        raise PlotError(f"no cells.spice in one of {', '.join(str(folder) for folder in folders)}")
    return "view: " + " and ".join(sorted(views)) + ", other blocks schematic"


def run_eye(raw, bit_ns, first_bit_ns, preamble_bits, node):
    """Light node and its eye from one link run's raw file."""
    vectors = rawfile.read(raw)
    if "time" not in vectors or node.lower() not in vectors:
        raise PlotError(f"{raw} has no time or {node}")
    result = eye.measure(vectors["time"], vectors[node.lower()], prbs.judged(preamble_bits), bit_ns * 1e-9,
                         first_bit_ns * 1e-9)
    return vectors["time"], vectors[node.lower()], result


def link_codes(folder, names=("main_code", "pe_code", "dly_code")):
    """MAIN, PE and DLY codes (and FDLY where asked) of a link run, as printed by the run or else as
    set in its deck."""
    codes = {}
    for log in ("run.log", "post.log", "command.log"):
        if (Path(folder) / log).is_file():
            codes.update({name: value for name, value in read_figures(Path(folder) / log).items() if name in names})
    # a command bench keeps the deck of its transistor link in a folder of its own
    for deck in (Path(folder) / "run.sp", Path(folder) / "link" / "run.sp"):
        if len(codes) == len(names) or not deck.is_file():
            continue
        for line in deck.read_text(errors="replace").splitlines():
            if line.lower().startswith(".param"):
                for name, value in re.findall(r"(\w+)\s*=\s*([0-9.]+)", line):
                    if name in names and name not in codes:
                        codes[name] = float(value)
    if len(codes) < len(names):
        raise PlotError(f"{folder}: no {', '.join(name for name in names if name not in codes)} printed or set")
    return ", ".join(f"{name.split('_')[0].upper()} {codes[name]:.0f}" for name in names)


def signed_off_eyes(run, row):
    """The eye of each corner as the run's value list gives it."""
    return {where: value for name, where, value, _, _ in read_values(Path(run) / "spec" / "values.csv")
            if name == row}


def plot_eyes(run, label, bench, raw_name, bit_ns, first_bit_ns, preamble_bits, row, output,
              codes=("main_code", "pe_code", "dly_code"), mode=""):
    """Eye diagrams of one link bench at each corner, checked against the run's own eye figures."""
    plt = pyplot()
    listed = signed_off_eyes(run, row)
    folders = [Path(run) / "spec" / bench / corner for corner in CORNERS]
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(WIDTH_IN, 2.9), sharey=True)
    for axis, corner, folder in zip(axes, CORNERS, folders):
        print(f"reading {folder / raw_name}", flush=True)
        time, light, result = run_eye(folder / raw_name, bit_ns, first_bit_ns, preamble_bits, "v(light)")

        # Refuse an eye that differs from the one the run judged
        if corner not in listed:
            raise PlotError(f"{run}: values.csv has no {row} at {corner}")
        if abs(result["eye_pct"] - listed[corner]) > EYE_TOLERANCE_PP:
            raise PlotError(f"{bench} at {corner}: the plotted eye is {result['eye_pct']:.3f}% but the run "
                            f"gave {listed[corner]:.3f}%, so the plot's bit timing is not the bench's")
        eye.draw(axis, time, light, bit_ns * 1e-9, result, color=COLORS[corner])
        axis.set_title(f"{corner}: {result['eye_pct']:.2f}%, {result['bit_errors']} bits wrong\n{link_codes(folder, codes)}",
                       fontsize=9)
        if axis is not axes[0]:
            axis.set_ylabel("")
    figure.suptitle(f"{bench}, light node over one PRBS7 period at {1e3 / bit_ns:.0f} Mb/s{mode}", fontsize=10)
    save(figure, output, f"{label}; {bench} at tt, slow, fast; {view_words(folders)}")


def plot_trim(run, label, output):
    """Zero level before and after trim over the mismatch samples and the corners."""
    plt = pyplot()
    bench = Path(run) / "spec" / "trim"
    samples = sorted((folder for folder in bench.glob("tt_sample_*")), key=lambda folder: int(folder.name[10:]))
    folders = samples + [bench / corner for corner in CORNERS]
    if not samples:
        raise PlotError(f"{bench}: no mismatch samples")
    before, after = [], []
    for folder in folders:
        figures = read_figures(folder / "post.log")
        for name in ("untrimmed_error_pct", "zero_error_pct"):
            if name not in figures:
                raise PlotError(f"{folder / 'post.log'}: no {name}")
        before.append(figures["untrimmed_error_pct"])
        after.append(figures["zero_error_pct"])
    names = [folder.name[10:] for folder in samples] + list(CORNERS)
    positions = np.arange(len(names))
    figure, axis = plt.subplots(figsize=(WIDTH_IN, 3.2))
    axis.axhspan(-4, 4, color="0.92", label="specification, within 4%")
    axis.plot(positions, before, "o", color="tab:orange", label="before trim")
    axis.plot(positions, after, "s", color="tab:blue", label="after trim")
    axis.axhline(0, color="0.5", linewidth=0.6)
    axis.axvline(len(samples) - 0.5, color="0.5", linewidth=0.6, linestyle=":")
    axis.set_xticks(positions, names, fontsize=8)
    axis.set_ylabel("zero level error against 1 mA (%)")
    axis.set_xlabel("mismatch sample at tt, then corner")
    axis.set_title("trim, zero level at the nominal code before the search and at the end of the run", fontsize=10)
    axis.legend(fontsize=8, loc="upper left")
    save(figure, output, f"{label}; trim; {view_words(folders)}")


def plot_one_level(run, label, output):
    """One-level current at the compliance benches' two output voltages."""
    plt = pyplot()
    spec = Path(run) / "spec"
    samples = sorted(spec.glob("compliance/tt_sample_*"))
    if not samples:
        raise PlotError(f"{spec / 'compliance'}: no mismatch samples")
    runs = [(folder, "tt mismatch samples" if index == 0 else None, "0.6") for index, folder in enumerate(samples)]
    runs += [(spec / "compliance" / "slow", "slow, code 12", "tab:green"),
             (spec / "compliance" / "tt", "tt, code 12", "tab:blue"),
             (spec / "compliance_full" / "slow", "slow, full codes, trim 31", "tab:purple")]
    volts = np.array([1.0, 0.6])
    figure, (current_axis, change_axis) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.2))
    for folder, name, color in runs:
        try:
            high, low = compliance.read_currents(folder / "one_level.txt")
        except compliance.ComplianceError as error:
            raise PlotError(str(error)) from error
        currents = 1e3 * np.array([high, low])
        change = 100 * (currents / currents[0] - 1)
        width = 0.8 if color == "0.6" else 1.6
        current_axis.plot(volts, currents, "o-", color=color, linewidth=width, markersize=3, label=name)
        change_axis.plot(volts, change, "o-", color=color, linewidth=width, markersize=3, label=name)
    for axis in (current_axis, change_axis):
        axis.set_xlabel("OUT (V)")
        axis.set_xlim(1.05, 0.55)
    current_axis.set_ylabel("one-level current (mA)")
    change_axis.set_ylabel("change from OUT at 1.0 V (%)")
    change_axis.set_title("the specification allows 5% either way", fontsize=9)
    change_axis.axhline(0, color="0.5", linewidth=0.6)
    current_axis.legend(fontsize=7)
    figure.suptitle("compliance and compliance_full, one level at the two operating points each bench reads",
                    fontsize=10)
    save(figure, output, f"{label}; {view_words([folder for folder, _, _ in runs])}")


def read_loop_gain(path):
    """Frequency, magnitude and phase of the loop gain that the stability bench writes."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no loop gain file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "loop_db", "loop_ph"]:
        raise PlotError(f"{path}: the header is not frequency, loop_db and loop_ph")
    try:
        data = np.array([[float(item) for item in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PlotError(f"{path}: unreadable number") from error
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        raise PlotError(f"{path}: fewer than ten points of three columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: values that are not finite or frequencies that do not rise")
    return data[:, 0], data[:, 1], data[:, 2]


def plot_loop_gain(run, label, corner, output):
    """Regulator loop gain with OUT at 0.6 V and 2.0 V."""
    plt = pyplot()
    folders = [Path(run) / "spec" / "stability" / f"{corner}_vout_{vout}" for vout in ("0.6", "2.0")]
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, figsize=(WIDTH_IN, 4.6), sharex=True)
    for folder, color in zip(folders, ("tab:blue", "tab:orange")):
        frequency, magnitude, phase = read_loop_gain(folder / "loop_gain.txt")
        figures = read_figures(folder / "run.log")
        if "pm_deg" not in figures or "ugf_mhz" not in figures:
            raise PlotError(f"{folder / 'run.log'}: no pm_deg or ugf_mhz")
        vout = folder.name.rsplit("_", 1)[1]
        name = f"OUT {vout} V: {figures['ugf_mhz']:.1f} MHz, {figures['pm_deg']:.1f} deg margin"
        magnitude_axis.semilogx(frequency, magnitude, color=color, label=name)
        phase_axis.semilogx(frequency, phase, color=color)
    magnitude_axis.axhline(0, color="0.5", linewidth=0.6)
    phase_axis.axhline(-180, color="0.5", linewidth=0.6)
    magnitude_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    magnitude_axis.legend(fontsize=8)
    magnitude_axis.set_title(f"stability, zero-level regulator loop broken at ZG, {corner}", fontsize=10)
    save(figure, output, f"{label}; stability; {view_words(folders)}")


def window_runs(run, label, extra_runs, extra_labels, prefix="win_ns"):
    """Window against its code for each corner and the tt samples, with the run each came from;
    prefix win_ns reads WIN against DLY, fwin_ns FWIN against FDLY."""
    curves = {}
    for folder, name in [(run, label)] + list(zip(extra_runs, extra_labels)):
        bench = Path(folder) / "spec" / "pulse_gen"
        if not bench.is_dir():
            raise PlotError(f"{bench}: no pulse_gen runs")
        for entry in sorted(bench.iterdir()):
            if entry.name in curves or not (entry.name in CORNERS or entry.name.startswith("tt_sample_")):
                continue
            figures = read_figures(entry / "run.log")
            missing = [code for code in range(8) if f"{prefix}_{code}" not in figures]
            if missing:
                what = "window at DLY" if prefix == "win_ns" else "falling window at FDLY"
                raise PlotError(f"{entry / 'run.log'}: no {what} {missing}")
            curves[entry.name] = ([figures[f"{prefix}_{code}"] for code in range(8)], name)
    absent = [corner for corner in CORNERS if corner not in curves]
    if absent:
        raise PlotError(f"no pulse_gen run at {', '.join(absent)}")
    return curves


def plot_window(run, label, extra_runs, extra_labels, output):
    """Window WIN against DLY and falling window FWIN against FDLY at each corner."""
    plt = pyplot()
    codes = np.arange(8)
    figure, axes = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.4), sharey=True)
    sources = {}
    for axis, prefix, code_name, title in ((axes[0], "win_ns", "DLY", "WIN after a rising D"),
                                           (axes[1], "fwin_ns", "FDLY", "FWIN after a falling D")):
        curves = window_runs(run, label, extra_runs, extra_labels, prefix)
        samples = [name for name in curves if name.startswith("tt_sample_")]
        for index, name in enumerate(samples):
            axis.plot(codes, curves[name][0], color="0.7", linewidth=0.7,
                      label="tt mismatch samples" if index == 0 else None)
        for corner in CORNERS:
            axis.plot(codes, curves[corner][0], "o-", color=COLORS[corner], markersize=4, label=corner)
        axis.axhline(HALF_BIT_NS, color="0.3", linestyle="--", linewidth=0.8, label="half a bit at 300 Mb/s")
        axis.set_xlabel(f"{code_name} code")
        axis.set_title(title, fontsize=9)
        for name, (_, source) in curves.items():
            sources.setdefault(source, set()).add("samples" if name.startswith("tt_sample_") else name)
    axes[0].set_ylabel("window (ns)")
    axes[0].legend(fontsize=8)
    figure.suptitle("pulse_gen, both windows against their codes, predriver as load", fontsize=10)
    footer = "; ".join(f"{', '.join(sorted(names))}: {source}" for source, names in sources.items())
    folders = [Path(folder) / "spec" / "pulse_gen" for folder in [run] + list(extra_runs)]
    views = {folder_view(entry) for folder in folders for entry in folder.iterdir()}
    save(figure, output, f"{footer}; view: {' and '.join(sorted(view for view in views if view))}")


def read_sweep(path):
    """Model eyes at 300 Mb/s with FALL low by PE and DLY code from a link300 run's model_sweep.csv."""
    import csv
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no model sweep")
    grid = np.full((16, 8), np.nan)
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            if line.get("speed") == "300" and line.get("fall", "0") == "0":
                grid[int(line["pe_code"]), int(line["dly_code"])] = float(line["eye_pct"])
    if np.isnan(grid).any():
        raise PlotError(f"{path}: the 300 Mb/s sweep does not cover every PE and DLY code")
    return grid


def plot_model_sweep(run, label, output):
    """Model eye at 300 Mb/s against PE and DLY at each corner, with the picked codes and the transistors' eye."""
    plt = pyplot()
    folders = [Path(run) / "spec" / "link300" / corner for corner in CORNERS]
    figure, panels = plt.subplots(1, len(CORNERS) + 1, figsize=(WIDTH_IN, 3.4),
                                  gridspec_kw={"width_ratios": [1] * len(CORNERS) + [0.06]})
    axes, bar = panels[:-1], panels[-1]
    for axis, corner, folder in zip(axes, CORNERS, folders):
        grid = read_sweep(folder / "model_sweep.csv")
        figures = read_figures(folder / "command.log")
        missing = [name for name in ("pe_code", "dly_code", "model_eye_pct", "eye_pct") if name not in figures]
        if missing:
            raise PlotError(f"{folder / 'command.log'}: no {', '.join(missing)}")
        image = axis.imshow(grid, origin="lower", aspect="auto", cmap="viridis", vmin=50, vmax=80,
                            extent=(-0.5, 7.5, -0.5, 15.5))
        contours = axis.contour(np.arange(8), np.arange(16), grid, levels=[65, 70], colors="white", linewidths=0.8)
        axis.clabel(contours, fmt="%.0f%%", fontsize=7)
        axis.plot(figures["dly_code"], figures["pe_code"], marker="x", color="red", markersize=9, mew=2)
        axis.set_title(f"{corner}: model {figures['model_eye_pct']:.1f}% at PE {figures['pe_code']:.0f}, "
                       f"DLY {figures['dly_code']:.0f}\ntransistors {figures['eye_pct']:.1f}% at the same codes",
                       fontsize=8)
        axis.set_xlabel("DLY code")
        axis.set_xticks(range(8))
        axis.set_yticks(range(0, 16, 3))
        if axis is not axes[0]:
            axis.set_yticklabels([])
    axes[0].set_ylabel("PE code")
    figure.colorbar(image, cax=bar, label="model eye at 300 Mb/s (%)")
    save(figure, output, f"{label}; link300 at tt, slow, fast; model fitted at each corner, main code 12; "
                         f"{view_words(folders)}")


def read_fall_sweep(path):
    """Model eyes at 300 Mb/s with FALL high from a link300_fall run's model_sweep.csv: the PE and DLY
    grid at the FDLY code of the sweep's second stage, that code, and the eye against FDLY at each
    PE and DLY pair that the first and third stages swept."""
    import csv
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no model sweep")
    points = {}
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            if line.get("speed") == "300" and line.get("fall") == "1":
                points[(int(line["pe_code"]), int(line["dly_code"]), int(line["fdly_code"]))] = float(line["eye_pct"])
    if not points:
        raise PlotError(f"{path}: no FALL high sweep")
    counts = {}
    for _, _, fdly in points:
        counts[fdly] = counts.get(fdly, 0) + 1
    grid_fdly = max(counts, key=counts.get)
    grid = np.full((16, 8), np.nan)
    for (pe, dly, fdly), value in points.items():
        if fdly == grid_fdly:
            grid[pe, dly] = value
    if np.isnan(grid).any():
        raise PlotError(f"{path}: the FALL high sweep does not cover every PE and DLY code at FDLY {grid_fdly}")
    lines = {}
    for (pe, dly, fdly), value in points.items():
        lines.setdefault((pe, dly), {})[fdly] = value
    lines = {pair: curve for pair, curve in lines.items() if len(curve) == 8}
    return grid, grid_fdly, lines


def plot_model_sweep_fall(run, label, output):
    """Model eye at 300 Mb/s with FALL high against PE and DLY at each corner, and against FDLY."""
    plt = pyplot()
    folders = [Path(run) / "spec" / "link300_fall" / corner for corner in CORNERS]
    figure, panels = plt.subplots(2, len(CORNERS) + 1, figsize=(WIDTH_IN, 6.0),
                                  gridspec_kw={"width_ratios": [1] * len(CORNERS) + [0.06],
                                               "height_ratios": [1.4, 1]})
    axes, bar = panels[0][:-1], panels[0][-1]
    panels[1][-1].axis("off")
    for axis, line_axis, corner, folder in zip(axes, panels[1][:-1], CORNERS, folders):
        grid, grid_fdly, lines = read_fall_sweep(folder / "model_sweep.csv")
        figures = read_figures(folder / "command.log")
        names = ("pe_code", "dly_code", "fdly_code", "model_eye_pct", "eye_pct")
        missing = [name for name in names if name not in figures]
        if missing:
            raise PlotError(f"{folder / 'command.log'}: no {', '.join(missing)}")
        image = axis.imshow(grid, origin="lower", aspect="auto", cmap="viridis", vmin=50, vmax=85,
                            extent=(-0.5, 7.5, -0.5, 15.5))
        contours = axis.contour(np.arange(8), np.arange(16), grid, levels=[70, 76], colors="white", linewidths=0.8)
        axis.clabel(contours, fmt="%.0f%%", fontsize=7)
        if figures["fdly_code"] == grid_fdly:
            axis.plot(figures["dly_code"], figures["pe_code"], marker="x", color="red", markersize=9, mew=2)
        axis.set_title(f"{corner}: model {figures['model_eye_pct']:.1f}% at\nPE {figures['pe_code']:.0f}, "
                       f"DLY {figures['dly_code']:.0f}, FDLY {figures['fdly_code']:.0f};\n"
                       f"transistors {figures['eye_pct']:.1f}%; grid at FDLY {grid_fdly}", fontsize=8)
        axis.set_xlabel("DLY code")
        axis.set_xticks(range(8))
        axis.set_yticks(range(0, 16, 3))
        if axis is not axes[0]:
            axis.set_yticklabels([])
        for (pe, dly), curve in sorted(lines.items()):
            line_axis.plot(range(8), [curve[code] for code in range(8)], "o-", markersize=3,
                           label=f"PE {pe}, DLY {dly}")
        line_axis.set_xlabel("FDLY code")
        line_axis.set_xticks(range(8))
        line_axis.legend(fontsize=7)
    axes[0].set_ylabel("PE code")
    panels[1][0].set_ylabel("model eye (%)")
    figure.colorbar(image, cax=bar, label="model eye, FALL high (%)")
    save(figure, output, f"{label}; link300_fall at tt, slow, fast; model fitted at each corner, main code 12, "
                         f"FALL high; {view_words(folders)}")


def plot_core_current(run, label, output):
    """Core current at 300 Mb/s with FALL low and high and at 50 Mb/s, by corner, as each link run
    printed it (the rows hold it at tt only)."""
    plt = pyplot()
    bars = (("link300", "command.log", "300 Mb/s, FALL low (link300)"),
            ("link300_fall", "command.log", "300 Mb/s, FALL high (link300_fall)"),
            ("link50", "run.log", "50 Mb/s (link50)"))
    figure, axis = plt.subplots(figsize=(WIDTH_IN, 3.0))
    width = 0.8 / len(bars)
    for index, (bench, log, name) in enumerate(bars):
        heights = []
        for corner in CORNERS:
            figures = read_figures(Path(run) / "spec" / bench / corner / log)
            if "core_current_ma" not in figures:
                raise PlotError(f"{Path(run) / 'spec' / bench / corner / log}: no core_current_ma")
            heights.append(figures["core_current_ma"])
        places = np.arange(len(CORNERS)) + (index - (len(bars) - 1) / 2) * width
        axis.bar(places, heights, width, label=name)
        for place, height in zip(places, heights):
            axis.text(place, height, f"{height:.2f}", ha="center", va="bottom", fontsize=7)
    axis.set_xticks(range(len(CORNERS)))
    axis.set_xticklabels(CORNERS)
    axis.set_ylabel("core current from VDD (mA)")
    axis.set_title("Core current on PRBS7 at the picked codes, 50 Mb/s at MAIN 12", fontsize=10)
    axis.legend(fontsize=8)
    save(figure, output, f"{label}; link300, link300_fall and link50 at tt, slow, fast")


def main():
    parser = argparse.ArgumentParser(description="Plots of the datasheet from a sign-off run's folder")
    parser.add_argument("run", help="the sign-off run's folder, which holds spec/")
    parser.add_argument("--label", required=True, help="the command that made the run")
    parser.add_argument("--output-dir", required=True)
    parser.add_argument("--stability", help="a run folder with the stability bench's loop gain, if not the run's")
    parser.add_argument("--stability-label", help="the command that made the --stability folder")
    parser.add_argument("--stability-corner", default="tt")
    parser.add_argument("--window", action="append", default=[], help="a run folder with more pulse_gen corners")
    parser.add_argument("--window-label", action="append", default=[], help="the command of each --window")
    parser.add_argument("--link300-raw", default="link/link.raw", help="the raw file's name in each link300 run")
    parser.add_argument("--link300-bit-ns", type=float, default=3.3333)
    parser.add_argument("--link300-first-bit-ns", type=float, default=4760)
    parser.add_argument("--link300-preamble-bits", type=int, default=18)
    parser.add_argument("--link50-raw", default="link.raw", help="the raw file's name in each link50 run")
    parser.add_argument("--link50-bit-ns", type=float, default=20)
    parser.add_argument("--link50-first-bit-ns", type=float, default=5020)
    parser.add_argument("--link50-preamble-bits", type=int, default=16)
    arguments = parser.parse_args()

    output = Path(arguments.output_dir)
    output.mkdir(parents=True, exist_ok=True)
    stability = arguments.stability or arguments.run
    stability_label = arguments.stability_label or arguments.label
    try:
        if len(arguments.window) != len(arguments.window_label):
            raise PlotError("give one --window-label for each --window")
        print("drawing the 300 Mb/s eyes", flush=True)
        plot_eyes(arguments.run, arguments.label, "link300", arguments.link300_raw, arguments.link300_bit_ns,
                  arguments.link300_first_bit_ns, arguments.link300_preamble_bits, "eye_300", output / "eye_300.png")
        print("drawing the 300 Mb/s eyes with FALL high", flush=True)
        plot_eyes(arguments.run, arguments.label, "link300_fall", arguments.link300_raw, arguments.link300_bit_ns,
                  arguments.link300_first_bit_ns, arguments.link300_preamble_bits, "eye_300_fall",
                  output / "eye_300_fall.png", codes=("main_code", "pe_code", "dly_code", "fdly_code"),
                  mode=", FALL high")
        print("drawing the 50 Mb/s eyes", flush=True)
        plot_eyes(arguments.run, arguments.label, "link50", arguments.link50_raw, arguments.link50_bit_ns,
                  arguments.link50_first_bit_ns, arguments.link50_preamble_bits, "eye_50", output / "eye_50.png")
        print("drawing the trim spread", flush=True)
        plot_trim(arguments.run, arguments.label, output / "trim.png")
        print("drawing the one level", flush=True)
        plot_one_level(arguments.run, arguments.label, output / "one_level.png")
        print("drawing the loop gain", flush=True)
        plot_loop_gain(stability, stability_label, arguments.stability_corner, output / "loop_gain.png")
        print("drawing the model's code sweep", flush=True)
        plot_model_sweep(arguments.run, arguments.label, output / "model_sweep.png")
        print("drawing the model's FALL high sweep", flush=True)
        plot_model_sweep_fall(arguments.run, arguments.label, output / "model_sweep_fall.png")
        print("drawing the core current", flush=True)
        plot_core_current(arguments.run, arguments.label, output / "core_current.png")
        print("drawing the window", flush=True)
        plot_window(arguments.run, arguments.label, arguments.window, arguments.window_label, output / "window.png")
    except (PlotError, ResultsError, rawfile.RawFileError, eye.EyeError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

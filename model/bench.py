# Block runs, model runs and transistor links of the model's command benches

import concurrent.futures
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import eye, prbs, rawfile
from model import fit, sweep

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                   r"^\s*\.?meas\w*\s+\S+\s+\S+.*failed!|^Undefined parameter|Unable to open input file|"
                   r"is not a valid .* line, ignored|no such command|is out of bounds")
INCLUDE = re.compile(r"(?i)^\.include\s+['\"]?\$ROOT/([^'\"\s]+)")
COSIM = re.compile(r'(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)(")')
PORTS = re.compile(r"(?ims)^\.subckt\s+led_driver\s+((?:[^\n]*)(?:\n\+[^\n]*)*)")
WORKERS = 2

BLOCKS = {
    "compliance": "benches/compliance.sp",
    "pulse_gen": "benches/pulse_gen.sp",
    "model_edges": "benches/model_edges.sp",
    "trim": "benches/trim.sp",
}
TRIM_SETTLE = ["--node", "i(lbond)", "--enable-us", "0.2", "--untrimmed-us", "1.9"]
LINK_BIT_S, LINK_FIRST_BIT_S, LINK_PREAMBLE, LINK_DATA_START_S = 3.3333e-9, 4760e-9, 18, 4700e-9
IDLE_S = 100e-9
CAUGHT = (fit.FitError, eye.EyeError, rawfile.RawFileError, KeyError, OSError, ValueError)


class RunError(RuntimeError):
    """A simulation that failed or printed an error."""


class Corner:
    """The corner of this command run, from the variables that signoff sets."""

    def __init__(self):
        self.base = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.values = {"temp": float(os.environ["SIGNOFF_TEMP"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
                       "vddh": float(os.environ["SIGNOFF_VDDH"])}

    def describe(self):
        print(f"corner {self.name}: {self.values['vdd']} V, VDDH {self.values['vddh']} V, {self.values['temp']} C",
              flush=True)


def expand(path, folder, seen=()):
    """Deck lines with the project's own includes read in, $ROOT filled and co-simulated logic linked here."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            included = ROOT / match[1]
            if included in seen:
                raise RunError(f"{included} includes itself")
            lines += [text for text in expand(included, folder, (*seen, path)) if text.strip().lower() != ".end"]
            continue
        cosim = COSIM.search(line)
        if cosim:
            # ngspice lowers the case of this path, so the logic is linked under a lower-case name
            target = ROOT / cosim[2]
            link = folder / Path(cosim[2]).name.lower()
            link.unlink(missing_ok=True)
            link.symlink_to(target)
            line = COSIM.sub(lambda found: f"{found[1]}./{link.name}{found[3]}", line)
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def compose(deck, folder, header, netlist, changes=""):
    """The deck of one run: corner header, cells, the deck's body, its changed parameters and the corner's."""
    body = expand(ROOT / deck, folder)[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    corner_params = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    return "\n".join([f"* {deck} in the model's block runs", f'.include "{header}"', f'.include "{netlist}"',
                      *body, changes, *corner_params, ".end"]) + "\n"


def driver_ports():
    """Port names of the led_driver subcircuit."""
    found = PORTS.search((ROOT / "circuits/led_driver.sp").read_text())
    if not found:
        raise RunError("circuits/led_driver.sp has no led_driver subcircuit")
    return [port.upper() for port in found[1].replace("\n+", " ").split()]


def run_ngspice(folder, text, minutes):
    """Run one deck in its folder and return what it printed; any error fails it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{folder}: ngspice ran over {minutes} minutes") from error
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    found = ERROR.search(output)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit status {done.returncode}"
        raise RunError(f"{folder}/run.log: {reason}")
    return output


def run_block(name, corner, changes=""):
    """One block deck at this corner with its changed parameters, and the figures it printed."""
    folder = corner.base / "blocks" / name
    folder.mkdir(parents=True, exist_ok=True)
    print(f"running the {name} block", flush=True)
    output = run_ngspice(folder, compose(BLOCKS[name], folder, corner.header, corner.netlist, changes), 10)
    figures = fit.read_figures(output)
    if name == "trim":
        done = subprocess.run([sys.executable, "-m", "measure.settle", str(folder / "trim.raw"), *TRIM_SETTLE],
                              cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        (folder / "settle.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise RunError(f"{folder}/settle.log: the settling measurement failed")
        figures |= fit.read_figures(done.stdout)
    print(f"finished the {name} block", flush=True)
    return name, figures


def run_blocks(corner, names, changes=None):
    """The named block decks, two at a time, and their figures by block."""
    changes = changes or {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = [pool.submit(run_block, name, corner, changes.get(name, "")) for name in names]
        return dict(run.result() for run in runs)


def compile_model(folder):
    """The model compiled by OpenVAF into this run's folder."""
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "led_driver.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/led_driver.va"), "-o", str(target)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or not target.is_file():
        raise RunError(f"OpenVAF failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return target


def fit_model(corner, falling=False):
    """Block runs at this corner, the model fitted from them and compiled, and its parameters."""
    # skip the falling line's sweep where the model keeps FALL low
    changes = {} if falling else {"pulse_gen": ".param fall_sweep=0"}
    figures = run_blocks(corner, BLOCKS, changes)
    parameters = fit.fit(figures["compliance"], figures["pulse_gen"], figures["model_edges"], figures["trim"],
                         fit.led_parameters(ROOT / "benches/led.sp"), falling=falling)
    (corner.base / "model_parameters.sp").write_text(fit.param_lines(parameters))
    return parameters, compile_model(corner.base / "model")


def run_models(corner, parameters, osdi, jobs):
    """Model links, each job one deck of runs at one speed, two decks at a time, and their eyes by key."""
    folder = corner.base / "model"
    stimuli = {sweep.FAST: folder / "prbs7_300.sp", sweep.SLOW: folder / "prbs7_50.sp"}

    def one(job):
        name, runs, speed = job
        text = sweep.deck(ROOT, parameters, corner.values, runs, speed, stimuli[speed])
        text = text.replace(".control\n", f".control\npre_osdi {osdi}\n", 1)
        print(f"running {len(runs)} model links ({name})", flush=True)
        run_ngspice(folder / name, text, 10)
        return {key: sweep.light_eye(folder / name / f"{run}.txt", speed) for run, _, key in runs}

    for speed in {job[2] for job in jobs}:
        sweep.stimulus(stimuli[speed], speed)
    eyes = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for result in pool.map(one, [job for job in jobs if job[1]]):
            eyes |= result
    return eyes


def halves(name, runs, speed):
    """A list of model runs as two decks, so that both workers share it."""
    middle = (len(runs) + 1) // 2
    return [(f"{name}_a", runs[:middle], speed), (f"{name}_b", runs[middle:], speed)]


def write_sweep(path, fast=None, slow=None, falling=None):
    """Model eyes of a sweep, one row a run."""
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["speed", "main_code", "pe_code", "dly_code", "fall", "fdly_code", "eye_pct", "step_v"])
        for (pe, dly), result in sorted((fast or {}).items()):
            writer.writerow([300, sweep.NOMINAL_MAIN, pe, dly, 0, "", f"{result['eye_pct']:.3f}", f"{result['step']:.5g}"])
        for (pe, dly, fdly), result in sorted((falling or {}).items()):
            writer.writerow([300, sweep.NOMINAL_MAIN, pe, dly, 1, fdly, f"{result['eye_pct']:.3f}", f"{result['step']:.5g}"])
        for main, result in sorted((slow or {}).items()):
            writer.writerow([50, main, 0, "", 0, "", f"{result['eye_pct']:.3f}", f"{result['step']:.5g}"])


def transistor_link(corner, name, deck, changes, bit_s, first_bit_s, preamble, data_start_s, minutes=30):
    """The whole driver at the given codes, its eye from the light node, its printed figures and its
    output current: settled one and zero levels, the zero level just before the data start and the
    mean over the judged period."""
    folder = corner.base / name
    folder.mkdir(parents=True, exist_ok=True)
    output = run_ngspice(folder, compose(deck, folder, corner.header, corner.netlist, changes), minutes)
    figures = fit.read_figures(output)
    if "core_current_ma" not in figures:
        raise RunError(f"{folder}/run.log: no core current")
    vectors = rawfile.read(folder / "link.raw")
    for node in ("time", "v(light)", "i(lbond)"):
        if node not in vectors:
            raise RunError(f"{folder}/link.raw has no {node}")
    bits = prbs.judged(preamble)
    result = eye.measure(vectors["time"], vectors["v(light)"], bits, bit_s, first_bit_s)
    one, zero = eye.settled_current(vectors["time"], vectors["i(lbond)"], bits, bit_s, result["start_s"])
    idle = eye.mean_current(vectors["time"], vectors["i(lbond)"], data_start_s - IDLE_S, data_start_s)
    mean = eye.mean_current(vectors["time"], vectors["i(lbond)"], first_bit_s, first_bit_s + len(bits) * bit_s)
    return result, figures, {"one": one, "zero": zero, "idle": idle, "mean": mean}


def print_link(result, figures, levels):
    """The transistor link's figures."""
    print(f"eye_pct = {result['eye_pct']:.3f}")
    print(f"bit_errors = {result['bit_errors']}")
    print(f"eye_phase_ui = {result['phase_ui']:.3f}")
    print(f"latency_bits = {result['latency_bits']}")
    print(f"one_level_ma = {1e3 * levels['one']:.4f}")
    print(f"zero_level_ma = {1e3 * levels['zero']:.4f}")
    print(f"idle_zero_ma = {1e3 * levels['idle']:.4f}")
    print(f"zero_shift_idle_pct = {100 * (levels['zero'] / levels['idle'] - 1):.3f}")
    for name in ("core_current_ma", "ready_us", "time_points"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")


def main(body):
    """Run one command bench and exit non-zero on any failure."""
    try:
        sys.exit(body(Corner()))
    except (RunError, *CAUGHT) as error:
        print(f"{Path(sys.argv[0]).stem} failed: {error}", file=sys.stderr)
        sys.exit(1)

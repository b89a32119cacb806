# Link at 300 Mb/s at the codes that the model picks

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
                   r"is not a valid .* line, ignored|no such command")
INCLUDE = re.compile(r"(?i)^\.include\s+['\"]?\$ROOT/([^'\"\s]+)")
COSIM = re.compile(r'(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)(")')
WORKERS = 2

BLOCKS = {
    "compliance": "benches/compliance.sp",
    "pulse_gen": "benches/pulse_gen.sp",
    "model_edges": "benches/model_edges.sp",
    "trim": "benches/trim.sp",
}
LINK_DECK = "benches/link300.sp"
TRIM_SETTLE = ["--node", "i(lbond)", "--enable-us", "0.2", "--untrimmed-us", "1.9"]
LINK_BIT_S, LINK_FIRST_BIT_S, LINK_PREAMBLE = 3.3333e-9, 4760e-9, 18


class RunError(RuntimeError):
    """A simulation that failed or printed an error."""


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


def run_block(name, deck, base, header, netlist):
    """One block deck at this corner, and the figures it printed."""
    folder = base / "blocks" / name
    folder.mkdir(parents=True, exist_ok=True)
    print(f"running the {name} block", flush=True)
    output = run_ngspice(folder, compose(deck, folder, header, netlist), 10)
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


def compile_model(folder):
    """The model compiled by OpenVAF into this run's folder."""
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "led_driver.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/led_driver.va"), "-o", str(target)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or not target.is_file():
        raise RunError(f"OpenVAF failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return target


def sweep_model(base, parameters, corner, osdi):
    """Model eyes at every PE and DLY code at 300 Mb/s and every main code at 50 Mb/s."""
    folder = base / "model"
    sweep.stimulus(folder / "prbs7_300.sp", sweep.FAST)
    sweep.stimulus(folder / "prbs7_50.sp", sweep.SLOW)
    fast = sweep.fast_runs(parameters)
    jobs = [("fast_a", fast[: len(fast) // 2], sweep.FAST, "prbs7_300.sp"),
            ("fast_b", fast[len(fast) // 2:], sweep.FAST, "prbs7_300.sp"),
            ("slow", sweep.slow_runs(parameters), sweep.SLOW, "prbs7_50.sp")]

    def one(job):
        name, runs, speed, stimulus = job
        text = sweep.deck(ROOT, parameters, corner, runs, speed, folder / stimulus)
        text = text.replace(".control\n", f".control\npre_osdi {osdi}\n", 1)
        print(f"running {len(runs)} model links ({name})", flush=True)
        run_ngspice(folder / name, text, 10)
        return name

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(one, jobs))
    eyes = {"fast": {}, "slow": {}}
    for name, runs, speed, _ in jobs:
        for run, _, key in runs:
            eyes["fast" if speed is sweep.FAST else "slow"][key] = sweep.light_eye(folder / name / f"{run}.txt", speed)
    with (base / "model_sweep.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["speed", "main_code", "pe_code", "dly_code", "eye_pct", "step_v"])
        for (pe, dly), result in sorted(eyes["fast"].items()):
            writer.writerow([300, sweep.NOMINAL_MAIN, pe, dly, f"{result['eye_pct']:.3f}", f"{result['step']:.5g}"])
        for main, result in sorted(eyes["slow"].items()):
            writer.writerow([50, main, 0, "", f"{result['eye_pct']:.3f}", f"{result['step']:.5g}"])
    return eyes


def transistor_link(base, header, netlist, pe_code, dly_code):
    """The whole driver at 300 Mb/s at the picked codes, and its eye from the light node."""
    folder = base / "link"
    folder.mkdir(parents=True, exist_ok=True)
    print(f"running the transistor link at PE {pe_code} and DLY {dly_code}", flush=True)
    changes = f".param pe_code={pe_code} dly_code={dly_code}"
    output = run_ngspice(folder, compose(LINK_DECK, folder, header, netlist, changes), 20)
    figures = fit.read_figures(output)
    if "core_current_ma" not in figures:
        raise RunError(f"{folder}/run.log: no core current")
    vectors = rawfile.read(folder / "link.raw")
    for node in ("time", "v(light)", "i(lbond)"):
        if node not in vectors:
            raise RunError(f"{folder}/link.raw has no {node}")
    bits = prbs.judged(LINK_PREAMBLE)
    result = eye.measure(vectors["time"], vectors["v(light)"], bits, LINK_BIT_S, LINK_FIRST_BIT_S)
    one, zero = eye.settled_current(vectors["time"], vectors["i(lbond)"], bits, LINK_BIT_S, result["start_s"])
    return result, figures, one, zero


def main():
    base = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = {"temp": float(os.environ["SIGNOFF_TEMP"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
              "vddh": float(os.environ["SIGNOFF_VDDH"])}
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '')}: {corner['vdd']} V, VDDH {corner['vddh']} V, {corner['temp']} C")

    # run the blocks that the model is fitted from
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = [pool.submit(run_block, name, deck, base, header, netlist) for name, deck in BLOCKS.items()]
        figures = dict(run.result() for run in runs)

    # fit the model
    parameters = fit.fit(figures["compliance"], figures["pulse_gen"], figures["model_edges"], figures["trim"],
                         fit.led_parameters(ROOT / "benches/led.sp"))
    (base / "model_parameters.sp").write_text(fit.param_lines(parameters))
    osdi = compile_model(base / "model")

    # sweep the codes and pick them
    eyes = sweep_model(base, parameters, corner, osdi)
    for (pe, dly), result in sorted(eyes["fast"].items()):
        print(f"model eye {result['eye_pct']:.2f}% at 300 Mb/s, PE {pe}, DLY {dly}")
    for main, result in sorted(eyes["slow"].items()):
        print(f"model eye {result['eye_pct']:.2f}% at 50 Mb/s, main {main}, opening {1e3 * result['step'] * result['eye_pct'] / 100:.1f} mV")
    # keep the window about half a bit, as the pulse generator is specified, where a code gives that
    half_bit = sweep.half_bit_codes(parameters)
    print(f"DLY codes within 10% of half a bit: {', '.join(map(str, half_bit)) or 'none, so every code'}")
    pe_code, dly_code = sweep.pick_fast(eyes["fast"], half_bit)
    picked = eyes["fast"][(pe_code, dly_code)]
    main_code_50 = sweep.pick_slow(eyes["slow"], picked["eye_pct"] / 100 * picked["step"])

    # run the transistors at the picked codes
    result, link_figures, one, zero = transistor_link(base, header, netlist, pe_code, dly_code)

    print(f"eye_pct = {result['eye_pct']:.3f}")
    print(f"bit_errors = {result['bit_errors']}")
    print(f"eye_phase_ui = {result['phase_ui']:.3f}")
    print(f"latency_bits = {result['latency_bits']}")
    print(f"one_level_ma = {1e3 * one:.4f}")
    print(f"zero_level_ma = {1e3 * zero:.4f}")
    for name in ("core_current_ma", "ready_us", "time_points"):
        if name in link_figures:
            print(f"{name} = {link_figures[name]:.6g}")
    print(f"pe_code = {pe_code}")
    print(f"dly_code = {dly_code}")
    print(f"main_code_50 = {main_code_50}")
    print(f"model_eye_pct = {picked['eye_pct']:.3f}")
    print(f"model_error_pp = {abs(result['eye_pct'] - picked['eye_pct']):.3f}")
    print(f"model_eye_50_pct = {eyes['slow'][main_code_50]['eye_pct']:.3f}")
    print(f"model_zero_ma = {1e3 * parameters['i_zero']:.4f}")
    print(f"model_main_unit_ma = {1e3 * parameters['main_unit']:.4f}")
    print(f"model_pe_unit_ma = {1e3 * parameters['pe_unit']:.4f}")
    print(f"model_rise_ps = {1e12 * parameters['rise_20_80']:.1f}")
    print(f"model_fall_ps = {1e12 * parameters['fall_80_20']:.1f}")
    print(f"model_path_tau_ps = {1e12 * parameters['path_tau']:.1f}")
    print(f"model_path_threshold = {parameters['path_threshold']:.4f}")
    print(f"model_c_out_pf = {1e12 * parameters['c_out']:.3f}")
    print(f"model_window_ns = {1e9 * parameters[f'window_{dly_code}']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, fit.FitError, eye.EyeError, rawfile.RawFileError, KeyError, OSError) as error:
        print(f"link300 failed: {error}", file=sys.stderr)
        sys.exit(1)

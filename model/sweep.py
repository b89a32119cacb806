# Eye of the model against the codes

import math
from pathlib import Path

import numpy as np

from measure import eye, prbs
from model.fit import DLY_CODES, FDLY_CODES

PE_CODES = range(16)
MAIN_CODES = range(1, 16)
NOMINAL_MAIN = 12


class Speed:
    """Bit time, preamble and run length of one link speed, with the data starting at start_s.

    A model run steps at most max_step_s, or at its 20 ps output step where none is given."""

    def __init__(self, bit_s, edge_s, bits, preamble, start_s=20e-9, max_step_s=None):
        self.bit_s, self.edge_s, self.bits, self.preamble, self.start_s = bit_s, edge_s, bits, preamble, start_s
        self.max_step_s = max_step_s

    @property
    def first_bit_s(self):
        return self.start_s + self.preamble * self.bit_s

    @property
    def stop_s(self):
        return self.start_s + (self.preamble + 133) * self.bit_s


FAST = Speed(3.3333e-9, 0.1e-9, 151, 18)
# A 100 ps step moved the 50 Mb/s model eye by at most 0.001 points against the 20 ps output step
# and took a fifth of the points.
SLOW = Speed(20e-9, 0.5e-9, 149, 16, max_step_s=100e-12)


def stimulus(path, speed):
    """PRBS7 data of the model deck, true and complement, as the link benches take them."""
    return prbs.write(path, prbs.prbs7(speed.bits), speed.bit_s * 1e9, speed.edge_s * 1e9, speed.start_s * 1e9)


def deck(root, parameters, corner, runs, speed, stimulus_path):
    """A deck that runs the model link once for each set of parameter changes and writes the light node."""
    lines = ["* Model code sweep", f".temp {corner['temp']}",
             f".param vdd={corner['vdd']} vddh={corner['vddh']} speed=1 main_code={NOMINAL_MAIN} pe_code=0 fall=0",
             f".param window={parameters['window_0']:.6g} fall_window={parameters['window_0']:.6g}"]
    lines += [f".param {name}={value:.6g}" for name, value in sorted(parameters.items())
              if not name.startswith(("window_", "fall_window_"))]
    lines += [f".include {root}/benches/model_link.sp", f".include {stimulus_path}", ".control", "set num_threads=1"]
    for name, changes, _ in runs:
        lines += [f"alterparam {key}={value:.6g}" for key, value in changes.items()]
        step = f" 0 {speed.max_step_s:.6g}" if speed.max_step_s else ""
        lines += ["reset", f"tran 20p {speed.stop_s:.6g}{step}", f"wrdata {name}.txt v(light)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fast_runs(parameters):
    """Every pre-emphasis and delay code at 300 Mb/s with FALL low, main code at its nominal value."""
    return [(f"fast_pe{pe}_dly{dly}", {"speed": 1, "fall": 0, "main_code": NOMINAL_MAIN, "pe_code": pe,
                                       "window": parameters[f"window_{dly}"]}, (pe, dly))
            for dly in DLY_CODES for pe in PE_CODES]


def fall_runs(parameters, codes):
    """300 Mb/s with FALL high at the given pre-emphasis, delay and falling-window codes."""
    return [(f"fall_pe{pe}_dly{dly}_fdly{fdly}",
             {"speed": 1, "fall": 1, "main_code": NOMINAL_MAIN, "pe_code": pe, "window": parameters[f"window_{dly}"],
              "fall_window": parameters[f"fall_window_{fdly}"]}, (pe, dly, fdly))
            for pe, dly, fdly in codes]


def fall_stage_codes(stage, picked):
    """Codes of one stage of the FALL high sweep.

    Stage 1 sweeps FDLY at the pre-emphasis and delay codes picked with FALL low, stage 2 sweeps PE
    and DLY at the best FDLY of stage 1, and stage 3 sweeps FDLY again at the best PE and DLY of
    stage 2."""
    if stage == 1:
        pe, dly = picked
        return [(pe, dly, fdly) for fdly in FDLY_CODES]
    if stage == 2:
        fdly = picked[2]
        return [(pe, dly, fdly) for dly in DLY_CODES for pe in PE_CODES]
    if stage == 3:
        pe, dly = picked[:2]
        return [(pe, dly, fdly) for fdly in FDLY_CODES]
    raise ValueError(f"no stage {stage} in the FALL high sweep")


def slow_runs(parameters):
    """Every main code at 50 Mb/s with the pre-emphasis off."""
    return [(f"slow_main{main}", {"speed": 0, "fall": 0, "main_code": main, "pe_code": 0,
                                  "window": parameters["window_0"]}, main)
            for main in MAIN_CODES]


def light_eye(path, speed):
    """Eye of one model run from its light node, written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise eye.EyeError(f"{path}: the model run wrote no light node")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or len(data) < 100:
        raise eye.EyeError(f"{path}: too few points")
    result = eye.measure(data[:, 0], data[:, 1], prbs.judged(speed.preamble), speed.bit_s, speed.first_bit_s)
    return result


def half_bit_codes(parameters, tolerance=0.1):
    """DLY codes whose window lies within a tolerance of half a bit at 300 Mb/s."""
    half = FAST.bit_s / 2
    return [code for code in DLY_CODES if abs(parameters[f"window_{code}"] - half) <= tolerance * half]


def pick_fast(eyes, dly_codes=None):
    """The pre-emphasis and delay codes of the widest eye among the given DLY codes; a tie goes to the
    weaker pre-emphasis. With no DLY code given, or none swept, every code is a candidate."""
    if not eyes:
        raise ValueError("no model eye to pick from")
    candidates = {codes: result for codes, result in eyes.items() if dly_codes and codes[1] in dly_codes} or eyes
    return max(candidates, key=lambda codes: (round(candidates[codes]["eye_pct"], 2), -codes[0], -codes[1]))


def pick_fall(eyes):
    """The pre-emphasis, delay and falling-window codes of the widest FALL high eye; a tie goes to the
    weaker pre-emphasis, then to the shorter windows."""
    if not eyes:
        raise ValueError("no model eye to pick from")
    return max(eyes, key=lambda codes: (round(eyes[codes]["eye_pct"], 2), -codes[0], -codes[2], -codes[1]))


def pick_slow(eyes, fast_opening):
    """The lowest main code whose 50 Mb/s opening gives the signal-to-noise ratio of the 300 Mb/s link.

    A receiver's noise grows with the square root of its bandwidth, so the 50 Mb/s opening may be
    smaller by the square root of six. Where no code reaches that, the widest opening is taken."""
    if not eyes:
        raise ValueError("no model eye to pick from")
    wanted = fast_opening / math.sqrt(SLOW.bit_s / FAST.bit_s)
    openings = {code: result["eye_pct"] / 100 * result["step"] for code, result in eyes.items()}
    enough = [code for code in sorted(openings) if openings[code] >= wanted and eyes[code]["eye_pct"] >= 90]
    return enough[0] if enough else max(openings, key=openings.get)

# Model parameters from block runs

import math
import re
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

DLY_CODES = range(8)
FDLY_CODES = range(8)


class FitError(ValueError):
    """Block results that the model can't be fitted from."""


def spice_number(text):
    """A SPICE number with its scale suffix, such as 22.7p or 1meg."""
    match = NUMBER.match(text.strip())
    if not match:
        raise FitError(f"unreadable number {text!r}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def read_figures(text):
    """Every 'name = number' line that a run printed, the last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return figures


def led_parameters(path):
    """Diode, series resistance, junction capacitance and light node of the LED bench model."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no LED model")
    text = path.read_text()
    model = re.search(r"(?im)^\.model\s+\S+\s+d\s*\((.*)\)", text)
    if not model:
        raise FitError(f"{path}: no diode model")
    diode = {name.lower(): spice_number(value) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", model[1])}
    elements = {}
    for name in ("rseries", "cjunction", "rlight", "clight"):
        found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+(\S+)", text)
        if not found:
            raise FitError(f"{path}: no element {name}")
        elements[name] = spice_number(found[1])
    for name in ("is", "n", "eg", "xti"):
        if name not in diode:
            raise FitError(f"{path}: the diode model has no {name}")
    return {"led_is": diode["is"], "led_n": diode["n"], "led_eg": diode["eg"], "led_xti": diode["xti"],
            "r_series": elements["rseries"], "c_junction": elements["cjunction"],
            "r_light": elements["rlight"], "c_light": elements["clight"]}


def lag_chain(x, stages=4):
    """Step response of equal first-order lags at x time constants."""
    return 1.0 - math.exp(-x) * sum(x ** k / math.factorial(k) for k in range(stages))


def fit_path(rise_s, fall_s, stages=4):
    """Time constant and slice threshold of the lag chain that give the rising and falling delays.

    The rising data cross the threshold at rise_s and the falling data at fall_s, so
    P(rise/tau) = threshold and P(fall/tau) = 1 - threshold."""
    if rise_s <= 0 or fall_s <= 0:
        raise FitError(f"the data path delays must be positive, not {rise_s:g} s and {fall_s:g} s")

    def excess(tau):
        return lag_chain(rise_s / tau, stages) + lag_chain(fall_s / tau, stages) - 1.0

    low, high = 1e-3 * min(rise_s, fall_s), 10 * max(rise_s, fall_s)
    if excess(low) <= 0 or excess(high) >= 0:
        raise FitError("the data path delays can't be fitted by the lag chain")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    tau = math.sqrt(low * high)
    return tau, lag_chain(rise_s / tau, stages)


def need(figures, block, names):
    """The named figures of one block run, which must all be there."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"the {block} run printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def fit_units(compliance):
    """Main and pre-emphasis unit currents in amperes from the compliance run."""
    main_unit, pe_unit = need(compliance, "compliance", ["i_main_unit_ma", "i_pe_unit_ma"])
    if min(main_unit, pe_unit) <= 0:
        raise FitError(f"the compliance run gave a unit current that is not positive ({main_unit:g}, {pe_unit:g} mA)")
    return {"main_unit": main_unit * 1e-3, "pe_unit": pe_unit * 1e-3}


def fit(compliance, pulse, edges, trim, led, falling=False):
    """Model parameters in SI units from the figures of the block runs and the LED bench model.

    With falling set, the falling window at each FDLY code is fitted too, from the same pulse_gen run."""
    units = fit_units(compliance)
    windows = need(pulse, "pulse_gen", [f"win_ns_{code}" for code in DLY_CODES])
    fall_windows = need(pulse, "pulse_gen", [f"fwin_ns_{code}" for code in FDLY_CODES]) if falling else []
    rise, fall, path_rise, path_fall, c_out = need(
        edges, "model_edges", ["out_rise_ps", "out_fall_ps", "path_rise_ps", "path_fall_ps", "c_out_pf"])
    (zero,) = need(trim, "trim", ["zero_ma"])
    if zero <= 0 or min(windows + fall_windows) <= 0 or min(rise, fall) <= 0:
        raise FitError("a block run gave a current, window or edge that is not positive")
    if c_out < 0:
        raise FitError(f"the output capacitance came out negative, {c_out:g} pF")

    # take half of each first-order edge out of the delays, since the output lag adds it back
    tau, threshold = fit_path((path_rise - rise / 2) * 1e-12, (path_fall - fall / 2) * 1e-12)
    parameters = units | {
        "i_zero": zero * 1e-3, "rise_20_80": rise * 1e-12, "fall_80_20": fall * 1e-12, "c_out": c_out * 1e-12,
        "path_tau": tau, "path_threshold": threshold,
    }
    parameters |= {f"window_{code}": width * 1e-9 for code, width in zip(DLY_CODES, windows)}
    parameters |= {f"fall_window_{code}": width * 1e-9 for code, width in zip(FDLY_CODES, fall_windows)}
    return parameters | led


def param_lines(parameters):
    """The parameters as .param lines of a deck."""
    return "".join(f".param {name}={value:.6g}\n" for name, value in sorted(parameters.items()))

# Tests of the behavioural model, its fit and its code picks

import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import bench, fit, sweep

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_spice_numbers():
    print("SPICE numbers with and without scale suffixes")
    assert fit.spice_number("22.7p") == pytest.approx(22.7e-12)
    assert fit.spice_number("1meg") == pytest.approx(1e6)
    assert fit.spice_number("1.4e-18") == pytest.approx(1.4e-18)
    assert fit.spice_number("3") == 3.0
    with pytest.raises(fit.FitError):
        fit.spice_number("x3")


def test_figures_take_the_last_value():
    print("printed figures: the last value of a name is kept and words are skipped")
    figures = fit.read_figures("a = 1\nwin_ns_3 = 1.6\nwin_ns_3 = 1.7\nnote = pending\nline without figure\n")
    assert figures == {"a": 1.0, "win_ns_3": 1.7}


def test_led_parameters_of_the_bench_model():
    print("LED parameters read from the bench model")
    led = fit.led_parameters(ROOT / "benches/led.sp")
    assert led["c_junction"] == pytest.approx(10e-12)
    assert led["r_series"] == pytest.approx(3.0)
    assert 1 / (2 * np.pi * led["r_light"] * led["c_light"]) == pytest.approx(70e6, rel=0.01)


def test_led_parameters_missing_fail(tmp_path):
    print("an LED file without a diode model, and a missing one, must fail")
    broken = tmp_path / "led.sp"
    broken.write_text("* LED\nrseries a j 3\n")
    with pytest.raises(fit.FitError):
        fit.led_parameters(broken)
    with pytest.raises(fit.FitError):
        fit.led_parameters(tmp_path / "none.sp")


def crossing(level, tau):
    """Time at which the lag chain reaches a level, by bisection."""
    low, high = 0.0, 100 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if fit.lag_chain(middle / tau) < level else (low, middle)
    return low


@pytest.mark.parametrize("threshold", [0.42, 0.58])
def test_path_fit_round_trip(threshold):
    print(f"lag chain with a threshold of {threshold}: delays fitted back to their time constant")
    tau = 0.3e-9
    rise, fall = crossing(threshold, tau), crossing(1 - threshold, tau)
    fitted_tau, fitted_threshold = fit.fit_path(rise, fall)
    assert fitted_tau == pytest.approx(tau, rel=1e-4)
    assert fitted_threshold == pytest.approx(threshold, abs=1e-4)


def test_path_fit_negative_delay_fails():
    print("a negative delay can't be fitted")
    with pytest.raises(fit.FitError):
        fit.fit_path(-1e-10, 1e-9)


def block_figures():
    compliance = {"i_main_unit_ma": 0.6, "i_pe_unit_ma": 0.5}
    pulse = {f"win_ns_{code}": 0.8 + 0.3 * code for code in range(8)}
    edges = {"out_rise_ps": 70, "out_fall_ps": 90, "path_rise_ps": 1100, "path_fall_ps": 1000, "c_out_pf": 2.0}
    trim = {"zero_ma": 1.0}
    return compliance, pulse, edges, trim


def test_fit_units():
    print("fitted parameters come out in SI units")
    parameters = fit.fit(*block_figures(), fit.led_parameters(ROOT / "benches/led.sp"))
    assert parameters["main_unit"] == pytest.approx(0.6e-3)
    assert parameters["pe_unit"] == pytest.approx(0.5e-3)
    assert parameters["window_3"] == pytest.approx(1.7e-9)
    assert parameters["rise_20_80"] == pytest.approx(70e-12)
    assert parameters["path_threshold"] > 0.5


def test_fit_missing_figure_fails():
    print("a block run that printed no window at one code must fail the fit")
    compliance, pulse, edges, trim = block_figures()
    del pulse["win_ns_5"]
    with pytest.raises(fit.FitError, match="win_ns_5"):
        fit.fit(compliance, pulse, edges, trim, {})


def test_fit_falling_windows():
    print("falling windows fitted from fwin_ns_0 to fwin_ns_7, apart from the rising windows")
    compliance, pulse, edges, trim = block_figures()
    pulse |= {f"fwin_ns_{code}": 1.2 + 0.25 * code for code in range(8)}
    parameters = fit.fit(compliance, pulse, edges, trim, {}, falling=True)
    assert parameters["fall_window_0"] == pytest.approx(1.2e-9)
    assert parameters["fall_window_7"] == pytest.approx(2.95e-9)
    assert parameters["window_0"] == pytest.approx(0.8e-9)
    print("without falling set, the rising windows alone are fitted")
    assert "fall_window_0" not in fit.fit(compliance, pulse, edges, trim, {})


def test_fit_falling_windows_missing_or_garbled_fail():
    print("a pulse_gen run without a falling window, or with one that is not positive, must fail the fit")
    compliance, pulse, edges, trim = block_figures()
    with pytest.raises(fit.FitError, match="fwin_ns_0"):
        fit.fit(compliance, pulse, edges, trim, {}, falling=True)
    pulse |= {f"fwin_ns_{code}": 1.5 for code in range(8)}
    pulse["fwin_ns_6"] = -0.1
    with pytest.raises(fit.FitError, match="not positive"):
        fit.fit(compliance, pulse, edges, trim, {}, falling=True)


def test_fit_units_alone():
    print("unit currents from the compliance run alone, in amperes")
    assert fit.fit_units({"i_main_unit_ma": 0.6, "i_pe_unit_ma": 0.25}) == {
        "main_unit": pytest.approx(0.6e-3), "pe_unit": pytest.approx(0.25e-3)}
    with pytest.raises(fit.FitError, match="i_pe_unit_ma"):
        fit.fit_units({"i_main_unit_ma": 0.6})
    with pytest.raises(fit.FitError, match="not positive"):
        fit.fit_units({"i_main_unit_ma": 0.6, "i_pe_unit_ma": 0.0})


def result(eye_pct, step=1.0):
    return {"eye_pct": eye_pct, "step": step}


@pytest.mark.parametrize("order", ["best first", "best last"])
def test_pick_fast_in_either_order(order):
    print(f"widest model eye picked with the {order}")
    pairs = [((13, 3), result(70.0)), ((11, 2), result(73.5)), ((15, 5), result(69.0))]
    if order == "best last":
        pairs = pairs[::-1]
    assert sweep.pick_fast(dict(pairs)) == (11, 2)


def test_pick_fast_tie_takes_weaker_emphasis():
    print("a tie goes to the weaker pre-emphasis")
    assert sweep.pick_fast({(14, 3): result(72.0), (12, 4): result(72.0)}) == (12, 4)


def test_pick_fast_keeps_to_the_given_delay_codes():
    print("a wider eye at a window far from half a bit is passed over for the given codes")
    eyes = {(9, 5): result(74.0), (15, 3): result(73.0), (14, 3): result(72.5)}
    assert sweep.pick_fast(eyes, [3]) == (15, 3)
    assert sweep.pick_fast(eyes, [6]) == (9, 5)


@pytest.mark.parametrize("order", ["best first", "best last"])
def test_pick_fall_in_either_order(order):
    print(f"widest FALL high eye picked with the {order}")
    pairs = [((13, 3, 2), result(77.0)), ((11, 4, 5), result(79.5)), ((15, 3, 7), result(78.0))]
    if order == "best last":
        pairs = pairs[::-1]
    assert sweep.pick_fall(dict(pairs)) == (11, 4, 5)


def test_pick_fall_tie_takes_weaker_emphasis_then_shorter_window():
    print("a FALL high tie goes to the weaker pre-emphasis, then to the shorter falling window")
    assert sweep.pick_fall({(14, 3, 2): result(79.0), (12, 4, 6): result(79.0)}) == (12, 4, 6)
    assert sweep.pick_fall({(12, 3, 6): result(79.0), (12, 3, 4): result(79.0)}) == (12, 3, 4)


def test_fall_stage_codes():
    print("the FALL high sweep takes FDLY at the FALL low pick, then PE and DLY, then FDLY again")
    assert sweep.fall_stage_codes(1, (15, 3)) == [(15, 3, fdly) for fdly in range(8)]
    second = sweep.fall_stage_codes(2, (15, 3, 5))
    assert len(second) == 128 and {codes[2] for codes in second} == {5}
    assert sweep.fall_stage_codes(3, (9, 6, 5)) == [(9, 6, fdly) for fdly in range(8)]
    with pytest.raises(ValueError):
        sweep.fall_stage_codes(4, (9, 6, 5))


def test_fall_runs_take_the_fitted_windows():
    print("a FALL high run takes the rising window of its DLY code and the falling window of its FDLY code")
    parameters = {f"window_{code}": (1 + code) * 1e-9 for code in range(8)}
    parameters |= {f"fall_window_{code}": (10 + code) * 1e-9 for code in range(8)}
    (name, changes, key), = sweep.fall_runs(parameters, [(7, 2, 5)])
    assert key == (7, 2, 5)
    assert changes["fall"] == 1 and changes["pe_code"] == 7
    assert changes["window"] == pytest.approx(3e-9)
    assert changes["fall_window"] == pytest.approx(15e-9)
    with pytest.raises(KeyError):
        sweep.fall_runs({f"window_{code}": 1e-9 for code in range(8)}, [(7, 2, 5)])


def test_driver_ports_hold_the_falling_pins():
    print("the driver's port list, read from its subcircuit, holds FALL beside SPEED and FDLY after DLY")
    ports = bench.driver_ports()
    assert ports[ports.index("SPEED") + 1] == "FALL"
    assert ports[ports.index("DLY2") + 1:ports.index("DLY2") + 4] == ["FDLY0", "FDLY1", "FDLY2"]


def test_halves_share_the_runs():
    print("a list of model runs is split into two decks that hold every run once")
    runs = [(f"run{index}", {}, index) for index in range(7)]
    (first, a, _), (second, b, _) = bench.halves("fall", runs, sweep.FAST)
    assert (first, second) == ("fall_a", "fall_b")
    assert a + b == runs and len(a) == 4


def test_half_bit_codes():
    print("DLY codes within 10% of half a bit, from the fitted windows")
    windows = {f"window_{code}": (0.84 + 0.28 * code) * 1e-9 for code in range(8)}
    assert sweep.half_bit_codes(windows) == [3]
    windows["window_4"] = 1.80e-9
    assert sweep.half_bit_codes(windows) == [3, 4]


def test_pick_slow_takes_lowest_code_with_enough_opening():
    print("the 50 Mb/s main code is the lowest whose opening reaches the 300 Mb/s opening over the root of six")
    eyes = {code: result(99.0, step=0.06 * code) for code in range(1, 16)}
    fast_opening = 0.7 * 0.72
    wanted = fast_opening / np.sqrt(6)
    expected = min(code for code in eyes if 0.99 * 0.06 * code >= wanted)
    assert sweep.pick_slow(eyes, fast_opening) == expected
    assert sweep.pick_slow(eyes, 100.0) == 15


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    target = folder / "led_driver.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/led_driver.va"), "-o", str(target)], check=True)
    return target


def simulate(folder, osdi, text):
    deck = folder / "run.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return fit.read_figures(done.stdout)


def test_model_led_matches_bench_diode(tmp_path, osdi):
    print("the model's LED against the bench's diode at 5 mA, cold, typical and hot")
    text = f"""* LED against the model
.include {ROOT}/benches/led.sp
vrail1 rail1 0 3.3
xled rail1 cathode1 light1 led
isink1 cathode1 0 5m
vrail2 rail2 0 3.3
vdp dp 0 0
vdn dn 0 1.2
nmodel dp dn cathode2 rail2 cathode2 light2 ledm
isink2 cathode2 0 5m
.model ledm led_driver_model i_zero=0 i_main=0 i_pe=0
.control
pre_osdi {osdi}
let index = 0
foreach temperature -20 27 85
  option temp = $temperature
  op
  let difference = abs(v(cathode1) - v(cathode2))
  let light_difference = abs(v(light1) - v(light2))
  echo "difference_$&index = $&difference"
  echo "light_$&index = $&light_difference"
  let index = index + 1
end
.endc
.end
"""
    figures = simulate(tmp_path, osdi, text)
    for index in range(3):
        assert figures[f"difference_{index}"] < 1e-4
        assert figures[f"light_{index}"] < 1e-4


def test_model_edges_and_window(tmp_path, osdi):
    print("the model's output edge and pre-emphasis window against their parameters")
    text = f"""* Model edges
vdp dp 0 pulse(0 1.2 5n 50p 50p 20n 40n)
vdn dn 0 pulse(1.2 0 5n 50p 50p 20n 40n)
vrail rail 0 1.0
nmodel dp dn out rail cathode light edgem
vout out 0 1.0
vrail2 cathode 0 0
.model edgem led_driver_model i_zero=1m i_main=7m i_pe=0 rise_20_80=100p fall_80_20=150p
nwindow dp dn out2 rail cathode2 light2 windowm
vout2 out2 0 1.0
vrail3 cathode2 0 0
.model windowm led_driver_model i_zero=0 i_main=0 i_pe=5m window=1.6n
.control
pre_osdi {osdi}
tran 2p 30n
let current = -i(vout)
let pulse = -i(vout2)
meas tran rise_low when current=2.4m rise=1
meas tran rise_high when current=6.6m rise=1
meas tran fall_high when current=6.6m fall=1
meas tran fall_low when current=2.4m fall=1
meas tran open when pulse=2.5m rise=1
meas tran close when pulse=2.5m fall=1
meas tran settled find current at=20n
let rise_ps = (rise_high - rise_low) * 1e12
let fall_ps = (fall_low - fall_high) * 1e12
let window_ns = (close - open) * 1e9
let one_ma = settled * 1e3
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "window_ns = $&window_ns"
echo "one_ma = $&one_ma"
.endc
.end
"""
    figures = simulate(tmp_path, osdi, text)
    assert figures["rise_ps"] == pytest.approx(100, rel=0.1)
    assert figures["fall_ps"] == pytest.approx(150, rel=0.1)
    assert figures["window_ns"] == pytest.approx(1.6, rel=0.1)
    assert figures["one_ma"] == pytest.approx(8.0, rel=0.01)


def test_model_falling_window(tmp_path, osdi):
    print("the falling window steers the zero level off OUT for its length after falling edges alone")
    models = {"long": "fall=1 fall_window=1.6n", "short": "fall=1 fall_window=0.8n", "off": "fall=0 fall_window=1.6n",
              "slow": "fall=1 fall_window=1.6n speed=0"}
    lines = ["* Model falling window",
             "vdp dp 0 pulse(0 1.2 5n 50p 50p 10n 20n)", "vdn dn 0 pulse(1.2 0 5n 50p 50p 10n 20n)"]
    for name, settings in models.items():
        lines += [f"n{name} dp dn out_{name} rail_{name} cathode_{name} light_{name} model_{name}",
                  f"v{name} out_{name} 0 1.0", f"vrail_{name} rail_{name} 0 1.0", f"vcathode_{name} cathode_{name} 0 0",
                  f".model model_{name} led_driver_model i_zero=1m i_main=0 i_pe=0 {settings}"]
    lines += [".control", f"pre_osdi {osdi}", "tran 2p 30n"]
    for name in models:
        lines += [f"let current_{name} = -i(v{name})",
                  f"meas tran after_rise_{name} min current_{name} from=5n to=9n",
                  f"meas tran after_fall_{name} min current_{name} from=15n to=19n",
                  f"echo \"after_rise_{name} = $&after_rise_{name}\"",
                  f"echo \"after_fall_{name} = $&after_fall_{name}\""]
    for name in ("long", "short"):
        lines += [f"meas tran down_{name} when current_{name}=0.5m fall=1",
                  f"meas tran up_{name} when current_{name}=0.5m rise=1 from=15n",
                  f"let window_{name} = (up_{name} - down_{name}) * 1e9",
                  f"echo \"window_{name} = $&window_{name}\"",
                  f"echo \"down_{name} = $&down_{name}\""]
    lines += [".endc", ".end"]
    figures = simulate(tmp_path, osdi, "\n".join(lines) + "\n")
    assert figures["window_long"] == pytest.approx(1.6, rel=0.1)
    assert figures["window_short"] == pytest.approx(0.8, rel=0.1)
    assert 15e-9 < figures["down_long"] < 16.5e-9
    assert figures["after_fall_long"] < 0.05e-3
    for name in models:
        assert figures[f"after_rise_{name}"] > 0.99e-3
    assert figures["after_fall_off"] > 0.999e-3
    assert figures["after_fall_slow"] > 0.999e-3


def test_model_fall_low_is_unchanged(tmp_path, osdi):
    print("with FALL low the link gives the same light, to rounding, whatever the falling window")
    lines = ["* Model with FALL low",
             "vdp dp 0 pulse(0 1.2 5n 100p 100p 3.2n 6.6667n)", "vdn dn 0 pulse(1.2 0 5n 100p 100p 3.2n 6.6667n)"]
    for name, settings in (("plain", ""), ("off", "fall=0 fall_window=3n")):
        lines += [f"n{name} dp dn out_{name} rail_{name} cathode_{name} light_{name} model_{name}",
                  f"vrail_{name} rail_{name} 0 3.3", f"l{name} out_{name} cathode_{name} 1n",
                  f"c{name} out_{name} 0 1p",
                  f".model model_{name} led_driver_model i_zero=1m i_main=7.2m i_pe=6.5m window=1.6n {settings}"]
    lines += [".control", f"pre_osdi {osdi}", "tran 20p 40n",
              "let difference = abs(v(light_plain) - v(light_off))",
              "meas tran largest max difference", "meas tran swing pp v(light_plain)",
              "echo \"largest = $&largest\"", "echo \"swing = $&swing\"", ".endc", ".end"]
    figures = simulate(tmp_path, osdi, "\n".join(lines) + "\n")
    assert figures["swing"] > 0.3
    assert figures["largest"] < 1e-9


def test_model_fall_out_of_range_fails(tmp_path, osdi):
    print("a FALL setting other than 0 or 1 is refused")
    text = f"""* Model with a garbled FALL
vdp dp 0 0
vdn dn 0 1.2
nmodel dp dn out rail cathode light model
vout out 0 1.0
vrail rail 0 1.0
vcathode cathode 0 0
.model model led_driver_model fall=2
.control
pre_osdi {osdi}
op
.endc
.end
"""
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert "fall is out of bounds" in done.stdout + done.stderr

# Tests of the datasheet plots

import numpy as np
import pytest
from test_measure import BIT, LEVELS, staircase, write_raw

from measure import datasheet_plots, prbs

CELLS = "* output_array, extracted by the project\n.subckt output_array OUT\n.ends\n"
DECK = "* link\n.param vdd=1.2\n.param main_code=12 pe_code=13 dly_code=3 speed=1\n"


def link_run(tmp_path, listed):
    """A run folder of link300 at every corner with a staircase light node of 65% eye."""
    spec = tmp_path / "run" / "spec"
    time, light = staircase(prbs.judged(0), LEVELS)
    for corner in datasheet_plots.CORNERS:
        folder = spec / "link300" / corner
        folder.mkdir(parents=True)
        write_raw(folder / "link.raw", ["time", "v(light)"], list(zip(time, light)))
        (folder / "cells.spice").write_text(CELLS)
        (folder / "run.sp").write_text(DECK)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     + "".join(f"eye_300,{corner},{eye},%,schematic\n" for corner, eye in listed))
    return tmp_path / "run"


def draw(run, tmp_path):
    output = tmp_path / "eye.png"
    datasheet_plots.plot_eyes(run, "test run", "link300", "link.raw", BIT * 1e9, 0.0, 0, "eye_300", output)
    return output


def test_eye_plot_of_known_run(tmp_path):
    print("the eye plot is drawn when every corner's eye equals the run's own")
    run = link_run(tmp_path, [(corner, 65.0) for corner in datasheet_plots.CORNERS])
    assert draw(run, tmp_path).stat().st_size > 1000


def test_eye_plot_with_other_timing_fails(tmp_path):
    print("an eye that differs from the run's own refuses to be drawn")
    run = link_run(tmp_path, [("tt", 60.0), ("slow", 65.0), ("fast", 65.0)])
    with pytest.raises(datasheet_plots.PlotError, match="not the bench's"):
        draw(run, tmp_path)


def test_eye_plot_of_truncated_raw_fails(tmp_path):
    print("a truncated raw file fails")
    run = link_run(tmp_path, [(corner, 65.0) for corner in datasheet_plots.CORNERS])
    raw = run / "spec" / "link300" / "slow" / "link.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(datasheet_plots.rawfile.RawFileError):
        draw(run, tmp_path)


def test_printed_codes_override_the_deck(tmp_path):
    print("codes that a run prints win over the ones its deck sets")
    (tmp_path / "run.sp").write_text(DECK)
    assert datasheet_plots.link_codes(tmp_path) == "MAIN 12, PE 13, DLY 3"
    (tmp_path / "run.log").write_text("eye_pct = 70.1\npe_code = 11\ndly_code = 5\n")
    assert datasheet_plots.link_codes(tmp_path) == "MAIN 12, PE 11, DLY 5"


def test_missing_codes_fail(tmp_path):
    print("a link run that neither prints nor sets its codes fails")
    (tmp_path / "run.sp").write_text("* link\n.param main_code=12 pe_code=13\n")
    with pytest.raises(datasheet_plots.PlotError, match="no dly_code"):
        datasheet_plots.link_codes(tmp_path)


def write_loop_gain(path, rows, header="frequency loop_db loop_ph"):
    path.write_text(f" {header}\n" + "".join(" ".join(f"{item:.6e}" for item in row) + "\n" for row in rows))
    return path


def test_loop_gain_read(tmp_path):
    print("the loop gain file gives back its three columns")
    frequency = np.logspace(3, 9, 25)
    rows = [(f, 40 - 20 * np.log10(f / 1e3), -90.0) for f in frequency]
    read_frequency, magnitude, phase = datasheet_plots.read_loop_gain(write_loop_gain(tmp_path / "loop.txt", rows))
    assert read_frequency[-1] == pytest.approx(1e9)
    assert magnitude[0] == pytest.approx(40.0)
    assert magnitude[-1] == pytest.approx(-80.0)
    assert phase[5] == pytest.approx(-90.0)


@pytest.mark.parametrize("damage", ["header", "number", "order", "short"])
def test_loop_gain_garbled_fails(tmp_path, damage):
    print(f"a loop gain file with a bad {damage} fails")
    frequency = np.logspace(3, 9, 25)
    rows = [[f, 10.0, -90.0] for f in frequency]
    header = "frequency loop_db loop_ph"
    if damage == "header":
        header = "frequency loop_ph loop_db"
    if damage == "order":
        rows[4][0], rows[5][0] = rows[5][0], rows[4][0]
    if damage == "short":
        rows = rows[:5]
    path = write_loop_gain(tmp_path / "loop.txt", rows, header)
    if damage == "number":
        path.write_text(path.read_text().replace("-9.000000e+01", "-9.0e+0l", 1))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_loop_gain(path)


def pulse_gen_run(folder, corners):
    """pulse_gen logs whose window at code k is base + k / 4 ns."""
    for corner, base in corners.items():
        log = folder / "spec" / "pulse_gen" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("".join(f"wup = 1e-08\nwin_ns_{code} = {base + code / 4}\n" for code in range(8)))
    return folder


def test_window_runs_take_each_corner_once(tmp_path):
    print("each corner's window comes from the first run that holds it")
    run = pulse_gen_run(tmp_path / "run", {"tt": 0.8, "tt_sample_1": 0.85})
    extra = pulse_gen_run(tmp_path / "extra", {"slow": 1.25, "fast": 0.6, "tt": 5.0})
    curves = datasheet_plots.window_runs(run, "whole run", [extra], ["extra run"])
    assert curves["tt"] == ([0.8 + code / 4 for code in range(8)], "whole run")
    assert curves["slow"][0][7] == pytest.approx(3.0)
    assert curves["fast"][1] == "extra run"
    assert curves["tt_sample_1"][0][0] == pytest.approx(0.85)


def test_window_missing_corner_fails(tmp_path):
    print("a corner that no run holds fails")
    run = pulse_gen_run(tmp_path / "run", {"tt": 0.8, "slow": 1.25})
    with pytest.raises(datasheet_plots.PlotError, match="no pulse_gen run at fast"):
        datasheet_plots.window_runs(run, "whole run", [], [])


def test_window_missing_code_fails(tmp_path):
    print("a log without every DLY code fails")
    run = pulse_gen_run(tmp_path / "run", {"tt": 0.8, "slow": 1.25, "fast": 0.6})
    log = run / "spec" / "pulse_gen" / "slow" / "run.log"
    log.write_text(log.read_text().replace("win_ns_5 =", "win_ns_5 :"))
    with pytest.raises(datasheet_plots.PlotError, match=r"no window at DLY \[5\]"):
        datasheet_plots.window_runs(run, "whole run", [], [])


def write_sweep(path, skip=None):
    lines = ["speed,main_code,pe_code,dly_code,eye_pct,step_v"]
    for pe in range(16):
        for dly in range(8):
            if (pe, dly) != skip:
                lines.append(f"300,12,{pe},{dly},{50 + pe + dly:.3f},0.72")
    lines.append("50,4,0,,99.9,0.24")
    path.write_text("\n".join(lines) + "\n")


def test_model_sweep_grid(tmp_path):
    print("model sweep read into a PE by DLY grid")
    write_sweep(tmp_path / "model_sweep.csv")
    grid = datasheet_plots.read_sweep(tmp_path / "model_sweep.csv")
    assert grid.shape == (16, 8)
    assert grid[13, 3] == 66.0
    assert grid[3, 7] == 60.0


def test_model_sweep_skips_fall_high(tmp_path):
    print("FALL high rows of a sweep leave the FALL low grid as it is")
    lines = ["speed,main_code,pe_code,dly_code,fall,fdly_code,eye_pct,step_v"]
    lines += [f"300,12,{pe},{dly},0,,{50 + pe + dly:.3f},0.72" for pe in range(16) for dly in range(8)]
    lines += [f"300,12,{pe},3,1,{fdly},{90 + fdly:.3f},0.72" for pe in range(16) for fdly in range(8)]
    (tmp_path / "model_sweep.csv").write_text("\n".join(lines) + "\n")
    grid = datasheet_plots.read_sweep(tmp_path / "model_sweep.csv")
    assert grid[13, 3] == 66.0


def test_model_sweep_missing_code_fails(tmp_path):
    print("a model sweep without one code pair must fail")
    write_sweep(tmp_path / "model_sweep.csv", skip=(9, 5))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_sweep(tmp_path / "model_sweep.csv")


def test_falling_window_read_by_its_own_prefix(tmp_path):
    print("the falling window is read from the fwin_ns figures, and a missing FDLY code fails")
    run = pulse_gen_run(tmp_path / "run", {"tt": 0.8, "slow": 1.25, "fast": 0.6})
    for corner in ("tt", "slow", "fast"):
        log = run / "spec" / "pulse_gen" / corner / "run.log"
        log.write_text(log.read_text() + "".join(f"fwin_ns_{code} = {1 + code / 2}\n" for code in range(8)))
    curves = datasheet_plots.window_runs(run, "whole run", [], [], "fwin_ns")
    assert curves["slow"][0][7] == pytest.approx(4.5)
    log = run / "spec" / "pulse_gen" / "fast" / "run.log"
    log.write_text(log.read_text().replace("fwin_ns_2 =", "fwin_ns_2 :"))
    with pytest.raises(datasheet_plots.PlotError, match=r"no falling window at FDLY \[2\]"):
        datasheet_plots.window_runs(run, "whole run", [], [], "fwin_ns")

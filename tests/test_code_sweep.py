# Tests of the code sweep page

from pathlib import Path

import pytest

from measure import code_sweep

CASES = Path(__file__).parent / "cases"
DEFAULTS = {"dly_code": 3, "pe_code": 13}


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_best_code_per_corner():
    print("best DLY code of a sweep with a known answer at each corner")
    runs = code_sweep.read_runs(CASES / "code_sweep_values.csv", DEFAULTS)
    assert code_sweep.best(runs, "slow") == (2, 13, 72.5)
    # The widest fast eye has wrong bits, so the next one wins
    assert code_sweep.best(runs, "fast") == (3, 13, 66.6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_in_both_orders(tmp_path, order):
    print("the wider of two eyes wins whichever comes first")
    lines = [["eye_300,slow pe_code=12.0,64.0,%,schematic", "function,slow pe_code=12.0,0,,schematic"],
             ["eye_300,slow pe_code=14.0,69.0,%,schematic", "function,slow pe_code=14.0,0,,schematic"]]
    path = write(tmp_path / "values.csv", lines[order[0]] + lines[order[1]])
    runs = code_sweep.read_runs(path, DEFAULTS)
    assert code_sweep.best(runs, "slow") == (3, 14, 69.0)


def full_sweep(tmp_path):
    """Every delay code at both corners, the widest fast eye with wrong bits."""
    eyes = {"slow": [60.1, 68.8, 72.5, 69.4, 65.9, 63.1, 63.1, 63.1],
            "fast": [56.6, 60.2, 70.1, 66.6, 65.4, 64.1, 62.7, 61.0]}
    lines = []
    for corner, values in eyes.items():
        for code, eye in enumerate(values):
            errors = 3 if (corner, code) == ("fast", 2) else 0
            lines += [f"eye_300,{corner} dly_code={code}.0,{eye},%,schematic",
                      f"function,{corner} dly_code={code}.0,{errors},,schematic"]
    return code_sweep.read_runs(write(tmp_path / "values.csv", lines), DEFAULTS)


def test_page_marks_a_missed_target(tmp_path):
    print("the page states plainly where no pair reaches the wanted eye")
    runs = full_sweep(tmp_path)
    text = code_sweep.page(runs, {}, ["signoff sim ..."], "on the schematic netlists", 68)
    assert "| slow | 2 | 13 | 72.5% | reached |" in text
    assert "| fast | 3 | 13 | 66.6% | not reached |" in text
    assert "70.1% (3 bits wrong)" in text


def test_missing_list_fails(tmp_path):
    print("a missing value list fails")
    with pytest.raises(code_sweep.SweepError):
        code_sweep.read_runs(tmp_path / "absent.csv", DEFAULTS)


def test_garbled_value_fails(tmp_path):
    print("an unreadable eye fails")
    path = write(tmp_path / "values.csv", ["eye_300,slow dly_code=2.0,nan%,%,schematic",
                                           "function,slow dly_code=2.0,0,,schematic"])
    with pytest.raises(code_sweep.SweepError):
        code_sweep.read_runs(path, DEFAULTS)


def test_run_without_bit_count_fails(tmp_path):
    print("a run that printed an eye but no bit count fails")
    path = write(tmp_path / "values.csv", ["eye_300,slow dly_code=2.0,70.0,%,schematic"])
    with pytest.raises(code_sweep.SweepError):
        code_sweep.read_runs(path, DEFAULTS)


def test_page_needs_every_delay_code():
    print("a delay sweep with a code missing fails")
    runs = code_sweep.read_runs(CASES / "code_sweep_values.csv", DEFAULTS)
    with pytest.raises(code_sweep.SweepError):
        code_sweep.page(runs, {}, [], "on the schematic netlists", 68)

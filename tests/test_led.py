# Tests of the LED bench model

import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def run_step(folder, temperature):
    """Run the LED step bench at one temperature and return its printed figures."""
    for name in ("led.sp", "led_step.sp"):
        shutil.copy(BENCHES / name, folder / name)
    deck = folder / "led_step.sp"
    deck.write_text(deck.read_text().replace(".param temperature=27", f".param temperature={temperature}"))
    result = subprocess.run(["ngspice", "-b", "led_step.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    assert "Error" not in result.stdout + result.stderr, result.stdout
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("temperature", [-20, 27, 85])
def test_led_step(tmp_path, temperature):
    print(f"stepping the LED from 1 mA to 8.2 mA at {temperature} C")
    figures = run_step(tmp_path, temperature)
    assert set(figures) >= {"v_led_8ma", "tau_ns", "single_zero_residue_pct"}
    assert 1.8 < figures["v_led_8ma"] < 2.0
    # Light pole of 2.27 ns plus the junction's own charging
    assert 2.27 < figures["tau_ns"] < 2.7
    # A single zero leaves exp(-3.33 / 2.27) = 23% of the step, a little more with the junction
    assert 23.0 < figures["single_zero_residue_pct"] < 30.0

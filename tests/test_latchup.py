# Tests of the substrate tie reach check (rule LU.b taken part by part) and of the drawn array

import subprocess
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "latchup.py"
ARRAY = ROOT / "build" / "gds" / "output_array.gds"


def run(gds, top):
    result = subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"top={top}", "-r", str(SCRIPT)],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    counts = [line for line in result.stdout.splitlines() if line.startswith("LU.b parts outside reach:")]
    return result.returncode, int(counts[0].split(":")[1]) if counts else None


def write_case(path, far_end):
    """A tap strip of pSD on Activ at x 0 to 1 um and one N+Activ strip from 5 um to far_end."""
    cell = gdstk.Cell("case")
    cell.add(gdstk.rectangle((0, 0), (1, 10), layer=1, datatype=0))
    cell.add(gdstk.rectangle((-0.1, -0.1), (1.1, 10.1), layer=14, datatype=0))
    cell.add(gdstk.rectangle((5, 0), (far_end, 10), layer=1, datatype=0))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))


def test_active_within_reach_passes(tmp_path):
    print("N+Activ from 5 to 20 um beside a tie lies within 20 um of it everywhere")
    write_case(tmp_path / "near.gds", 20.0)
    assert run(tmp_path / "near.gds", "case") == (0, 0)


def test_far_part_of_a_touching_shape_is_flagged(tmp_path):
    print("N+Activ from 5 to 30 um: its near end lies within reach, its far 9 um does not")
    write_case(tmp_path / "far.gds", 30.0)
    assert run(tmp_path / "far.gds", "case") == (1, 1)


def test_missing_cell_fails(tmp_path):
    print("a top cell name that the file does not hold fails rather than passing")
    write_case(tmp_path / "near.gds", 20.0)
    code, count = run(tmp_path / "near.gds", "nocell")
    assert code != 0 and count is None


def test_drawn_array_keeps_every_part_within_reach():
    print("every part of the drawn array's N+Activ in PWell lies within 20 um of a substrate tie")
    assert ARRAY.exists(), "make layout first"
    assert run(ARRAY, "output_array") == (0, 0)

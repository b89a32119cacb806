# Tests of the results page

import pytest

from measure import results_page

LIMITS = """\
kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -20
[[spec]]
name = "eye_300"
figure = "link300.eye_pct"
min = 65
unit = "%"
about = "Light-node eye at 300 Mb/s"
[[spec]]
name = "zero_level_mismatch"
figure = "trim.zero_error_pct"
min = -4
max = 4
unit = "%"
samples = 3
about = "Zero level after trim, mismatch samples"
"""
PROJECT = """\
include = ["signoff/test.limits.toml"]
[[spec]]
name = "output_rise"
figure = "bias_lines.out_rise_ps"
min = 200
max = 300
unit = "ps"
corners = ["tt"]
about = "Output current rise"
[[spec]]
name = "bias_startup"
figure = "startup.startup_us"
max = 2
unit = "us"
about = "Bias start-up"
"""
TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Light-node eye at 300 Mb/s | at least 65 | 69.6 | % | slow | 69.6 | 73.13 | met on the schematic |
| Zero level after trim, mismatch samples | at least -4, at most 4 | -0.75 | % | tt sample 2 | -0.75 | 0.63 | met on the schematic |
| Output current rise | at least 200, at most 300 | 102 | ps | tt | 102 | 102 | missed on the schematic |
| Bias start-up | at most 2 | 0.33 | us | slow | 0.24 | 0.33 | met on the schematic |
"""
VALUES = """\
row,where,value,unit,netlist
eye_300,tt,73.13,%,schematic
eye_300,slow,69.6,%,schematic
zero_level_mismatch,tt sample 1,0.63,%,schematic
zero_level_mismatch,tt sample 2,-0.75,%,schematic
zero_level_mismatch,tt sample 3,0.1,%,schematic
output_rise,tt,102.0,ps,schematic
bias_startup,tt,0.24,us,schematic
bias_startup,slow,0.33,us,schematic
"""
PENDING = """\
# rows not met
test:spec:output_rise  the edges are faster than the window of 200 to 300 ps

# parts not built
datasheet  the datasheet with its main curves
"""
EXTRACTED = "* output_array, extracted by the project\n.subckt output_array OUT\n.ends\n"
SCHEMATIC = "* bias_gen\n.subckt bias_gen EN\n.ends\n"


def project(tmp_path, values=VALUES, pending=PENDING, cells=True):
    """A project root and a run folder holding the given value list."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "test.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "test.toml").write_text(PROJECT)
    (tmp_path / "signoff" / "pending").write_text(pending)
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    (spec / "table.md").write_text(TABLE)
    folders = {"link300": ["tt", "slow"], "trim": ["tt_sample_1", "tt_sample_2", "tt_sample_3"],
               "bias_lines": ["tt"], "startup": ["tt", "slow"]}
    for bench, names in folders.items():
        for name in names:
            folder = spec / bench / name
            folder.mkdir(parents=True)
            if cells:
                (folder / "cells.spice").write_text(SCHEMATIC if bench == "startup" else EXTRACTED)
    return tmp_path


def build(root, **options):
    return results_page.build(root / "run", root / "signoff" / "test.toml", root, root / "signoff" / "pending",
                              "signoff run signoff/test.toml", options.get("overrides", {}))


def line_of(page, start):
    lines = [line for line in page.splitlines() if line.startswith(start)]
    assert len(lines) == 1, f"expected one line starting {start!r}"
    return lines[0]


def test_known_page(tmp_path):
    print("every figure lands under its corner with its view and status")
    page = build(project(tmp_path))
    assert "`signoff run signoff/test.toml`" in page
    eye = line_of(page, "| Light-node eye at 300 Mb/s |")
    assert "| link300 | at least 65% | 73.13% | 69.6% | extracted array | met |" in eye
    startup = line_of(page, "| Bias start-up |")
    assert "| 0.24 us | 0.33 us | schematic | met |" in startup
    rise = line_of(page, "| Output current rise |")
    assert "| 200 ps to 300 ps | 102 ps |  | extracted array | **missed**, pending |" in rise
    assert "| Output current rise (output_rise) | **missed**, pending | the edges are faster" in page
    assert "| datasheet | parts not built | the datasheet with its main curves |" in page


def test_rows_split_by_source(tmp_path):
    print("the locked file's rows come before the project's own")
    page = build(project(tmp_path))
    specification = page.index("## Rows of the specification")
    own = page.index("## Rows of the project")
    assert specification < page.index("| Light-node eye") < own < page.index("| Output current rise")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sample_span_in_both_orders(tmp_path, order):
    print("the sample span runs from the least to the greatest whichever comes first")
    samples = ["zero_level_mismatch,tt sample 1,3.5,%,schematic", "zero_level_mismatch,tt sample 2,-1.25,%,schematic"]
    values = VALUES.replace("zero_level_mismatch,tt sample 1,0.63,%,schematic\n"
                            "zero_level_mismatch,tt sample 2,-0.75,%,schematic\n",
                            samples[order[0]] + "\n" + samples[order[1]] + "\n")
    page = build(project(tmp_path, values=values))
    assert "| -1.25% to 3.5% over 3 samples (table below) |" in line_of(page, "| Zero level after trim, mismatch samples | trim |")


def test_settled_pending_item_is_named(tmp_path):
    print("a pending row that the run met is named on the page")
    values = VALUES.replace("output_rise,tt,102.0", "output_rise,tt,250.0")
    root = project(tmp_path, values=values)
    (root / "run" / "spec" / "table.md").write_text(TABLE.replace("| 102 | ps | tt | 102 | 102 | missed",
                                                                  "| 250 | ps | tt | 250 | 250 | met"))
    page = build(root)
    assert "found nothing unmet in this run: `test:spec:output_rise`" in page


def test_garbled_value_fails(tmp_path):
    print("a value that is not a number fails")
    with pytest.raises(results_page.ResultsError, match="unreadable value"):
        build(project(tmp_path, values=VALUES.replace("73.13", "73.1.3")))


def test_split_value_fails(tmp_path):
    print("a value split by a stray comma fails")
    with pytest.raises(results_page.ResultsError, match="columns"):
        build(project(tmp_path, values=VALUES.replace("73.13", "73,13")))


def test_unknown_row_fails(tmp_path):
    print("a value of a row that the configuration lacks fails")
    with pytest.raises(results_page.ResultsError, match="lacks: eye_3000"):
        build(project(tmp_path, values=VALUES + "eye_3000,tt,70.0,%,schematic\n"))


def test_missing_values_fail(tmp_path):
    print("a run without a value list fails")
    root = project(tmp_path)
    (root / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(results_page.ResultsError, match="no such value list"):
        build(root)


def test_unknown_view_fails(tmp_path):
    print("a run whose view can't be told fails unless the view is given")
    root = project(tmp_path, cells=False)
    with pytest.raises(results_page.ResultsError, match="--view link300=VIEW"):
        build(root)
    page = build(root, overrides={"link300": "model", "trim": "extracted array", "bias_lines": "extracted array",
                                  "startup": "schematic"})
    assert "| model | met |" in line_of(page, "| Light-node eye at 300 Mb/s |")


def test_pending_line_without_reason_fails(tmp_path):
    print("a pending item without a reason fails")
    with pytest.raises(results_page.ResultsError, match="without a reason"):
        build(project(tmp_path, pending="test:spec:output_rise\n"))

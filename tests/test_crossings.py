# Tests of the crossing page

import pytest

from measure import crossings

CONFIG = """\
kind = "models"
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"
params = {vddh = 3.0}
[[corner]]
name = "ff_wcs_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
params = {vddh = 3.6}
[[spec]]
name = "rx_dcd_300"
figure = "rx_cml.dcd_ps"
max = 70
unit = "ps"
about = "Receiver duty-cycle distortion at 300 Mb/s"
[[spec]]
name = "regulator_pm"
figure = "stability.pm_deg"
min = 55
unit = "deg"
at = {vout = [0.6, 2.0]}
about = "Regulator phase margin"
"""
TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Receiver duty-cycle distortion at 300 Mb/s | at most 70 | 82.5 | ps | ff_wcs_hot | 42.4 | 82.5 | missed on the schematic |
| Regulator phase margin | at least 55 | 85.4 | deg | slow_cold vout=0.6 | 85.4 | 91.5 | met on the schematic |
"""
VALUES = """\
row,where,value,unit,netlist
rx_dcd_300,slow_cold,42.4,ps,schematic
rx_dcd_300,ff_wcs_hot,82.5,ps,schematic
regulator_pm,slow_cold vout=0.6,85.4,deg,schematic
regulator_pm,slow_cold vout=2.0,91.5,deg,schematic
regulator_pm,ff_wcs_hot vout=0.6,88.1,deg,schematic
regulator_pm,ff_wcs_hot vout=2.0,89.2,deg,schematic
"""


def project(tmp_path, table=TABLE, values=VALUES):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    run = tmp_path / "run"
    run.mkdir()
    (run / "table.md").write_text(table)
    (run / "values.csv").write_text(values)
    return config, run


def test_page_places_each_value_at_its_crossing(tmp_path):
    print("building a page from a known table")
    config, run = project(tmp_path)
    page = crossings.build(config, [run], ["make crossings"])
    lines = page.splitlines()
    assert "| Receiver duty-cycle distortion at 300 Mb/s | ps | 42.4 | 82.5 | at most 70 | ff_wcs_hot | missed on the schematic |" in lines
    assert "| Regulator phase margin, vout=0.6 | deg | 85.4 | 88.1 | at least 55 | slow_cold vout=0.6 | met on the schematic |" in lines
    assert "| Regulator phase margin, vout=2.0 | deg | 91.5 | 89.2 | at least 55 | slow_cold vout=0.6 | met on the schematic |" in lines
    assert "| ff_wcs_hot | ff | 1.32 | 3.6 | 85 | wcs |" in lines


def test_missed_row_is_listed(tmp_path):
    print("a missed row must stand in the list of rows not met")
    config, run = project(tmp_path)
    page = crossings.build(config, [run], ["make crossings"])
    summary = page.split("## Rows not met")[1].split("## rx_cml")[0]
    assert "Receiver duty-cycle distortion" in summary
    assert "Regulator phase margin" not in summary


def test_row_missing_from_table_fails(tmp_path):
    print("a row that the sign-off table lacks must fail")
    config, run = project(tmp_path, table="\n".join(TABLE.splitlines()[:3]) + "\n")
    with pytest.raises(crossings.PageError):
        crossings.build(config, [run], [])


def test_place_without_corner_fails(tmp_path):
    print("a value at a place that names no corner must fail")
    config, run = project(tmp_path, values=VALUES + "rx_dcd_300,nokit_corner,1.0,ps,schematic\n")
    with pytest.raises(crossings.PageError):
        crossings.build(config, [run], [])


def test_garbled_table_fails(tmp_path):
    print("a table line with too few cells must fail")
    config, run = project(tmp_path, table=TABLE + "| broken | line |\n")
    with pytest.raises(crossings.PageError):
        crossings.build(config, [run], [])


def test_missing_values_fail(tmp_path):
    print("a run folder without values must fail")
    config, run = project(tmp_path)
    (run / "values.csv").unlink()
    with pytest.raises(crossings.PageError):
        crossings.build(config, [run], [])

# Tests of the extracted netlist reduction

from pathlib import Path

import pytest

from layout import reduce_netlist

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def devices(text):
    return [line.split() for line in text if line.startswith("X")]


def parameter(fields, name):
    return next(reduce_netlist.value(pair.split("=", 1)[1]) for pair in fields if pair.startswith(name + "="))


def test_parallel_fingers_merge_with_their_areas():
    print("two fingers with drain and source swapped become one device of twice the width")
    text, counts = reduce_netlist.reduce(CASE.read_text().splitlines())
    switch = [fields for fields in devices(text) if fields[5] == "sg13_lv_nmos"]
    assert len(switch) == 1
    fields = switch[0]
    assert fields[1:5] == ["OUT", "G", "S", "PGND"]
    assert parameter(fields, "w") == pytest.approx(6e-6)
    assert parameter(fields, "ng") == 2
    assert parameter(fields, "ad") == pytest.approx(1.14e-12)
    assert parameter(fields, "as") == pytest.approx(0.5e-12)
    assert parameter(fields, "pd") == pytest.approx(6.76e-6)
    assert counts == {"dropped": 2, "fingers": 3, "devices": 2}


def test_shorted_dummies_drop_and_wiring_stays():
    print("the dummy finger and the dummy resistor go, the resistor and capacitors stay")
    text, _ = reduce_netlist.reduce(CASE.read_text().splitlines())
    assert not [fields for fields in devices(text) if len(set(fields[1:5])) == 1]
    resistors = [fields for fields in devices(text) if "rsil" in fields]
    assert resistors == [["X4", "S", "PGND", "PGND", "rsil", "l=56.4u", "w=2u"]]
    assert sum(line.startswith("Cw") for line in text) == 2
    assert any(line.startswith("Rfloat0") for line in text)
    assert text[-1] == ".ends cell"


def test_different_gates_stay_apart():
    print("fingers on different gates are not parallel")
    lines = CASE.read_text().splitlines()
    lines = [line.replace("X1 S G OUT", "X1 S S OUT") for line in lines]
    text, _ = reduce_netlist.reduce(lines)
    assert len([fields for fields in devices(text) if fields[5] == "sg13_lv_nmos"]) == 2


def test_garbled_line_fails():
    print("a device line with a parameter but no value must fail")
    lines = CASE.read_text().splitlines()
    lines[2] = lines[2].replace("w=3u", "w")
    with pytest.raises(reduce_netlist.NetlistError):
        reduce_netlist.reduce(lines)


def test_missing_netlist_fails(tmp_path, capsys):
    print("a missing extracted netlist must fail")
    import sys
    sys.argv = ["reduce_netlist", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]
    assert reduce_netlist.main() == 1
    assert not (tmp_path / "out.spice").exists()
    assert "no such file" in capsys.readouterr().err


def test_steering_branches_stay_apart():
    print("the OUT and dump halves of the steering pair merge within each branch, never across")
    text, counts = reduce_netlist.reduce((CASE.parent / "extracted_steering.spice").read_text().splitlines())
    branches = sorted((tuple(sorted((fields[1], fields[3]))), fields[2]) for fields in devices(text))
    assert branches == [(("OUT", "ZXO"), "VCZ"), (("VDD", "ZXD"), "VCZ"), (("ZM", "ZXD"), "ZD"), (("ZM", "ZXO"), "ZO")]
    for fields in devices(text):
        assert parameter(fields, "ng") == 2
    assert counts == {"dropped": 0, "fingers": 8, "devices": 4}

# Tests of the hv stress reading

import pytest

from measure import hv_stress, rawfile
from test_measure import write_raw

LISTING = """\
   12 : .model sg13g2_hv_nmos_psp psp103va type=+1
  926 : n.xdut.xarray.xm30.xmc.nsg13_hv_nmos out xdut.vcas xdut.xarray.xm30.x pgnd xdut.xarray.xm30.xmc:sg13g2_hv_nmos_psp w= 1.2e-04 l= 4.5e-07
  930 : n.xdut.xoutbias.xphc.nsg13_hv_pmos xdut.vcas xdut.xoutbias.hd vddh vddh xdut.xoutbias.xphc:sg13g2_hv_pmos_psp w= 5e-06
  931 : n.xdut.xbias.xn1.nsg13_lv_nmos a b 0 0 xdut.xbias.xn1:sg13g2_lv_nmos_psp w= 1e-06
  940 : n.xdut.xheadroom.xhs.nsg13_hv_nmos xdut.xheadroom.hs xdut.xheadroom.eni 0 0 xdut.xheadroom.xhs:sg13g2_hv_nmos_psp w= 2e-06
"""
NAMES = ["time", "v(out)", "v(xdut.vcas)", "v(xdut.xarray.xm30.x)", "v(pgnd)", "v(xdut.xoutbias.hd)", "v(vddh)",
         "v(xdut.xheadroom.hs)", "v(xdut.xheadroom.eni)"]


def record(tmp_path, rows):
    write_raw(tmp_path / "run.raw", NAMES, rows)
    (tmp_path / "devices.txt").write_text(LISTING)
    return tmp_path / "run.raw", tmp_path / "devices.txt"


def test_reads_only_hv_devices(tmp_path):
    print("reading the hv devices of a listing")
    devices = hv_stress.read_devices(record(tmp_path, [[0] * 9, [1] * 9])[1])
    names = [name for name, _ in devices]
    assert names == ["xdut.xarray.xm30.xmc", "xdut.xoutbias.xphc", "xdut.xheadroom.xhs"]
    assert devices[2][1] == {"d": "xdut.xheadroom.hs", "g": "xdut.xheadroom.eni", "s": "0", "b": "0"}


def test_known_stresses(tmp_path):
    print("largest terminal voltages of a known record, ground included")
    rows = [[0, 2.0, 0.0, 0.1, 0.0, 3.5, 3.6, 3.6, 0.0],
            [1e-9, 2.4, 0.0, 0.2, 0.0, 3.0, 3.6, 3.0, 1.2]]
    raw, listing = record(tmp_path, rows)
    table = hv_stress.stresses(hv_stress.read_devices(listing), rawfile.read(raw))
    assert table["xdut.xarray.xm30.xmc"]["vds"] == pytest.approx(2.2)
    assert table["xdut.xarray.xm30.xmc"]["vgd"] == pytest.approx(2.4)
    assert table["xdut.xoutbias.xphc"]["vds"] == pytest.approx(3.6)
    assert table["xdut.xoutbias.xphc"]["vgb"] == pytest.approx(0.6)
    assert table["xdut.xheadroom.xhs"]["vds"] == pytest.approx(3.6)
    assert table["xdut.xheadroom.xhs"]["vgs"] == pytest.approx(1.2)


def test_window_leaves_out_earlier_points(tmp_path):
    print("largest terminal voltages from a start time, with a larger stress before it")
    rows = [[0, 2.0, 0.0, 0.1, 0.0, 0.4, 3.6, 3.6, 0.0],
            [1e-9, 2.4, 1.2, 0.2, 0.0, 2.5, 3.6, 3.0, 1.2],
            [2e-9, 1.0, 2.5, 0.3, 0.0, 2.9, 3.6, 0.5, 1.2]]
    raw, listing = record(tmp_path, rows)
    table = hv_stress.stresses(hv_stress.read_devices(listing), rawfile.read(raw), start=0.5e-9)
    assert table["xdut.xoutbias.xphc"]["vds"] == pytest.approx(2.4)
    assert table["xdut.xarray.xm30.xmc"]["vgd"] == pytest.approx(1.5)
    assert table["xdut.xheadroom.xhs"]["vds"] == pytest.approx(3.0)
    whole = hv_stress.stresses(hv_stress.read_devices(listing), rawfile.read(raw))
    assert whole["xdut.xoutbias.xphc"]["vds"] == pytest.approx(3.6)
    assert whole["xdut.xarray.xm30.xmc"]["vgd"] == pytest.approx(2.0)


def test_window_after_the_record_fails(tmp_path):
    print("a start time after the end of the record must fail")
    raw, listing = record(tmp_path, [[0] * 9, [1e-9] + [1] * 8])
    with pytest.raises(hv_stress.StressError):
        hv_stress.stresses(hv_stress.read_devices(listing), rawfile.read(raw), start=5e-9)


def test_main_prints_in_use_figures(tmp_path, capsys, monkeypatch):
    print("the in-use figures follow the whole-record figures")
    rows = [[0, 2.0, 0.0, 0.1, 0.0, 0.4, 3.6, 3.6, 0.0],
            [1e-6, 2.4, 1.2, 0.2, 0.0, 2.5, 3.6, 3.0, 1.2]]
    raw, listing = record(tmp_path, rows)
    monkeypatch.setattr("sys.argv", ["hv_stress", str(raw), str(listing), "--in-use-from-us", "0.5"])
    assert hv_stress.main() == 0
    output = capsys.readouterr().out
    assert "hv_vds_max_v = 3.6000" in output
    assert "in_use_hv_vds_max_v = 3.0000" in output


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_either_order(order):
    print(f"worst device with the devices in order {order}")
    values = {"a": {"vds": 2.9}, "b": {"vds": 3.1}}
    table = {name: values[name] for name in order}
    assert hv_stress.worst(table, "vds") == ("b", 3.1)


def test_missing_node_fails(tmp_path):
    print("a device node that the record lacks must fail")
    raw, listing = record(tmp_path, [[0] * 9, [1] * 9])
    vectors = rawfile.read(raw)
    del vectors["v(xdut.xoutbias.hd)"]
    with pytest.raises(hv_stress.StressError):
        hv_stress.stresses(hv_stress.read_devices(listing), vectors)


def test_listing_without_hv_devices_fails(tmp_path):
    print("a listing with no hv device must fail")
    listing = tmp_path / "devices.txt"
    listing.write_text("  931 : n.xdut.xbias.xn1.nsg13_lv_nmos a b 0 0 xdut.xbias.xn1:sg13g2_lv_nmos_psp w= 1e-06\n")
    with pytest.raises(hv_stress.StressError):
        hv_stress.read_devices(listing)


def test_missing_listing_fails(tmp_path):
    print("a missing listing must fail")
    with pytest.raises(hv_stress.StressError):
        hv_stress.read_devices(tmp_path / "none.txt")


def test_main_fails_on_truncated_record(tmp_path, capsys, monkeypatch):
    print("a truncated record must end the reading with an error")
    write_raw(tmp_path / "run.raw", NAMES, [[0] * 9, [1] * 9], drop_bytes=8)
    (tmp_path / "devices.txt").write_text(LISTING)
    monkeypatch.setattr("sys.argv", ["hv_stress", str(tmp_path / "run.raw"), str(tmp_path / "devices.txt")])
    assert hv_stress.main() == 1
    assert "stress measurement failed" in capsys.readouterr().err

"""gm/ID table builder"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from driverail import gmid

CASES = Path(__file__).parent / "cases"
CASE_DEVICES = [("nfet_01v8_lvt", 1.0), ("pfet_01v8_lvt", 0.35)]


def test_parse_sweep_case():
    tables = gmid.read_sweep(CASES / "gmid_sweep.txt", CASE_DEVICES)
    nfet = tables[("nfet_01v8_lvt", 1.0)]
    pfet = tables[("pfet_01v8_lvt", 0.35)]
    assert len(nfet["vgs"]) == 19

    # Check the row at VGS = 0.5 V against the raw file
    row = int(np.argmin(abs(nfet["vgs"] - 0.5)))
    print(f"nfet_01v8_lvt at 0.5 V: gm/ID {nfet['gm_id'][row]:.3f} /V, gm/gds {nfet['gm_gds'][row]:.1f}")
    assert nfet["id"][row] == pytest.approx(4.88222025e-06)
    assert nfet["id_w"][row] == pytest.approx(4.88222025e-07)
    assert nfet["gm_id"][row] == pytest.approx(19.8859, abs=1e-3)
    assert nfet["gm_gds"][row] == pytest.approx(99.369, abs=1e-2)
    assert pfet["gm_id"][row] == pytest.approx(8.2614, abs=1e-3)
    assert np.all(pfet["id"] > 0)


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.read_sweep(tmp_path / "sweep.txt", CASE_DEVICES)


def test_truncated_sweep_raises():
    with pytest.raises(ValueError, match="line 13 has 5 fields"):
        gmid.read_sweep(CASES / "gmid_truncated.txt", CASE_DEVICES)


def test_empty_sweep_raises(tmp_path):
    empty = tmp_path / "sweep.txt"
    empty.write_text("")
    with pytest.raises(ValueError, match="too few"):
        gmid.read_sweep(empty, CASE_DEVICES)


def test_text_in_sweep_raises(tmp_path):
    lines = (CASES / "gmid_sweep.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    garbled = tmp_path / "sweep.txt"
    garbled.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="unparsed"):
        gmid.read_sweep(garbled, CASE_DEVICES)


def test_device_missing_from_sweep_raises():
    devices = CASE_DEVICES + [("nfet_01v8", 2.0)]
    with pytest.raises(ValueError, match="nfet_01v8 L = 2"):
        gmid.read_sweep(CASES / "gmid_sweep.txt", devices)


def test_table_round_trip_and_garbled_table(tmp_path):
    table = gmid.read_sweep(CASES / "gmid_sweep.txt", CASE_DEVICES)[("nfet_01v8_lvt", 1.0)]
    path = tmp_path / gmid.table_name("nfet_01v8_lvt", 1.0)
    gmid.write_table(path, table)
    again = gmid.read_table(path, "nfet_01v8_lvt", 1.0)
    assert np.allclose(again["gm_id"], table["gm_id"], rtol=1e-5)

    path.write_text(path.read_text().replace(",", ";", 3))
    with pytest.raises(ValueError):
        gmid.read_table(path, "nfet_01v8_lvt", 1.0)
    with pytest.raises(FileNotFoundError):
        gmid.read_table(tmp_path / "nothing.csv", "nfet_01v8_lvt", 1.0)


def test_lookup_outside_table_raises(tmp_path):
    table = gmid.read_sweep(CASES / "gmid_sweep.txt", CASE_DEVICES)[("nfet_01v8_lvt", 1.0)]
    gmid.write_table(tmp_path / gmid.table_name("nfet_01v8_lvt", 1.0), table)
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup("nfet_01v8_lvt", 1.0, gm_id=45.0, folder=tmp_path)
    with pytest.raises(ValueError, match="exactly one"):
        gmid.lookup("nfet_01v8_lvt", 1.0, folder=tmp_path)


def test_wrong_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(FileNotFoundError, match="nokit"):
        gmid.build(devices=CASE_DEVICES, folder=tmp_path)


def test_unknown_corner_raises(tmp_path):
    with pytest.raises(ValueError, match="corner"):
        gmid.build(corner="xx", devices=CASE_DEVICES, folder=tmp_path)


@pytest.mark.ngspice
def test_quick_sweep_tt(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    tables = gmid.build("tt", 27, devices=[("nfet_01v8_lvt", 1.0)], folder=tmp_path, step=0.05)
    table = tables[("nfet_01v8_lvt", 1.0)]
    print(f"quick sweep: gm/ID {table['gm_id'].min():.1f} to {table['gm_id'].max():.1f} /V")
    assert 25 < table["gm_id"].max() < 35
    assert table["gm_id"][-1] < 5
    assert (tmp_path / "nfet_01v8_lvt_L1.csv").is_file()

    # Look up a point and go back by its ID/W
    point = gmid.lookup("nfet_01v8_lvt", 1.0, gm_id=15, folder=tmp_path)
    print(f"quick sweep: gm/ID 15 at VGS {point['vgs']:.3f} V, ID/W {point['id_w'] * 1e6:.3f} uA/um")
    assert 0.45 < point["vgs"] < 0.7
    back = gmid.lookup("nfet_01v8_lvt", 1.0, id_w=point["id_w"], folder=tmp_path)
    assert back["gm_id"] == pytest.approx(15, abs=0.3)

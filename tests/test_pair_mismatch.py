"""Pair mismatch bench"""

import math

import pytest

from driverail import pair_mismatch

NETLIST = """\
.subckt driverail_input VDD VSS INP INN NBIAS PBIAS ND1 ND2 PD1 PD2
XMN1 ND1 INP NTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMP1 PD1 INP PTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=350 l=0.35 nf=35 ad=52.2 as=52.2 pd=370.4 ps=370.4
.ends driverail_input
"""


@pytest.fixture
def pairs():
    return pair_mismatch.build_pairs(NETLIST)


def result_text(pairs, offset=0.5):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 1"]
    lines += [f"off_{pair.name} = {offset + index:.9e}" for index, pair in enumerate(pairs)]
    return "\n".join(lines) + "\n"


def test_pairs_include_the_drawn_size(pairs):
    areas = {(pair.kind, round(pair.area, 3)) for pair in pairs}
    print("pairs:", sorted(areas))
    assert areas == {("p", 10), ("p", 30), ("p", 60), ("p", 122.5), ("n", 10), ("n", 30), ("n", 60)}

    # Drawn pair keeps its own fingers, and every pair runs at the drawn current density
    drawn = next(pair for pair in pairs if pair.label == "122p5")
    assert drawn.fingers == 35
    assert drawn.current == pytest.approx(5e-6)
    small = next(pair for pair in pairs if pair.name == "n_10")
    assert small.current / small.width == pytest.approx(5e-6 / 60)


def test_missing_instance_raises():
    with pytest.raises(ValueError, match="no instance XMP1"):
        pair_mismatch.build_pairs(NETLIST.replace("XMP1", "XMP9"))


def test_unreadable_size_raises():
    with pytest.raises(ValueError, match="no readable"):
        pair_mismatch.build_pairs(NETLIST.replace("w=60", "w=sixty"))


def test_read_offsets(tmp_path, pairs):
    log = tmp_path / "seed_1.log"
    log.write_text(result_text(pairs))
    offsets = pair_mismatch.read_offsets(log, pairs)
    assert offsets["p_10"] == pytest.approx(0.5)
    assert offsets["n_60"] == pytest.approx(len(pairs) - 0.5)


def test_missing_result_raises(tmp_path, pairs):
    with pytest.raises(FileNotFoundError):
        pair_mismatch.read_offsets(tmp_path / "seed_1.log", pairs)


def test_garbled_value_raises(tmp_path, pairs):
    log = tmp_path / "seed_1.log"
    log.write_text(result_text(pairs).replace("e-01", "x-01", 1))
    with pytest.raises(ValueError, match="unparsed"):
        pair_mismatch.read_offsets(log, pairs)


def test_missing_value_raises(tmp_path, pairs):
    lines = [line for line in result_text(pairs).splitlines() if not line.startswith("off_n_30")]
    log = tmp_path / "seed_1.log"
    log.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="no offset for n_30"):
        pair_mismatch.read_offsets(log, pairs)


def test_simulator_error_raises(tmp_path, pairs):
    log = tmp_path / "seed_1.log"
    log.write_text("Error: no such vector off_p_10\n" + result_text(pairs))
    with pytest.raises(ValueError, match="no such vector"):
        pair_mismatch.read_offsets(log, pairs)


def test_non_finite_value_raises(tmp_path, pairs):
    log = tmp_path / "seed_1.log"
    log.write_text(result_text(pairs).replace("5.000000000e-01", "nan", 1))
    with pytest.raises(ValueError, match="not finite"):
        pair_mismatch.read_offsets(log, pairs)


def test_sigma_of_known_set():
    assert pair_mismatch.sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(math.sqrt(4 / 3))
    assert pair_mismatch.sigma([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0]) == pytest.approx(2.13809, abs=1e-5)
    with pytest.raises(ValueError):
        pair_mismatch.sigma([1.0])


def test_pelgrom_fit_recovers_constant():
    areas = [10.0, 30.0, 60.0, 122.5]
    constant = 10.89 * math.sqrt(2)
    sigmas = [constant / math.sqrt(area) for area in areas]
    assert pair_mismatch.pelgrom(areas, sigmas) == pytest.approx(constant)


def test_report_names_and_per_device_constant(pairs):
    offsets = {}
    for pair in pairs:
        spread = pair_mismatch.KIT_AVT[pair.kind] * math.sqrt(2 / pair.area)
        offsets[pair.name] = [spread, -spread, spread, -spread]
    figures = pair_mismatch.report(pairs, offsets)
    assert "sigma_p_122p5um2_mv" in figures
    assert "sigma_n_60um2_mv" in figures

    # Four samples of plus and minus s give a sigma of s times sqrt(4/3)
    assert figures["avt_p_mv_um"] == pytest.approx(10.89 * math.sqrt(4 / 3))
    assert figures["avt_n_mv_um"] == pytest.approx(5.456 * math.sqrt(4 / 3))


def test_identical_draws_raise(pairs):
    offsets = {pair.name: [0.3, 0.3, 0.3] for pair in pairs}
    with pytest.raises(ValueError, match="same offset"):
        pair_mismatch.report(pairs, offsets)

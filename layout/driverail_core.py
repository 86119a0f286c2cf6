# driverail_core layout

import argparse
from pathlib import Path

import gdstk

from primitives import (MET1, MET2, MET3, NWELL, TAP_WIDTH, TRUNK, TRUNK_PITCH, TRUNK_SETBACK,
                        WELL_GAP, WELL_MARGIN, Row, fingers, half_width, label, rect, region, trunk,
                        with_dummies, write)


# driverail_core

def core_rows():
    # XMNT, 4 fingers of 7.5 um
    n_tail = Row("n_tail", "nfet_01v8", 4000, 7500,
                 with_dummies(fingers("AA", {"A": ("VSS", "NBIAS", "NTAIL")})), "VSS")

    # XMN1 and XMN2, 12 fingers of 5 um each
    n_pair = Row("n_pair", "nfet_01v8_lvt", 1000, 5000,
                 with_dummies(fingers("ABBA" * 3, {"A": ("NTAIL", "INP", "ND1"),
                                                   "B": ("NTAIL", "INN", "ND2")})), "VSS")

    # XMNB1 and XMNB2, 12 fingers of 10 um each
    mirror = Row("mirror", "nfet_01v8", 2000, 10000,
                 with_dummies(fingers("ABBA" * 3, {"A": ("VSS", "SN", "PD1"),
                                                   "B": ("VSS", "SN", "PD2")})), "VSS")

    # XMNC1 and XMNC2, 8 fingers of 2.5 um each
    n_cascode = Row("n_cascode", "nfet_01v8_lvt", 1000, 2500,
                    with_dummies(fingers("ABBA" * 2, {"A": ("PD1", "NCASC", "GN"),
                                                      "B": ("PD2", "NCASC", "SN")})), "VSS")

    # XMPS1 and XMPS2, 12 fingers of 20 um each over two rows
    sources = {"A": ("VDD", "PBIAS", "ND1"), "B": ("VDD", "PBIAS", "ND2")}
    sources_low = Row("sources_low", "pfet_01v8", 4000, 20000,
                      with_dummies(fingers("ABBAAB", sources)), "VDD")
    sources_high = Row("sources_high", "pfet_01v8", 4000, 20000,
                       with_dummies(fingers("BAABBA", sources)), "VDD")

    # XMPC1 and XMPC2, 16 fingers of 10 um each
    p_cascode = Row("p_cascode", "pfet_01v8_lvt", 1000, 10000,
                    with_dummies(fingers("ABBA" * 4, {"A": ("ND1", "PCASC", "GP"),
                                                      "B": ("ND2", "PCASC", "SP")})), "VDD")

    # XMPT, 12 fingers of 10 um
    p_tail = Row("p_tail", "pfet_01v8", 4000, 10000,
                 with_dummies(fingers("A" * 6, {"A": ("VDD", "PBIAS", "PTAIL")})), "VDD")

    # XMP1 and XMP2, 28 fingers of 12.5 um each
    p_pair = Row("p_pair", "pfet_01v8_lvt", 350, 12500,
                 with_dummies(fingers("ABBA" * 7, {"A": ("PTAIL", "INP", "PD1"),
                                                   "B": ("PTAIL", "INN", "PD2")})), "VDD")

    return [n_tail, n_pair, mirror, n_cascode], [sources_low, sources_high, p_cascode, p_tail], [p_pair]


LEFT_LANES = ["INP", "ND1", "PD1", "GP", "GN", "NBIAS", "PBIAS"]
RIGHT_LANES = ["INN", "ND2", "PD2", "SP", "SN", "NCASC", "PCASC"]
PORTS = ["INP", "INN", "NBIAS", "NCASC", "PBIAS", "PCASC", "SP", "SN", "GP", "GN"]


def core(library):
    cell = library.new_cell("driverail_core")
    n_rows, p_rows, pair_rows = core_rows()
    rows = n_rows + p_rows + pair_rows
    half = half_width(rows)

    # set trunk lanes outside the rings, side 1 on the left
    lanes = {}
    for index, (left, right) in enumerate(zip(LEFT_LANES, RIGHT_LANES)):
        offset = half + TRUNK_SETBACK + index * TRUNK_PITCH
        lanes[left], lanes[right] = -offset, offset
    reach = {net: (x - 500, x + 500) for net, x in lanes.items()}

    # stack the NMOS rows, the main n-well and the P pair's own part of it
    n_top = region(cell, n_rows, 0, half, reach)
    p_bottom = n_top + 2 * WELL_MARGIN
    p_top = region(cell, p_rows, p_bottom, half, reach)
    pair_bottom = p_top + 2 * WELL_MARGIN + WELL_GAP
    region(cell, pair_rows, pair_bottom, half, reach)

    # join the P pair's well by one bridge and its ring to VDD by one strap
    bridge = 2500
    rect(cell, NWELL, bridge - 1000, p_top, bridge + 1000, pair_bottom)
    rect(cell, MET1, bridge - 300, p_top - TAP_WIDTH, bridge + 300, pair_bottom + TAP_WIDTH)

    # feed each tail up the centre line, so both halves of its pair see the same route
    trunk(cell, "NTAIL", 0, n_rows)
    trunk(cell, "PTAIL", 0, p_rows + pair_rows)

    # run trunks and label ports
    for net, x in lanes.items():
        low, high = trunk(cell, net, x, rows)
        if net in PORTS:
            label(cell, MET3, net, x - TRUNK // 2, high - 1000, x + TRUNK // 2, high)
    label(cell, MET1, "VSS", -half, n_top - TAP_WIDTH, -half + TAP_WIDTH, n_top)
    label(cell, MET1, "VDD", -half, p_bottom, -half + TAP_WIDTH, p_bottom + TAP_WIDTH)
    return cell


# Lone fingers for the first checks

UNITS = {
    "unit_nfet_l4": ("nfet_01v8", 4000, 7500),
    "unit_nfet_l2": ("nfet_01v8", 2000, 10000),
    "unit_nfet_lvt_l1": ("nfet_01v8_lvt", 1000, 2500),
    "unit_pfet_l4": ("pfet_01v8", 4000, 20000),
    "unit_pfet_lvt_l1": ("pfet_01v8_lvt", 1000, 10000),
    "unit_pfet_lvt_l0p35": ("pfet_01v8_lvt", 350, 12500),
}


def unit(library, name):
    cell = library.new_cell(name)
    device, length, width = UNITS[name]
    row = Row(name, device, length, width, [["S", "G", "D"]], "B")
    half = half_width([row])
    region(cell, [row], 0, half)
    for net, y in row.bus_y.items():
        label(cell, MET2, net, -200, y - 200, 200, y + 200)
    label(cell, MET1, "B", -half, 0, -half + TAP_WIDTH, TAP_WIDTH)
    return cell


def main():
    parser = argparse.ArgumentParser(description="Draw driverail_core in SKY130.")
    parser.add_argument("--unit", choices=sorted(UNITS), help="write one lone finger instead of the core")
    parser.add_argument("--out", type=Path, help="GDS file to write")
    args = parser.parse_args()

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    if args.unit:
        cell = unit(library, args.unit)
        out = args.out or Path("build/layout_units") / f"{args.unit}.gds"
    else:
        cell = core(library)
        out = args.out or Path("build/gds/driverail_core.gds")
    write(library, cell, out)


if __name__ == "__main__":
    main()

# driverail_bias layout

import argparse
import math
from pathlib import Path

import gdstk

from primitives import (MET1, MET2, MET3, MET4, TAP_WIDTH, TRUNK, TRUNK_PITCH, TRUNK_SETBACK,
                        WELL_MARGIN, Row, half_width, label, mim, rect, region, res_chain, tap_strip, via1,
                        snap, via2, via3, via_stack, with_dummies, write)


# driverail_bias

def interleave(drains, gate, rail, rail_end=False):
    """One island of single fingers whose drains alternate with the rail, each interior drain
    strip shared by two fingers of one device."""
    island = [drains[0]]
    for drain in drains[1:]:
        island += [gate, rail, gate, drain]
    if rail_end:
        island += [gate, rail]
    return island


def bias_rows():
    # XMN0 to XMN3 in 15 um fingers, one each for the units and three for XMN3
    first = interleave(["IREF", "NREP", "PBIAS"], "NBIAS", "VSS")
    second = interleave(["PCASC", "NREP"], "NBIAS", "VSS")
    units = with_dummies([first + ["PBIAS", "PBIAS"], ["PCASC", "PCASC"] + second])

    # XMNA, three more units for the wake-up aid, at the row's end
    aid = ["PAID", "NBIAS", "VSS", "NBIAS", "PAID", "NBIAS", "VSS"]
    n_units = Row("n_units", "nfet_01v8", 4000, 15000, units + [aid], "VSS")

    # XMN4, XMEIN and XMRDN
    n_lvt = Row("n_lvt", "nfet_01v8_lvt", 1000, 1300,
                [["NREP", "NCASC", "NCASC"], ["VSS", "ENFB", "ENI"], ["VSS", "RDYB", "RDY"]], "VSS",
                sizes=[(1000, 1300), (500, 1000), (500, 2000)])

    # ready detector, trigger stack, switches and clamps
    n_logic = Row("n_logic", "nfet_01v8", 500, 1000,
                  [["VSS", "NBIAS", "DET"],
                   ["PAID", "RDYB", "PBIAS"],
                   ["NBIAS", "ENB", "VSS", "ENB", "DET"],
                   ["ENB", "ENI", "VSS", "DET", "RDYB"],
                   ["VSS", "RDYB", "NCASC"],
                   ["VSS", "ENRC", "ENSN", "ENRC", "ENFB"],
                   ["VDD", "ENFB", "ENSN"],
                   ["IREF", "ENI", "IBIAS"]], "VSS",
                  sizes=[(4000, 7500), (500, 2000), (500, 1000), (500, 1000), (500, 1000),
                         (2000, 2000), (1000, 2000), (1000, 5000)])

    # XMP0, XMP1, XMP3 and XMPD in 10 um fingers, 5, 6, 6 and 6 of them
    p_units = Row("p_units", "pfet_01v8", 4000, 10000,
                  with_dummies([interleave(["PBIAS"] + ["PREP", "NCASC", "DET", "PBIAS"] * 2 + ["PREP", "NCASC", "DET"],
                                           "PBIAS", "VDD", True)]), "VDD")

    # XMP2, trigger stack and lvt inverter halves
    p_lvt = Row("p_lvt", "pfet_01v8_lvt", 1000, 10000,
                [["PREP", "PCASC", "PCASC"], ["VDD", "ENRC", "ENSP", "ENRC", "ENFB"], ["ENB", "ENI", "VDD", "DET", "RDYB"]],
                "VDD", sizes=[(1000, 10000), (2000, 1000), (500, 2000)])

    # trigger feedback, inverters and clamps
    p_logic = Row("p_logic", "pfet_01v8", 500, 2000,
                  [["ENSP", "ENFB", "VSS"], ["ENI", "ENFB", "VDD", "RDY", "PCASC"], ["PBIAS", "ENI", "VDD", "RDYB", "RDY"]],
                  "VDD", sizes=[(500, 2000), (500, 2000), (500, 4000)])

    # keep the logic rows at the block's edges and the unit rows beside each other
    return [n_logic, n_lvt, n_units], [p_units, p_lvt, p_logic]


LEFT_LANES = ["VSS", "IREF", "NBIAS", "ENI", "PBIAS", "ENFB", "RDYB", "PREP", "NREP", "IBIAS"]
RIGHT_LANES = ["VDD", "EN", "ENRC", "RDY", "ENB", "PCASC", "NCASC", "DET", "PAID", "ENSP"]
PORTS = ["IBIAS", "EN", "NBIAS", "NCASC", "PBIAS", "PCASC", "RDY", "RDYB"]

# MIMs beside the short rows: top net, bottom rail, side, tap strip, and whether it stands on the
# strip or hangs under it
MIMS = [
    ("ENRC", "VSS", 1, 0, "on", 22000),
    ("ENI", "VSS", -1, 0, "on", 5000),
    ("RDY", "VSS", 1, 1, "on", 5000),
    ("NBIAS", "VSS", -1, 3, "under", 10000),
    ("ENFB", "VDD", -1, 1, "on", 5000),
    ("RDYB", "VDD", -1, 2, "under", 5000),
    ("ENB", "VDD", 1, 1, "on", 5000),
]

# resistor segments, length and count, as the netlist lists them
XRNB = (8635, 2)
XREN = (47720, 4)


def lying_chain(cell, length, count, side, x, top):
    """A meander of an even number of segments turned to lie along x, its free heads toward
    side (-1 left, 1 right) and its outer end at x, its top at top. Returns its extent and heads."""
    flat = gdstk.Cell("chain")
    heads = res_chain(flat, 0, 0, length, count)
    shapes = flat.polygons
    for shape in shapes:
        shape.rotate(side * math.pi / 2)
    (x0, y0), (x1, y1) = gdstk.Cell("extent").add(*shapes).bounding_box()
    dx = x - (x1 if side > 0 else x0) * 1000
    dy = top - y1 * 1000
    for shape in shapes:
        shape.translate(dx / 1000, dy / 1000)
        shape.points[:] = (shape.points * 200).round() / 200
        cell.add(shape)
    turned = [(-side * hy + dx, side * hx + dy) for hx, hy in heads]
    turned = [(snap(hx), snap(hy)) for hx, hy in turned]
    return (x0 * 1000 + dx, y0 * 1000 + dy), (x1 * 1000 + dx, y1 * 1000 + dy), turned


def bias(library):
    cell = library.new_cell("driverail_bias")
    n_rows, p_rows = bias_rows()
    half = half_width(n_rows + p_rows)

    # set trunk lanes outside the rings
    lanes = {}
    for index, net in enumerate(LEFT_LANES):
        lanes[net] = -(half + TRUNK_SETBACK + index * TRUNK_PITCH)
    for index, net in enumerate(RIGHT_LANES):
        lanes[net] = half + TRUNK_SETBACK + index * TRUNK_PITCH
    reach = {net: (x - 500, x + 500) for net, x in lanes.items()}
    points = {net: [] for net in lanes}

    # stack the NMOS rows and the n-well rows, keeping the tap strips' heights
    taps = {}
    for rows, bottom, rail in ((n_rows, 0, "VSS"), (p_rows, None, "VDD")):
        if bottom is None:
            bottom = taps["VSS"][-1] + TAP_WIDTH + 2 * WELL_MARGIN
        top = region(cell, rows, bottom, half, reach)
        y = bottom
        taps[rail] = [y]
        for row in rows:
            y += TAP_WIDTH + row.below + row.above
            taps[rail].append(y)
        assert y + TAP_WIDTH == top
        for row in rows:
            for net, bus in row.bus_y.items():
                points.setdefault(net, []).append(("bus", bus))

    # tie the rails to their lanes from a ring's tap strip
    for rail, strip in (("VSS", taps["VSS"][-1]), ("VDD", taps["VDD"][0])):
        x = lanes[rail]
        middle = strip + TAP_WIDTH // 2
        rect(cell, MET1, min(x, -half if x < 0 else half) - 200, strip, max(x, -half if x < 0 else half) + 200,
             strip + TAP_WIDTH)
        via_stack(cell, x, middle)
        points[rail].append(("stack", middle))

    # place each MIM by the ring's edge on a tap strip of its bottom rail, and drop its plate there
    plates = []
    for net, rail, side, boundary, stand, size in MIMS:
        strip = taps[rail][boundary]
        middle = strip + TAP_WIDTH // 2
        y0 = strip + TAP_WIDTH + 300 if stand == "on" else strip - 300 - size
        x_inner = half - TAP_WIDTH - 1500
        x0 = x_inner - size if side > 0 else -x_inner
        left, bottom, right, top = mim(cell, x0, y0, size, size)

        # check that plates stay apart, since overlapping capm merges two MIMs into one
        for other in plates:
            if left < other[2] + 1200 and other[0] < right + 1200 and bottom < other[3] + 1200 and other[1] < top + 1200:
                raise SystemExit(f"the MIM on {net} comes within 1.2 um of another")
        plates.append((left, bottom, right, top))
        if stand == "on":
            rect(cell, MET3, left, middle - 250, right, bottom)
        else:
            rect(cell, MET3, left, top, right, middle + 250)
        for x in range(left + 400, right - 300, 2000):
            via_stack(cell, x, middle)

        # run the top plate out to its lane on met4
        strap = y0 + size // 2
        x = lanes[net]
        rect(cell, MET4, min(x, x0 + size // 2) - 250, strap - 250, max(x, x0 + size // 2) + 250, strap + 250)
        rect(cell, MET3, x - 200, strap - 200, x + 200, strap + 200)
        via3(cell, x, strap)
        points[net].append(("via3", strap))

    # lay XRNB beside the reference, level with the unit row's channel, and XREN under the NMOS ring
    units = n_rows[-1]
    channel = taps["VSS"][-2] + TAP_WIDTH + units.below
    resistors = [(XRNB, "IREF", "NBIAS", -1, -(half - TAP_WIDTH - 1500), channel + 8000),
                 (XREN, "EN", "ENRC", 1, half - 3000, -1000)]
    bottom = 0
    for (length, count), first, last, side, x, top in resistors:
        (left, low), (right, high), heads = lying_chain(cell, length, count, side, x, top)
        bottom = min(bottom, snap(low))

        # run each free head out to its lane on met2
        for (hx, hy), net in zip(heads, (first, last)):
            lane = lanes[net]
            rect(cell, MET1, hx - 200, hy - 200, hx + 200, hy + 200)
            via1(cell, hx, hy)
            rect(cell, MET2, min(hx, lane) - 200, hy - 200, max(hx, lane) + 200, hy + 200)
            via2(cell, lane, hy)
            points[net].append(("bus", hy))

    # tie the substrate under and beside the resistors
    low = bottom - 1500 - TAP_WIDTH
    tap_strip(cell, "n", -half, low, half, low + TAP_WIDTH, TAP_WIDTH + 200)
    tap_strip(cell, "n", -half, low, -half + TAP_WIDTH, 0)
    tap_strip(cell, "n", half - TAP_WIDTH, low, half, 0)

    # a net without a lane must stay on one bus
    for net, found in points.items():
        if net not in lanes and len(found) > 1:
            raise SystemExit(f"{net} has {len(found)} buses and no lane")

    # run trunks and label ports
    for net, x in lanes.items():
        ys = [y for _, y in points[net]]
        if not ys:
            raise SystemExit(f"lane {net} has nothing to join")
        low, high = min(ys) - 1000, max(ys) + 1000
        rect(cell, MET3, x - TRUNK // 2, low, x + TRUNK // 2, high)
        for kind, y in points[net]:
            if kind == "bus":
                via2(cell, x, y)
        if net in PORTS:
            label(cell, MET3, net, x - TRUNK // 2, high - 1000, x + TRUNK // 2, high)
    label(cell, MET1, "VSS", -half, 0, -half + TAP_WIDTH, TAP_WIDTH)
    label(cell, MET1, "VDD", -half, taps["VDD"][0], -half + TAP_WIDTH, taps["VDD"][0] + TAP_WIDTH)
    return cell


# Lone passives for the first checks

def unit_mim(library, name, side):
    cell = library.new_cell(name)
    left, bottom, right, top = mim(cell, 0, 0, side, side)

    # bring the bottom plate out to a via stack clear of the capm
    rect(cell, MET3, right, bottom, right + 1500, top)
    via_stack(cell, right + 900, (bottom + top) // 2)
    label(cell, MET4, "TOP", side // 2 - 500, side // 2 - 500, side // 2 + 500, side // 2 + 500)
    label(cell, MET3, "BOT", right + 100, bottom, right + 600, bottom + 500)
    return cell


def unit_res(library, name, length, count):
    cell = library.new_cell(name)
    (x0, y0), (x1, y1) = res_chain(cell, 0, 0, length, count)
    label(cell, MET1, "A", x0 - 125, y0 - 125, x0 + 125, y0 + 125)
    label(cell, MET1, "B", x1 - 125, y1 - 125, x1 + 125, y1 + 125)

    # tie the substrate beside the resistor
    tap_strip(cell, "n", -3000, -2000, -3000 + TAP_WIDTH, length + 2000)
    label(cell, MET1, "VSS", -3000, -2000, -3000 + TAP_WIDTH, -1500)
    return cell


UNITS = {
    "unit_mim_10": lambda library, name: unit_mim(library, name, 10000),
    "unit_mim_5": lambda library, name: unit_mim(library, name, 5000),
    "unit_res_20": lambda library, name: unit_res(library, name, 20000, 1),
    "unit_res_chain": lambda library, name: unit_res(library, name, 47720, 4),
}


def main():
    parser = argparse.ArgumentParser(description="Draw driverail_bias in SKY130.")
    parser.add_argument("--unit", choices=sorted(UNITS), help="write one lone device instead of the block")
    parser.add_argument("--out", type=Path, help="GDS file to write")
    args = parser.parse_args()

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    if args.unit:
        cell = UNITS[args.unit](library, args.unit)
        out = args.out or Path("build/layout_units") / f"{args.unit}.gds"
    else:
        cell = bias(library)
        out = args.out or Path("build/gds/driverail_bias.gds")
    write(library, cell, out)


if __name__ == "__main__":
    main()

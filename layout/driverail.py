# driverail top cell layout

import argparse
import math
from pathlib import Path

import gdstk

from primitives import (BOUNDARY, CAPM, MET1, MET2, MET3, MET4, MET5, TAP_WIDTH, VIA1, VIA2, VIA3, VIA4, cuts,
                        label, rect, snap, um, write)

GDS = Path("build/gds")

# Floorplan: the bias block at the bottom left and the core above it, both mirrored so that
# the lanes they share with the output stage face it across one vertical channel, and the output
# stage on the right with its Miller plate at the cell's right edge. A horizontal channel between
# the bias block and the core takes the cascode biases, the ready line and SP and SN. No bias line
# runs beside OUT or a VDD strap here, and the VSS spine covers the vertical channel's lines.
CHANNEL = 4000           # vertical channel between the left column and the output stage
GAP = 7000               # horizontal channel between the bias block and the core
OUTPUT_RAISE = 32500     # output stage's origin above the cell's bottom edge, so its lanes meet the others
EDGE = 2000              # cell edge beyond the core's top
OUT_MARGIN = 3500        # cell edge beyond the output stage, room for the OUT pin's vias

# Straps for the output current. The short-circuit rows allow 20 mA. The straps follow the output
# stage's rule, 1.5 mA/um on met3, met4 and met5 (the open_pdks maintainer's estimated
# electromigration figure for the kit's aluminium, below the kit's tech LEF at 90 C), so the
# supply spines and the OUT pin are 13.4 um wide. The kit's tech LEF gives 0.48 mA a via3 and
# 2.49 mA a via4 at 90 C. Scaled by the same ratio as the metal (1.5 against 6.8 mA/um), 20 mA
# needs 189 via3 and 37 via4, and every array below is checked against those counts.
STRAP_CURRENT = 20.0     # mA
STRAP_DENSITY = 1.5      # mA/um
STRAP = 13400
VIA3_NEEDED = 189
VIA4_NEEDED = 37
assert STRAP >= 1000 * STRAP_CURRENT / STRAP_DENSITY
assert VIA3_NEEDED >= STRAP_CURRENT / (0.48 * STRAP_DENSITY / 6.8)
assert VIA4_NEEDED >= STRAP_CURRENT / (2.49 * STRAP_DENSITY / 6.8)

# Track widths and the kit's spacings, met3 and met4 at the 0.4 um that their wide shapes need
WIRE = 400
SPACE = {MET2: 140, MET3: 400, MET4: 400, MET5: 1600}
RAIL = 1600              # met5 width for the blocks' own supply ties


class Block:
    """A drawn block placed by its origin, mirrored left to right where asked."""

    def __init__(self, name, mirrored):
        library = gdstk.read_gds(GDS / f"{name}.gds")
        self.cell = [cell for cell in library.top_level() if cell.name == name][0]
        self.name = name
        self.mirrored = mirrored
        (left, bottom), (right, top) = self.cell.bounding_box()
        self.box = [round(value * 1000) for value in (left, bottom, right, top)]
        self.origin = (0, 0)

    def place(self, x, y):
        self.origin = (x, y)

    def rect(self, x0, y0, x1, y1):
        ox, oy = self.origin
        if self.mirrored:
            return ox - x1, oy + y0, ox - x0, oy + y1
        return ox + x0, oy + y0, ox + x1, oy + y1

    @property
    def outline(self):
        return self.rect(*self.box)

    def shapes(self, layer):
        found = []
        for polygon in self.cell.get_polygons(layer=layer[0], datatype=layer[1]):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(self.rect(*(round(value * 1000) for value in (x0, y0, x1, y1))))
        return found

    def port(self, net, layer):
        """The shape on layer under the block's own label for net, as a lane or strap."""
        for text in self.cell.get_labels():
            if text.text != net or text.layer != layer[0]:
                continue
            x, y = (round(value * 1000) for value in text.origin)
            for polygon in self.cell.get_polygons(layer=layer[0], datatype=layer[1]):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                box = [round(value * 1000) for value in (x0, y0, x1, y1)]
                if box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                    return self.rect(*box)
        raise SystemExit(f"driverail: {self.name} has no {net} label on layer {layer[0]}")

    def ring(self, net):
        """The heights of the bottom and top strips of the tap ring that carries the block's
        label for net, from the ring's side strip under the label."""
        for text in self.cell.get_labels():
            if text.text == net and text.layer == MET1[0]:
                x, y = text.origin
                sides = [polygon.bounding_box() for polygon in self.cell.get_polygons(layer=MET1[0], datatype=MET1[1])
                         if polygon.contain((x, y))]
                (_, bottom), (_, top) = max(sides, key=lambda box: box[1][1] - box[0][1])
                oy = self.origin[1]
                return oy + round(bottom * 1000) + TAP_WIDTH // 2, oy + round(top * 1000) - TAP_WIDTH // 2
        raise SystemExit(f"driverail: {self.name} has no {net} label on met1")

    def reference(self):
        ox, oy = self.origin
        if self.mirrored:
            return gdstk.Reference(self.cell, (um(ox), um(oy)), rotation=math.pi, x_reflection=True)
        return gdstk.Reference(self.cell, (um(ox), um(oy)))


class Top:
    """The top cell's own shapes, kept by net so that each new one is checked against the blocks'
    metal and every other net's."""

    def __init__(self, cell, blocks):
        self.cell = cell
        self.drawn = {layer: [] for layer in SPACE}
        self.fixed = {layer: [shape for block in blocks for shape in block.shapes(layer)] for layer in SPACE}
        self.capm = [shape for block in blocks for shape in block.shapes(CAPM)]

    def touching(self, layer, box):
        """The blocks' shapes on layer that overlap or abut box, so belong to its net."""
        return [other for other in self.fixed[layer]
                if other[0] <= box[2] and box[0] <= other[2] and other[1] <= box[3] and box[1] <= other[3]]

    def clear(self, layer, box, net, own=()):
        return not self.blocking(layer, box, net, own)

    def blocking(self, layer, box, net, own=()):
        """The first shape, the blocks' or another net's, closer to box than the layer's spacing."""
        space = SPACE[layer]
        x0, y0, x1, y1 = box
        others = [other for other in self.fixed[layer] if other not in own]
        others += [other for other_net, other in self.drawn[layer] if other_net != net]
        for other in others:
            if x0 - space < other[2] and other[0] < x1 + space and y0 - space < other[3] and other[1] < y1 + space:
                return other

        # keep met3 off another net's capm by the kit's 1.34 um (capm.11); a capm on a plate
        # that the shape joins sits on its own net
        if layer == MET3:
            for other in self.capm:
                if any(plate[0] <= other[0] and other[2] <= plate[2] and plate[1] <= other[1] and other[3] <= plate[3]
                       for plate in own):
                    continue
                if x0 - 1400 < other[2] and other[0] < x1 + 1400 and y0 - 1400 < other[3] and other[1] < y1 + 1400:
                    return other
        return None

    def add(self, layer, box, net, own=()):
        other = self.blocking(layer, box, net, own)
        assert other is None, \
            f"{net} on {layer} at {[um(value) for value in box]} is too close to {[um(value) for value in other]}"
        self.drawn.setdefault(layer, []).append((net, box))
        rect(self.cell, layer, *box)

    def via3(self, x, y):
        rect(self.cell, VIA3, x - 100, y - 100, x + 100, y + 100)

    def jumper(self, net, y, x0, x1, lanes):
        """A straight met4 track at y from x0 to x1, dropping by via3 onto each met3 lane listed."""
        left, right = min(x0, x1) - 300, max(x0, x1) + 300
        self.add(MET4, (left, y - WIRE // 2, right, y + WIRE // 2), net)
        for x in lanes:
            self.via3(x, y)

    def free_y(self, net, x0, x1, low, high, prefer):
        """The free height nearest prefer for a jumper from x0 to x1, within low and high."""
        left, right = min(x0, x1) - 300, max(x0, x1) + 300
        prefer = snap(prefer)
        for step in range(0, 2 * (high - low) // 50 + 2):
            y = prefer + (step + 1) // 2 * 50 * (1 if step % 2 else -1)
            if low <= y <= high and self.clear(MET4, (left, y - WIRE // 2, right, y + WIRE // 2), net):
                return y
        raise SystemExit(f"driverail: no room for the {net} track between {um(low)} and {um(high)} um")


def centre(box):
    return (box[0] + box[2]) // 2


def inside(box):
    """The range of a lane in which a via3 lands with its enclosure."""
    return box[1] + 300, box[3] - 300


def overlap(*ranges):
    low = max(low for low, _ in ranges)
    high = min(high for _, high in ranges)
    assert low <= high, f"lanes {ranges} do not meet"
    return low, high


def via_array(cell, layer, x0, y0, x1, y1, size, pitch, inset):
    count = 0
    for x in cuts(x0 + inset, x1 - inset, size, pitch):
        for y in cuts(y0 + inset, y1 - inset, size, pitch):
            rect(cell, layer, x, y, x + size, y + size)
            count += 1
    return count


def driverail(library):
    bias = Block("driverail_bias", mirrored=True)
    core = Block("driverail_core", mirrored=True)
    output = Block("driverail_output", mirrored=False)

    # place the blocks, left column's right edges aligned
    bias.place(bias.box[2], -bias.box[1])
    column = bias.outline[2]
    core.place(column + core.box[0], bias.outline[3] + GAP - core.box[1])
    output.place(column + CHANNEL - output.box[0], OUTPUT_RAISE)
    top_edge = max(core.outline[3], output.outline[3]) + EDGE
    right_edge = output.outline[2] + OUT_MARGIN

    cell = library.new_cell("driverail")
    for block in (bias, core, output):
        cell.add(block.reference())
    top = Top(cell, [bias, core, output])
    lane = {(block.name, net): block.port(net, MET3)
            for block, nets in ((bias, ["NBIAS", "PBIAS", "NCASC", "PCASC", "RDY", "RDYB", "IBIAS", "EN"]),
                                (core, ["INP", "INN", "NBIAS", "PBIAS", "NCASC", "PCASC", "SP", "SN", "GP", "GN"]),
                                (output, ["NBIAS", "PBIAS", "RDY", "RDYB", "SP", "SN", "GP", "GN"]))
            for net in nets}

    def extend(block, net, y):
        """Continue a lane up or down its own column to y."""
        x0, y0, x1, y1 = lane[(block.name, net)]
        box = (x0, min(y, y0), x1, max(y, y1))
        top.add(MET3, box, net, own=top.touching(MET3, lane[(block.name, net)]))
        lane[(block.name, net)] = box
        return centre(box)

    # supply spines in met5 over the output stage's lane side, VSS from the bottom edge and VDD
    # from the top edge, each joined to the output stage's strap by a met4 band
    spine_x0 = output.outline[0]
    spine_x1 = spine_x0 + STRAP
    bands = {}
    for net in ("VSS", "VDD"):
        strap = output.port(net, MET3)
        blocked = [shape[0] for shape in output.shapes(MET4)
                   if shape[1] < strap[3] and shape[3] > strap[1] and strap[0] < shape[0] < strap[2]]
        exposed = (strap[0], strap[1], min(blocked) - SPACE[MET4], strap[3])
        band = (spine_x0, strap[1], exposed[2], strap[3])
        top.add(MET4, band, net)
        count = via_array(cell, VIA3, *exposed, 200, 400, 100)
        assert count >= VIA3_NEEDED, f"{net} strap has {count} via3"
        count = via_array(cell, VIA4, spine_x0, strap[1], spine_x1, strap[3], 800, 1600, 310)
        assert count >= VIA4_NEEDED, f"{net} band has {count} via4"
        bands[net] = band
    vss_spine = (spine_x0, 0, spine_x1, bands["VSS"][3])
    vdd_spine = (spine_x0, bands["VDD"][1], spine_x1, top_edge)
    top.add(MET5, vss_spine, "VSS")
    top.add(MET5, vdd_spine, "VDD")

    # supply pins at the spines' ends, met4 under a via4 array
    for net, y0, y1 in (("VSS", 0, 10000), ("VDD", top_edge - 10000, top_edge)):
        pin = (spine_x0, y0, spine_x1, y1)
        top.add(MET4, pin, net)
        count = via_array(cell, VIA4, *pin, 800, 1600, 310)
        assert count >= VIA4_NEEDED, f"{net} pin has {count} via4"
        label(cell, MET4, net, *pin)

    # GP and GN, each one straight track from the core to the output stage
    for net in ("GP", "GN"):
        start, end = lane[("driverail_core", net)], lane[("driverail_output", net)]
        low, high = overlap(inside(start), inside(end))
        y = top.free_y(net, centre(start), centre(end), low, high, (low + high) // 2)
        top.jumper(net, y, centre(start), centre(end), [centre(start), centre(end)])

    # horizontal channel tracks, from the bias block's top up
    track = bias.outline[3] + 1700
    tracks = {net: track + index * 1000 for index, net in enumerate(["RDY", "NCASC", "PCASC", "SN", "SP"])}
    tracks["PBIAS"] = tracks["NCASC"]

    # NCASC and PCASC, up the bias block's columns, across and up the core's
    for net in ("NCASC", "PCASC"):
        y = tracks[net]
        start, end = extend(bias, net, y + 200), extend(core, net, y - 200)
        top.jumper(net, y, start, end, [start, end])

    # SP and SN, down the core's columns and across both channels to the output stage
    for net in ("SN", "SP"):
        y = tracks[net]
        start, end = extend(core, net, y - 200), lane[("driverail_output", net)]
        assert inside(end)[0] <= y <= inside(end)[1], f"{net} track misses the output stage's lane"
        top.jumper(net, y, start, centre(end), [start, centre(end)])

    # PBIAS, bias block to core in the horizontal channel, then from the core's column to the
    # output stage
    y = tracks["PBIAS"]
    start = extend(bias, "PBIAS", y + 200)
    column_x = extend(core, "PBIAS", y - 200)
    top.jumper("PBIAS", y, start, column_x, [start, column_x])
    end = lane[("driverail_output", "PBIAS")]
    low, high = overlap(inside(lane[("driverail_core", "PBIAS")]), inside(end))
    y = top.free_y("PBIAS", column_x, centre(end), low, high, (low + high) // 2)
    top.jumper("PBIAS", y, column_x, centre(end), [column_x, centre(end)])

    # vertical channel lanes for NBIAS and RDY
    nbias_x = column + 1100 + WIRE // 2
    rdy_x = nbias_x + 1000

    # NBIAS, one track from the bias block over its channel lane to the output stage, then up the
    # lane to the core's short NBIAS lane
    start, end = lane[("driverail_bias", "NBIAS")], lane[("driverail_output", "NBIAS")]
    low, high = overlap(inside(start), inside(end))
    y_low = top.free_y("NBIAS", centre(start), centre(end), low, high, (low + high) // 2)
    core_nbias = lane[("driverail_core", "NBIAS")]
    y_high = (core_nbias[1] + core_nbias[3]) // 2
    top.add(MET3, (nbias_x - WIRE // 2, y_low - 200, nbias_x + WIRE // 2, y_high + 200), "NBIAS")
    top.jumper("NBIAS", y_low, centre(start), centre(end), [centre(start), nbias_x, centre(end)])
    top.jumper("NBIAS", y_high, centre(core_nbias), nbias_x, [centre(core_nbias), nbias_x])

    # RDY, across the horizontal channel from the bias block's far column, then up the channel
    y = tracks["RDY"]
    start = extend(bias, "RDY", y + 200)
    end = lane[("driverail_output", "RDY")]
    low, high = inside(end)
    y_end = top.free_y("RDY", rdy_x, centre(end), low, high, (low + high) // 2)
    top.add(MET3, (rdy_x - WIRE // 2, y - 200, rdy_x + WIRE // 2, y_end + 200), "RDY")
    top.jumper("RDY", y, start, rdy_x, [start, rdy_x])
    top.jumper("RDY", y_end, rdy_x, centre(end), [rdy_x, centre(end)])

    # RDYB, one straight track
    start, end = lane[("driverail_bias", "RDYB")], lane[("driverail_output", "RDYB")]
    low, high = overlap(inside(start), inside(end))
    y = top.free_y("RDYB", centre(start), centre(end), low, high, (low + high) // 2)
    top.jumper("RDYB", y, centre(start), centre(end), [centre(start), centre(end)])

    # tie the bias block and the core to the spines through their rings
    def tie(block, net, strip_y, prefer_x, direction=1):
        """A via stack from a ring's met1 strip up to met5, at the free spot nearest prefer_x."""
        for step in range(0, 400):
            x = prefer_x + direction * step * 100
            pads = {MET2: (x - 200, strip_y - 200, x + 200, strip_y + 200),
                    MET3: (x - 300, strip_y - 300, x + 300, strip_y + 300),
                    MET4: (x - 600, strip_y - 600, x + 600, strip_y + 600)}
            if all(top.clear(layer, box, net) for layer, box in pads.items()):
                break
        else:
            raise SystemExit(f"driverail: no room for a {net} tie on {block.name}")
        rect(cell, MET1, x - 200, strip_y - 200, x + 200, strip_y + 200)
        rect(cell, VIA1, x - 75, strip_y - 75, x + 75, strip_y + 75)
        for layer, box in pads.items():
            top.add(layer, box, net)
        rect(cell, VIA2, x - 100, strip_y - 100, x + 100, strip_y + 100)
        rect(cell, VIA3, x - 100, strip_y - 100, x + 100, strip_y + 100)
        rect(cell, VIA4, x - 400, strip_y - 400, x + 400, strip_y + 400)
        return x

    # VSS of the bias block and the core, from the bottom strip of each one's labelled ring by
    # met5 straps to the VSS spine
    for block in (bias, core):
        y = block.ring("VSS")[0]
        x = tie(block, "VSS", y, block.outline[2] - 12000, -1)
        top.add(MET5, (x - RAIL // 2, y - RAIL // 2, spine_x1, y + RAIL // 2), "VSS")

    # VDD of the core from the top strip of its labelled ring to the VDD spine, and the bias
    # block's by a met5 riser to that strap. The core's highest strip belongs to the P pair's own
    # ring, which a well fault puts on PTAIL.
    y_core = core.ring("VDD")[1]
    x_core = tie(core, "VDD", y_core, core.outline[0] + 8000)
    top.add(MET5, (x_core - RAIL // 2, y_core - RAIL // 2, spine_x1, y_core + RAIL // 2), "VDD")
    y = bias.ring("VDD")[1]
    x = tie(bias, "VDD", y, (core.outline[0] + core.outline[2]) // 2 + 8000)
    top.add(MET5, (x - RAIL // 2, y - RAIL // 2, x + RAIL // 2, y_core + RAIL // 2), "VDD")

    # signal pins: INP and INN up the core's columns, EN and IBIAS down the bias block's
    for block, net, y in ((core, "INP", top_edge), (core, "INN", top_edge), (bias, "EN", 0), (bias, "IBIAS", 0)):
        x = extend(block, net, y)
        pin = (x - 500, y - 1000, x + 500, y) if y else (x - 500, 0, x + 500, 1000)
        top.add(MET4, pin, net)
        top.via3(x, (pin[1] + pin[3]) // 2)
        label(cell, MET4, net, *pin)

    # OUT from the Miller plate's right edge to the cell's right edge, met3 under a met4 pin
    plate = max((shape for shape in output.shapes(MET3) if shape[2] == output.outline[2]),
                key=lambda shape: shape[3] - shape[1])
    middle = (plate[1] + plate[3]) // 2
    band = (plate[2] - 200, middle - STRAP // 2, right_edge, middle + STRAP // 2)
    top.add(MET3, band, "OUT", own=top.touching(MET3, plate))
    pin = (plate[2] + 500, band[1], right_edge, band[3])
    top.add(MET4, pin, "OUT")
    count = via_array(cell, VIA3, *pin, 200, 400, 100)
    assert count >= VIA3_NEEDED, f"OUT pin has {count} via3"
    label(cell, MET4, "OUT", *pin)

    # outline
    rect(cell, BOUNDARY, 0, 0, right_edge, top_edge)
    return cell


def main():
    parser = argparse.ArgumentParser(description="Place the drawn blocks into the driverail top cell.")
    parser.add_argument("--out", type=Path, default=GDS / "driverail.gds", help="GDS file to write")
    args = parser.parse_args()

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = driverail(library)
    for block in {reference.cell for reference in cell.references}:
        library.add(block)
    write(library, cell, args.out)


if __name__ == "__main__":
    main()

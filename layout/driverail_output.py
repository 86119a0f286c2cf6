# driverail_output layout

import argparse
from pathlib import Path

import gdstk

from primitives import (MET2, MET3, MET4, RES_HEAD, TAP_WIDTH, TRUNK, TRUNK_PITCH, TRUNK_SETBACK,
                        WELL_GAP, WELL_MARGIN, Row, half_width, label, lane, mim, plate_contacts, rect, region,
                        res_implants, res_segment, ring_tie, um, via1, via2, via3, via_stack, with_dummies,
                        write)

NLVT, NSTD = "nfet_01v8_lvt", "nfet_01v8"
PLVT, PSTD = "pfet_01v8_lvt", "pfet_01v8"


def unit(length, width, source, gate, drain, count=1):
    """One island of count fingers, sources at both ends where count is even."""
    nets = [source]
    for index in range(count):
        nets += [gate, drain if index % 2 == 0 else source]
    return length, width, nets


def dummied(island):
    length, width, nets = island
    return length, width, with_dummies([nets])[0]


class Tight(Row):
    """A row whose buses are 0.4 um wide on a 0.7 um pitch, because most rows here carry ten or
    more nets and the buses set their height."""

    pitch = 700
    width_of_bus = 400

    @property
    def below(self):
        return 1700 + (len(self.gate_nets) - 1) * self.pitch

    @property
    def above(self):
        return self.width + 1400 + (len(self.strip_nets) - 1) * self.pitch

    def bus(self, net, y):
        if net in self.gate_nets:
            top = y - 1000 - self.gate_nets.index(net) * self.pitch
            return top - self.width_of_bus, top
        bottom = y + self.width + 700 + self.strip_nets.index(net) * self.pitch
        return bottom, bottom + self.width_of_bus


def row_of(name, device, islands, rail):
    """A row of one device type whose islands each have their own finger length and width."""
    return Tight(name, device, islands[0][0], islands[0][1], [nets for _, _, nets in islands], rail,
                 sizes=[(length, width) for length, width, _ in islands])


# NMOS rows, bottom to top, body on VSS

def n_rows():
    # clamps and resets, standard-Vt
    resets = row_of("n_resets", NSTD, [
        (500, 1000, ["SN", "RDYB", "VSS", "RDYB", "VABN"]),                       # XMCSN, XMCVN
        (500, 1000, ["VSS", "RDYB", "FX", "REL", "VSS"]),                         # XMFAR1, XMFAR2
        unit(500, 2000, "VSS", "RDNB", "RELB"),                                   # XMR1N
        unit(500, 2000, "DFK", "RELB", "GN"),                                     # XMFBKS
    ], "VSS")

    # XMNS beside its dummies, with the detector sinks on the same NBIAS
    sinks = row_of("n_sinks", NSTD, [
        dummied(unit(4000, 15000, "VSS", "NBIAS", "VABP")),                       # XMNS
        unit(4000, 7500, "VSS", "NBIAS", "RDP"),                                  # XMRPS
        unit(4000, 3750, "VSS", "NBIAS", "GDP"),                                  # XMDPS
    ], "VSS")

    # XMFAI and XMFBK share their sources
    follower_sinks = row_of("n_follower_sinks", NSTD, [
        (4000, 15000, ["FX", "NBIAS", "VSS", "NBIAS", "DFK", "NBIAS", "VSS", "NBIAS", "DFK",
                       "NBIAS", "VSS"]),                                          # XMFAI, XMFBK
    ], "VSS")

    # switches and the detector and buffer NMOS, lvt
    switches = row_of("n_switches", NLVT, [
        unit(500, 5000, "SN", "VDD", "DFP"),                                      # XMFPS
        unit(500, 5000, "SP", "VDD", "DFN"),                                      # XMFNS
        unit(500, 5000, "GN", "REL", "DABP"),                                     # XMABPS
        unit(500, 5000, "GP", "REL", "DABN"),                                     # XMABNS
        unit(500, 4000, "VSS", "GDP", "DBOTH"),                                   # XMDB
        unit(500, 2000, "SFB", "RELB", "GN"),                                     # XMFBS
        unit(500, 2000, "VSS", "RDP", "RBOTH"),                                   # XMRB
        unit(500, 4000, "VSS", "RELB", "REL"),                                    # XMR2N
        unit(500, 1000, "VSS", "GDN", "GDNB"),                                    # XMGBN
        unit(500, 1000, "VSS", "RDN", "RDNB"),                                    # XMR0N
    ], "VSS")

    # XMABN and XMFN mirrored about their sources, between dummies, then the lone L = 1 um devices.
    # Each stays one 8 um finger as in the netlist. Four 2 um fingers of the lvt device moved the
    # translinear loop's balance and took the loop's crossover at tt to 3.6 MHz, against 4.4 MHz.
    control = with_dummies([["DABN", "VABN", "GN"], ["SN", "VABN", "DFN"]])
    control_row = row_of("n_control", NLVT, [(1000, 8000, nets) for nets in control] + [
        unit(1000, 8000, "DBOTH", "VABN", "GDN"),                                 # XMDN
        unit(1000, 2000, "VSS", "FX", "GP"),                                      # XMFAO
        unit(2000, 1000, "VSS", "GDN", "GN"),                                     # XMCGN
        unit(5500, 1000, "SFB", "VABN", "FY"),                                    # XMFB
    ], "VSS")

    # XMON in unit fingers with shorted dummies, its stack and the detector copy beside it. XMON
    # comes last, so OUT gets the bus next to the rail strap.
    output = row_of("n_output", NLVT, [
        unit(1000, 1800, "RBOTH", "TN", "RDN"),                                   # XMRN
        unit(1000, 5300, "VABN", "VABN", "TN"),                                   # XMTN2
        unit(1000, 1800, "TN", "TN", "VSS"),                                      # XMTN1
        dummied(unit(1000, 10000, "VSS", "GN", "OUT", 4)),                        # XMON
    ], "VSS")
    return [resets, sinks, follower_sinks, switches, control_row, output]


# PMOS rows on the VDD well, bottom to top

def p_rows():
    # XMPS beside its dummies
    sources = row_of("p_sources", PSTD, [
        dummied(unit(4000, 10000, "VDD", "PBIAS", "VABN", 6)),                    # XMPS
    ], "VDD")

    # the other PBIAS sources
    follower_sources = row_of("p_follower_sources", PSTD, [
        unit(4000, 10000, "VDD", "PBIAS", "FY", 6),                               # XMFBI
        unit(4000, 15000, "VDD", "PBIAS", "GDN"),                                 # XMDNS
    ], "VDD")

    # XMRNS, then the standard-Vt switches, resets and inverters
    resets = row_of("p_resets", PSTD, [
        unit(4000, 10000, "VDD", "PBIAS", "RDN", 3),                              # XMRNS
        unit(500, 5000, "SN", "VSS", "DFP"),                                      # XMFPT
        unit(500, 5000, "GN", "RELB", "DABP"),                                    # XMABPT
        (500, 1000, ["SP", "RDY", "VDD", "RDY", "VABP"]),                         # XMCSP, XMCVP
        (500, 1000, ["FY", "RDY", "VDD", "RELB", "FY"]),                          # XMFBR1, XMFBR2
        unit(500, 2000, "VDD", "GDN", "GDNB"),                                    # XMGBP
        unit(500, 2000, "VDD", "RDN", "RDNB"),                                    # XMR0P
        unit(500, 8000, "VDD", "RELB", "REL"),                                    # XMR2P
    ], "VDD")

    # lvt devices with their bodies on VDD
    switches = row_of("p_switches", PLVT, [
        unit(1000, 12000, "VDD", "VABP", "GDP", 4),                               # XMDP
        unit(500, 5000, "SP", "VSS", "DFN"),                                      # XMFNT
        unit(500, 5000, "GP", "RELB", "DABN"),                                    # XMABNT
        unit(500, 2000, "GP", "REL", "SFA"),                                      # XMFAS
        unit(500, 1000, "VDD", "RDY", "GDN"),                                     # XMDNR
        unit(500, 1000, "VDD", "GDNB", "RDN"),                                    # XMRNR
        unit(500, 4000, "VDD", "RDNB", "RELB"),                                   # XMR1P
        unit(1000, 4000, "VDD", "FY", "GN"),                                      # XMFBO
        unit(2000, 1000, "VDD", "GDNB", "GP"),                                    # XMCGP
    ], "VDD")

    # XMOP likewise, last in its row
    output = row_of("p_output", PLVT, [
        (1000, 7300, ["RDP", "TP", "VDD", "TP", "TP"]),                           # XMRP, XMTP1
        dummied(unit(1000, 10000, "VDD", "GP", "OUT", 16)),                       # XMOP
    ], "VDD")
    return [sources, follower_sources, resets, switches, output]


# the P stack's top device in a well of its own on TP

def tp_rows():
    return [row_of("tp_well", PLVT, [unit(1000, 8000, "TP", "VABP", "VABP", 4)], "TP")]  # XMTP2


class Bank(Tight):
    """One well's part of a row that runs over several wells, with the buses of the whole row."""

    def __init__(self, name, device, islands, gates, strips):
        super().__init__(name, device, islands[0][0], islands[0][1], [nets for _, _, nets in islands], "",
                         sizes=[(length, width) for length, width, _ in islands])
        self.gates = gates
        self.strips = strips

    @property
    def gate_nets(self):
        return self.gates

    @property
    def strip_nets(self):
        return self.strips


# XMABP and XMFP in common centroid over three wells side by side, because their bodies sit on
# GP and SP: half of XMABP, XMFP, the other half of XMABP, each between shorted dummies. XMFA,
# on GP too, sits in the first well, and a shorted copy of it in the last keeps the two alike.
CONTROL = [("GP", [dummied(unit(1000, 12000, "GP", "VABP", "DABP", 2)),          # XMABP
                   unit(1000, 1250, "SFA", "VABP", "FX")]),                      # XMFA
           ("SP", [dummied(unit(1000, 12000, "SP", "VABP", "DFP", 4))]),         # XMFP
           ("GP", [(1000, 1250, ["GP", "GP", "GP"]),
                   dummied(unit(1000, 12000, "GP", "VABP", "DABP", 2))])]        # XMABP
WELL_SPACE = 2000


def control_bank():
    return [(net, Bank(f"control_{number}", PLVT, islands, ["VABP"], ["GP", "DABP", "SP", "DFP", "SFA", "FX"]))
            for number, (net, islands) in enumerate(CONTROL)]


def draw_bank(cell, bank, y, lanes):
    """Draws the bank's wells from y, centred on the rings, and returns its top and bus heights."""
    widths = [2 * half_width([row]) for _, row in bank]
    x = -(sum(widths) + WELL_SPACE * (len(bank) - 1)) // 2
    for (net, row), width in zip(bank, widths):
        part = gdstk.Cell(row.name)
        top = region(part, [row], 0, width // 2)

        # tie the well's ring to its own net's bus at both sides
        for side in (-width // 2 + TAP_WIDTH // 2, width // 2 - TAP_WIDTH // 2):
            via1(part, side, row.bus_y[net])
        cell.add(gdstk.Reference(part, (um(x + width // 2), um(y))))
        x += width + WELL_SPACE

    # run each bus over all wells and out to its lane
    buses = {}
    for net, middle in bank[0][1].bus_y.items():
        middle += y
        rect(cell, MET2, lanes[net] - 500, middle - Tight.width_of_bus // 2, x - WELL_SPACE,
             middle + Tight.width_of_bus // 2)
        via2(cell, lanes[net], middle)
        buses[net] = middle
    return y + top, buses


QUIET = ["GP", "GN", "VABP", "VABN", "SP", "SN", "TP", "TN", "FX", "FY"]
PORTS = ["NBIAS", "PBIAS", "SP", "SN", "GP", "GN", "RDY", "RDYB"]

# Straps for the output current. The short-circuit rows allow 20 mA, and the kit documents no
# current density at 125 C. Its tech LEF gives 2.8 mA/um for met1 and met2 and 6.8 mA/um for met3
# and met4 at 90 C. The straps use the lower figure of the estimated electromigration rules that
# the open_pdks maintainer publishes for the kit's aluminium, 1.5 mA/um on met3 and met4, so OUT
# (met4) and VDD and VSS (met3) are 13.4 um wide.
STRAP_CURRENT = 20.0     # mA
STRAP_DENSITY = 1.5      # mA/um, met3 and met4
STRAP = 13400
assert STRAP >= 1000 * STRAP_CURRENT / STRAP_DENSITY

MILLER = 45000
PLATE = 1500             # bottom plate beyond its capm, room for the plate's own contacts
MILLER_MARGIN = 3500     # room on the left of the Miller plate for the OUT contacts

# ramp, detector and inverter MIMs below the Miller pair, top plate first: (top, bottom, side)
SMALL_MIMS = [("VABP", "VDD", 25000), ("VABN", "VSS", 25000), ("RDN", "VDD", 20000),
              ("GDN", "VDD", 5000), ("GDNB", "VSS", 5000), ("RDNB", "VSS", 5000)]


def output_stage(library):
    # draw once to find each lane's extent, then again with lanes shared
    spans, widest = draw(gdstk.Cell("trial"), None)
    cell = library.new_cell("driverail_output")
    draw(cell, pack(spans, widest))
    return cell.flatten()


def pack(spans, widest):
    """Puts nets whose lanes do not meet on one line, the high-impedance nets nearest the rings."""
    columns, lanes = [], {}
    for net in sorted(spans, key=lambda net: QUIET.index(net) if net in QUIET else len(QUIET)):
        low, high = spans[net]
        for index, column in enumerate(columns):
            if all(high + 600 <= start or low >= end + 600 for start, end in column):
                break
        else:
            index = len(columns)
            columns.append([])
        columns[index].append((low, high))
        lanes[net] = -(widest + TRUNK_SETBACK + index * TRUNK_PITCH)
    return lanes


def draw(cell, lanes):
    n_region, p_region, bank = n_rows(), p_rows(), control_bank()
    regions = [n_region, p_region, tp_rows()]
    rows = [row for stack in regions for row in stack]
    n_output, p_output = n_region[-1], p_region[-1]

    # set trunk lanes left of the rings, one a net until packed, and none for OUT, which has a strap
    nets = list(QUIET)
    for row in rows + [row for _, row in bank]:
        for net in row.gate_nets + row.strip_nets + [row.rail]:
            if net not in nets and net not in ("OUT", ""):
                nets.append(net)
    widest = max(half_width(stack) for stack in regions)
    if lanes is None:
        lanes = {net: -(widest + TRUNK_SETBACK + index * TRUNK_PITCH) for index, net in enumerate(nets)}
    reach = {net: (x - 500, x + 500) for net, x in lanes.items()}

    # stack the NMOS region, the VDD well, the TP well and the control's wells
    ties = {net: [] for net in nets}
    tops = []
    y = 0
    for number, stack in enumerate(regions):
        half = half_width(stack)
        top = region(cell, stack, y, half, reach)
        rail = stack[0].rail
        ring_tie(cell, -half, half, y, lanes[rail])
        ties[rail].append(y + TAP_WIDTH // 2)
        tops.append((half, top))
        y = top + 2 * WELL_MARGIN + (WELL_GAP if number else 0)
    y, buses = draw_bank(cell, bank, y, lanes)
    for net, middle in buses.items():
        ties[net].append(middle)

    # strap VSS and VDD over the tap strips that the output rows' sources reach, 13.4 um of met3
    # at 1.5 mA/um for 20 mA
    for net, (half, top) in zip(("VSS", "VDD"), tops):
        strip = top - TAP_WIDTH
        rect(cell, MET2, -half, strip, half, top)
        for x in range(-half + 400, half - 300, 500):
            via1(cell, x, strip + TAP_WIDTH // 2)
            via2(cell, x + 250, strip + TAP_WIDTH // 2)
        rect(cell, MET3, -half, strip + 70, half, strip + 70 + STRAP)
        label(cell, MET3, net, -half, strip + 70, -half + 1000, strip + 1070)

    # place the Miller pair right of the rings, one OUT bottom plate under both
    resistor_x = widest + 3000
    plate = resistor_x + 1000 + 2500
    capm = plate + MILLER_MARGIN
    bands = {}
    for row in (n_output, p_output):
        bus = row.bus_y["OUT"]
        bands[row.name] = (bus - 300, bus - 300 + STRAP)
    low = bands["n_output"][0]
    high = bands["p_output"][1] - MILLER
    assert high - (low + MILLER) >= 2000, "the Miller MIMs overlap"
    mim(cell, capm, low, MILLER, MILLER)                                          # XCMN
    mim(cell, capm, high, MILLER, MILLER)                                         # XCMP
    rect(cell, MET3, plate, low - PLATE, capm + MILLER + PLATE, high + MILLER + PLATE)

    # strap OUT in met4, 13.4 um at 1.5 mA/um for 20 mA, from each output row's drain bus up over
    # its rail strap, which shields the rows above, and on to the plate; over the row itself it
    # would face GP or GN
    for row in (n_output, p_output):
        bus = row.bus_y["OUT"]
        band_low, band_high = bands[row.name]
        left = -row.span // 2
        rect(cell, MET3, left, bus - 165, -left, bus + 165)
        for x in range(left + 300, -left - 450, 500):
            via2(cell, x, bus)
            via3(cell, x + 250, bus)
        rect(cell, MET4, left, band_low, capm - 600, band_high)
        plate_contacts(cell, plate + 500, band_low, capm - 600, band_high)
    band_low, band_high = bands["p_output"]
    label(cell, MET4, "OUT", -p_output.span // 2, band_high - 1000, -p_output.span // 2 + 1000, band_high)

    # place the nulling resistors between the rings and the plate, clear of the OUT straps
    routes = []
    for gate, zero, body, miller in (("GN", "ZN", bands["n_output"][1] + 1000 + RES_HEAD, low),
                                     ("GP", "ZP", bands["p_output"][0] - 1000 - 2 * RES_HEAD - 1500, high)):
        heads = res_segment(cell, resistor_x, body, 1500, width=1000)             # XRZN, XRZP
        res_implants(cell, resistor_x, body - RES_HEAD, resistor_x + 1000, body + 1500 + RES_HEAD)
        for net, (centre, middle) in zip((gate, zero), heads):
            via_stack(cell, centre, middle, MET4)
            rect(cell, MET3, centre - 300, middle - 300, centre + 300, middle + 300)
            route = (middle - 300, middle + 300)
            if net == zero:
                assert miller + 500 < route[0] and route[1] < miller + MILLER - 500
                rect(cell, MET4, centre - 300, route[0], capm + 1000, route[1])
            else:
                routes.append((net, centre + 300, route))

    # stack the small MIMs below the Miller pair, each bottom plate contacted on its left margin
    top = low - PLATE - 1200
    for net, rail, side in SMALL_MIMS:
        bottom = top - 500 - side
        mim(cell, capm, bottom, side, side)                                       # XCKP, XCKN, XCRDN, XCGDN, XCGDNB, XCRDNB
        rect(cell, MET3, capm - PLATE, bottom - 500, capm + side + 500, bottom + side + 500)
        split = bottom + side // 2
        plate_contacts(cell, capm - PLATE + 200, bottom + 200, capm - 500, split - 400)
        routes.append((rail, capm - 500, (bottom + 200, split - 400)))
        routes.append((net, capm + 500, (split + 400, bottom + side - 200)))
        top = bottom - 500 - 1200

    # run the MIM and resistor routes in met4 to their lanes
    for net, end, (route_low, route_high) in routes:
        x = lanes[net]
        rect(cell, MET4, x - 300, route_low, end, route_high)
        middle = (route_low + route_high) // 2
        via3(cell, x, middle)
        ties[net].append(middle)

    # run trunks and label ports
    spans = {}
    for net, x in lanes.items():
        ys = [row.bus_y[net] for row in rows if net in row.bus_y]
        for bus in ys:
            via2(cell, x, bus)
        spans[net] = lane(cell, x, ys + ties[net])
        if net in PORTS:
            label(cell, MET3, net, x - TRUNK // 2, spans[net][1] - 1000, x + TRUNK // 2, spans[net][1])
    return spans, widest


def main():
    parser = argparse.ArgumentParser(description="Draw driverail_output in SKY130.")
    parser.add_argument("--out", type=Path, default=Path("build/gds/driverail_output.gds"), help="GDS file to write")
    args = parser.parse_args()

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = output_stage(library)
    write(library, cell, args.out)


if __name__ == "__main__":
    main()

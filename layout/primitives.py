# driverail layout primitives

import gdstk

# SKY130 layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
POLY = (66, 20)
NPC = (95, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# Drawn sizes in nm, on the 5 nm grid
CUT = 170
LICON_PITCH = 340
MCON_PITCH = 360
STRIP = 460              # contacted source or drain
ISLAND_GAP = 400
GATE_CONTACT = 600       # poly contact centre below the channel
ENDCAP = 150
STUB = 290
BUS = 600
BUS_PITCH = 900
TAP_WIDTH = 470
RING_MARGIN = 1000
WELL_MARGIN = 300
WELL_GAP = 1500
TRUNK = 400
TRUNK_PITCH = 800
TRUNK_SETBACK = 1000


def um(value):
    return value / 1000


def snap(value):
    return 5 * round(value / 5)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x0, y0, x1, y1):
    rect(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (um((x0 + x1) // 2), um((y0 + y1) // 2)),
                         layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def cut_positions(start, stop, pitch):
    count = max(1, (stop - start - CUT) // pitch + 1)
    first = snap(start + (stop - start - CUT - (count - 1) * pitch) / 2)
    return [first + i * pitch for i in range(count)]


# Contacts and straps

def via1(cell, x, y):
    rect(cell, VIA1, x - 75, y - 75, x + 75, y + 75)


def via2(cell, x, y):
    rect(cell, VIA2, x - 100, y - 100, x + 100, y + 100)


def stub(cell, x, y0, y1):
    rect(cell, MET1, x - STUB // 2, min(y0, y1), x + STUB // 2, max(y0, y1))


def strip_contacts(cell, x, y, width):
    # contact the strip from diffusion up to met1
    licons = cut_positions(y + 120, y + width - 120, LICON_PITCH)
    for bottom in licons:
        rect(cell, LICON, x - CUT // 2, bottom, x + CUT // 2, bottom + CUT)
    li_bottom, li_top = licons[0] - 80, licons[-1] + CUT + 80
    rect(cell, LI, x - 125, li_bottom, x + 125, li_top)
    mcons = cut_positions(li_bottom, li_top, MCON_PITCH)
    for bottom in mcons:
        rect(cell, MCON, x - CUT // 2, bottom, x + CUT // 2, bottom + CUT)
    return mcons[0] - 60


# Unit finger

def finger(cell, x, y, length, width):
    centre = x + length // 2
    contact = y - GATE_CONTACT - CUT // 2

    # draw the gate with its end cap
    rect(cell, POLY, x, contact - 80, x + length, y + width + ENDCAP)

    # contact the gate below the channel
    rect(cell, LICON, centre - CUT // 2, contact, centre + CUT // 2, contact + CUT)
    rect(cell, NPC, centre - CUT // 2 - 100, contact - 100, centre + CUT // 2 + 100, contact + CUT + 100)
    rect(cell, LI, centre - 125, contact - 80, centre + 125, contact + CUT + 80)
    rect(cell, MCON, centre - CUT // 2, contact, centre + CUT // 2, contact + CUT)
    return contact + CUT + 60


# Row of fingers

class Row:
    """Islands of diffusion, each listing strip and gate nets in turn: strip, gate, strip, ..."""

    def __init__(self, name, device, length, width, islands, rail, sizes=None):
        self.name = name
        self.device = device
        self.length = length
        self.width = width
        self.islands = islands
        self.rail = rail
        self.bus_y = {}

        # give each island its own gate length and width where sizes lists them
        self.sizes = sizes or [(length, width)] * len(islands)
        if sizes:
            self.width = max(size[1] for size in sizes)

    def nets(self, parity):
        found = []
        for island in self.islands:
            for index in range(parity, len(island), 2):
                net = island[index]
                if net != self.rail and net not in found and (parity == 0 or tied(island, index) is None):
                    found.append(net)
        return found

    @property
    def gate_nets(self):
        return self.nets(1)

    @property
    def strip_nets(self):
        return self.nets(0)

    @property
    def span(self):
        total = ISLAND_GAP * (len(self.islands) - 1)
        for island, (length, _) in zip(self.islands, self.sizes):
            total += STRIP * len(island[0::2]) + length * len(island[1::2])
        return total

    @property
    def below(self):
        return 1900 + (len(self.gate_nets) - 1) * BUS_PITCH

    @property
    def above(self):
        return self.width + 1600 + (len(self.strip_nets) - 1) * BUS_PITCH

    def bus(self, net, y):
        if net in self.gate_nets:
            top = y - 1000 - self.gate_nets.index(net) * BUS_PITCH
            return top - BUS, top
        bottom = y + self.width + 700 + self.strip_nets.index(net) * BUS_PITCH
        return bottom, bottom + BUS


def tied(island, index):
    """The strip beside a gate that is on the gate's own net, as a shorted dummy has it, the
    island's end strip first so the tie stays clear of the next finger's gate."""
    for side in sorted((index - 1, index + 1), key=lambda side: side not in (0, len(island) - 1)):
        if 0 <= side < len(island) and island[side] == island[index]:
            return side
    return None


def draw_row(cell, row, y, reach):
    rail_below, rail_above = y - row.below, y + row.above
    left = x = -row.span // 2

    # draw islands, sending gates down and strips up to their buses or rail
    for number, (island, (length, width)) in enumerate(zip(row.islands, row.sizes)):
        if number:
            x += ISLAND_GAP
        start = x
        for index, net in enumerate(island):
            if index % 2 == 0:
                centre = x + STRIP // 2
                end = strip_contacts(cell, centre, y, width)
                target = rail_above + TAP_WIDTH // 2
                x += STRIP
            else:
                centre = x + length // 2
                end = finger(cell, x, y, length, width)
                target = rail_below - TAP_WIDTH // 2
                x += length
            # tie a shorted dummy's gate to its strip beside the gate contact
            side = tied(island, index) if index % 2 else None
            if net != row.rail and side is not None:
                strip = centre - (length + STRIP) // 2 if side < index else centre + (length + STRIP) // 2
                contact = y - GATE_CONTACT - CUT // 2
                rect(cell, MET1, min(centre, strip) - STUB // 2, contact - 60, max(centre, strip) + STUB // 2,
                     contact + CUT + 60)
                stub(cell, strip, contact - 60, y + width // 2)
                continue
            if net != row.rail:
                low, high = row.bus(net, y)
                # a strip whose net is also a gate of the row runs down to that gate bus
                target = high if low > y else low
                via1(cell, centre, (low + high) // 2)
                if index % 2 == 0 and target < y:
                    end = y + width
            stub(cell, centre, end, target)
        rect(cell, DIFF, start, y, x, y + width)
    right = x

    # add implant and threshold marker
    implant = PSDM if row.device.startswith("pfet") else NSDM
    rect(cell, implant, left - 125, y - 125, right + 125, y + row.width + 125)
    if row.device.endswith("lvt"):
        rect(cell, LVTN, left - 250, y - 250, right + 250, y + row.width + 250)

    # draw buses, out to a trunk lane where one is given
    for net in row.gate_nets + row.strip_nets:
        low, high = row.bus(net, y)
        start, end = reach.get(net, (left, right))
        rect(cell, MET2, min(left, start), low, max(right, end), high)
        row.bus_y[net] = (low + high) // 2


# Taps

def tap_strip(cell, polarity, x0, y0, x1, y1, keep_out=(TAP_WIDTH - CUT) // 2):
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, NSDM if polarity == "p" else PSDM, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    rect(cell, LI, x0, y0, x1, y1)
    rect(cell, MET1, x0, y0, x1, y1)

    # place cuts along the strip, clear of its ends
    if x1 - x0 > y1 - y0:
        middle = (y0 + y1 - CUT) // 2
        for pitch, layer in ((LICON_PITCH, LICON), (MCON_PITCH, MCON)):
            for position in cut_positions(x0 + keep_out, x1 - keep_out, pitch):
                rect(cell, layer, position, middle, position + CUT, middle + CUT)
    else:
        middle = (x0 + x1 - CUT) // 2
        for pitch, layer in ((LICON_PITCH, LICON), (MCON_PITCH, MCON)):
            for position in cut_positions(y0 + keep_out, y1 - keep_out, pitch):
                rect(cell, layer, middle, position, middle + CUT, position + CUT)


def region(cell, rows, y, half_width, reach=None):
    """Stacks rows upward from y inside one tap ring and returns the ring's top."""
    polarity = rows[0].device[0]
    left, right = -half_width, half_width
    bottom = y

    # draw a tap strip under, between and over the rows
    tap_strip(cell, polarity, left, y, right, y + TAP_WIDTH, TAP_WIDTH + 200)
    for row in rows:
        channel = y + TAP_WIDTH + row.below
        draw_row(cell, row, channel, reach or {})
        y = channel + row.above
        tap_strip(cell, polarity, left, y, right, y + TAP_WIDTH, TAP_WIDTH + 200)
    top = y + TAP_WIDTH

    # close the ring at both sides
    tap_strip(cell, polarity, left, bottom, left + TAP_WIDTH, top)
    tap_strip(cell, polarity, right - TAP_WIDTH, bottom, right, top)
    if polarity == "p":
        rect(cell, NWELL, left - WELL_MARGIN, bottom - WELL_MARGIN, right + WELL_MARGIN, top + WELL_MARGIN)
    return top


def half_width(rows):
    return max(row.span for row in rows) // 2 + RING_MARGIN + TAP_WIDTH


def trunk(cell, net, x, rows):
    ys = [row.bus_y[net] for row in rows if net in row.bus_y]
    low, high = min(ys) - 1000, max(ys) + 1000
    rect(cell, MET3, x - TRUNK // 2, low, x + TRUNK // 2, high)
    for y in ys:
        via2(cell, x, y)
    return low, high


# Finger orders

def fingers(order, devices):
    """Islands for a string of two-finger units (source, gate, drain, gate, source)."""
    islands = [[]]
    for letter in order:
        source, gate, drain = devices[letter]

        # break the diffusion where the source net changes
        if islands[-1] and islands[-1][-1] != source:
            islands.append([])
        island = islands[-1]
        if not island:
            island.append(source)
        island += [gate, drain, gate, source]
    return islands


def with_dummies(islands):
    # Continue each end strip's diffusion with a dummy whose drain, gate and source are all on that
    # strip's net, so the end devices see no diffusion edge and LVS drops the dummy as shorted.
    # A gate on the rail would leave an off device with two nets, which LVS keeps.
    first, last = islands[0][0], islands[-1][-1]
    islands[0] = [first, first] + islands[0]
    islands[-1] = islands[-1] + [last, last]
    return islands


# Passive devices

MET4 = (71, 20)
VIA3 = (70, 44)
CAPM = (89, 44)
RPM = (86, 20)
POLY_RES = (66, 13)
PIN[MET4] = (71, 16)
TEXT[MET4] = (71, 5)
VIA4 = (71, 44)
MET5 = (72, 20)
BOUNDARY = (235, 4)

MIM_PLATE = 200          # met3 bottom plate beyond capm
MIM_TOP_INSET = 195      # met4 top plate inside capm
VIA3_PITCH = 400
RES_WIDTH = 350
RES_HEAD = 2080          # poly beyond the body at each end, holding the 2 um contact
RES_PITCH = 850


def cuts(start, stop, size, pitch):
    count = max(1, (stop - start - size) // pitch + 1)
    first = snap(start + (stop - start - size - (count - 1) * pitch) / 2)
    return [first + i * pitch for i in range(count)]


def via3(cell, x, y):
    rect(cell, VIA3, x - 100, y - 100, x + 100, y + 100)


def via_stack(cell, x, y, top=MET3):
    """Vias from met1 up to met3 (or met4) at one point, with their pads."""
    rect(cell, MET1, x - 200, y - 200, x + 200, y + 200)
    via1(cell, x, y)
    rect(cell, MET2, x - 200, y - 200, x + 200, y + 200)
    via2(cell, x, y)
    if top == MET4:
        rect(cell, MET3, x - 200, y - 200, x + 200, y + 200)
        via3(cell, x, y)


def mim(cell, x0, y0, width, length):
    """A cap_mim_m3_1 of width by length with its corner at (x0, y0): the bottom plate on met3,
    the top plate (the netlist's first terminal) contacted by via3 up to met4 over the whole capm."""
    x1, y1 = x0 + width, y0 + length
    rect(cell, CAPM, x0, y0, x1, y1)
    rect(cell, MET3, x0 - MIM_PLATE, y0 - MIM_PLATE, x1 + MIM_PLATE, y1 + MIM_PLATE)
    rect(cell, MET4, x0 + MIM_TOP_INSET, y0 + MIM_TOP_INSET, x1 - MIM_TOP_INSET, y1 - MIM_TOP_INSET)

    # fill the top plate with via3, clear of the capm edge
    inset = MIM_TOP_INSET + 105
    for x in cuts(x0 + inset, x1 - inset, 200, VIA3_PITCH):
        for y in cuts(y0 + inset, y1 - inset, 200, VIA3_PITCH):
            rect(cell, VIA3, x, y, x + 200, y + 200)
    return x0 - MIM_PLATE, y0 - MIM_PLATE, x1 + MIM_PLATE, y1 + MIM_PLATE


def res_segment(cell, x, y, length, width=RES_WIDTH):
    """A straight res_high_po body of width by length from (x, y) upward, with a contact head
    at each end. Magic reports the body's drawn length (the poly.res marker) as l. Returns the
    centres of the bottom and top heads on met1."""
    centre = x + width // 2
    top = y + length
    rect(cell, POLY, x, y - RES_HEAD, x + width, top + RES_HEAD)
    rect(cell, POLY_RES, x, y, x + width, top)

    # contact each head by one 2 um licon slot, li and met1
    heads = []
    for inner, outer in ((y, y - RES_HEAD), (top, top + RES_HEAD)):
        low, high = min(inner, outer), max(inner, outer)
        slot = (low + 80, low + 2080) if outer < inner else (high - 2080, high - 80)
        rect(cell, LICON, centre - 95, slot[0], centre + 95, slot[1])
        rect(cell, LI, x, low, x + width, high)
        for position in cut_positions(slot[0], slot[1], MCON_PITCH):
            rect(cell, MCON, centre - CUT // 2, position, centre + CUT // 2, position + CUT)
        rect(cell, MET1, centre - 125, slot[0] - 55, centre + 125, slot[1] + 50)
        heads.append((centre, (slot[0] + slot[1]) // 2))
    return heads


def res_implants(cell, x0, y0, x1, y1):
    """Resistor implant, p+ select and NPC over a group of segments whose poly spans x0..x1, y0..y1."""
    rect(cell, PSDM, x0 - 110, y0 - 110, x1 + 110, y1 + 110)
    rect(cell, NPC, x0 - 95, y0 - 95, x1 + 95, y1 + 95)
    rect(cell, RPM, x0 - 460, y0 - 200, x1 + 460, y1 + 200)


def res_chain(cell, x, y, length, count):
    """Equal segments side by side, joined head to head on met1 in a meander, so that LVS merges
    them into one resistor. Returns the centres of the two free heads."""
    ends = [res_segment(cell, x + number * RES_PITCH, y, length) for number in range(count)]

    # join tops after even segments and bottoms after odd ones
    for number in range(count - 1):
        side = 1 - number % 2
        (x0, y0), (x1, _) = ends[number][side], ends[number + 1][side]
        rect(cell, MET1, x0 - 125, y0 - 150, x1 + 125, y0 + 150)
    res_implants(cell, x, y - RES_HEAD, x + (count - 1) * RES_PITCH + RES_WIDTH, y + length + RES_HEAD)
    return ends[0][0], ends[-1][count % 2]


# Ties, lanes and plate contacts

def ring_tie(cell, x0, x1, y, lane):
    """Joins a ring's strip from x0 to x1 at y (its lower edge) to a trunk lane by met2."""
    middle = y + TAP_WIDTH // 2
    rect(cell, MET2, min(lane - 200, x0), middle - TAP_WIDTH // 2, max(lane + 200, x1), middle + TAP_WIDTH // 2)
    for x in range(x0 + 300, x1 - 200, 600):
        via1(cell, x, middle)
    via2(cell, lane, middle)


def lane(cell, x, ys, layer=MET3):
    low, high = min(ys) - 1000, max(ys) + 1000
    rect(cell, layer, x - TRUNK // 2, low, x + TRUNK // 2, high)
    return low, high


def plate_contacts(cell, x0, y0, x1, y1):
    """Via3 cuts and met4 over a part of a bottom plate that lies 0.5 um or more from its capm."""
    rect(cell, MET4, x0, y0, x1, y1)
    for x in cuts(x0 + 100, x1 - 100, 200, 600):
        for y in cuts(y0 + 100, y1 - 100, 200, 600):
            rect(cell, VIA3, x, y, x + 200, y + 200)


# Output

def write(library, cell, out):
    """Writes the library to out and reports the cell's outline."""
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (left, bottom), (right, top) = cell.bounding_box()
    print(f"wrote {out}: {cell.name}, {right - left:.2f} um by {top - bottom:.2f} um")

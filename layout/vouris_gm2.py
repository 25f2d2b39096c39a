import math
import pathlib
import sys

import gdstk

# DEVICES
# Family: kind, W and L in um, units, then drain, gate and source nets. A family of several units is
# drawn as that many devices in parallel, and a unit wider than WIDTH_MAX as equal fingers. LVS
# merges fingers back into one device, but the kit's models bin by finger width, so XMRA is drawn
# whole: four fingers of 2.5 um moved vrefg by 11 mV at tt.
DEVICES = {
    "MPF_p": ("pfet", 1.0, 4, 1, "d_p", "vbf", "vdd"),
    "MPF_n": ("pfet", 1.0, 4, 1, "d_n", "vbf", "vdd"),
    "MF3_p": ("nfet", 0.5, 2, 4, "d_p", "xg_p", "a_p"),
    "MF3_n": ("nfet", 0.5, 2, 4, "d_n", "xg_n", "a_n"),
    "MFF_p": ("nfet", 0.42, 0.6, 1, "a_p", "d_p", "l_p"),
    "MFF_n": ("nfet", 0.42, 0.6, 1, "a_n", "d_n", "l_n"),
    "ML_p": ("nfet", 2.2, 4, 1, "l_p", "vbn", "vss"),
    "ML_n": ("nfet", 2.2, 4, 1, "l_n", "vbn", "vss"),
    "MOA_p": ("nfet", 0.5, 2, 1, "sum_p", "xg_n", "a_p"),
    "MOB_p": ("nfet", 0.5, 2, 1, "dm_n", "xg_n", "a_p"),
    "MOA_n": ("nfet", 0.5, 2, 1, "sum_n", "xg_p", "a_n"),
    "MOB_n": ("nfet", 0.5, 2, 1, "dm_p", "xg_p", "a_n"),
    "MPD_p": ("pfet", 0.42, 2, 1, "dm_p", "dm_p", "vdd"),
    "MPM_p": ("pfet", 0.42, 2, 1, "sum_p", "dm_p", "vdd"),
    "MPD_n": ("pfet", 0.42, 2, 1, "dm_n", "dm_n", "vdd"),
    "MPM_n": ("pfet", 0.42, 2, 1, "sum_n", "dm_n", "vdd"),
    "MCT_p": ("nfet", 1.0, 8, 1, "tc_p", "vbn", "vss"),
    "MCT_n": ("nfet", 1.0, 8, 1, "tc_n", "vbn", "vss"),
    "MCS_p": ("nfet", 1.0, 4, 1, "vdd", "sum_p", "tc_p"),
    "MCR_p": ("nfet", 1.0, 4, 1, "cm2o", "vcm", "tc_p"),
    "MCS_n": ("nfet", 1.0, 4, 1, "vdd", "sum_n", "tc_n"),
    "MCR_n": ("nfet", 1.0, 4, 1, "cm2o", "vcm", "tc_n"),
    "MCD": ("pfet", 1.0, 10, 2, "cm2o", "cm2o", "vdd"),
    "MCP_p": ("pfet", 1.0, 10, 1, "sum_p", "cm2i", "vdd"),
    "MCP_n": ("pfet", 1.0, 10, 1, "sum_n", "cm2i", "vdd"),
    "MCN_p": ("nfet", 1.0, 20, 1, "sum_p", "vbn", "vss"),
    "MCN_n": ("nfet", 1.0, 20, 1, "sum_n", "vbn", "vss"),
    "MRP": ("pfet", 1.0, 8, 1, "vrefg", "vbf", "vdd"),
    "MR3": ("nfet", 0.5, 2, 2, "vrefg", "vrefg", "ar"),
    "MRA": ("nfet", 10.0, 1, 1, "ar", "ar", "vss"),
}
WIDTH_MAX = 10.0

# Capacitors: top plate, bottom plate, side in um
CAPACITORS = {
    "CH_p": ("x_p", "sum_p", 5.95),
    "CH_n": ("x_n", "sum_n", 5.95),
    "CM2": ("cm2i", "vdd", 5.0),
}
DUMMY_CAP_SIDE = CAPACITORS["CH_p"][2]

# PLACEMENT
# A group is a run of units, left to right, with D for a dummy of the size of its neighbour. Units
# joined by hyphens are fingers of one diffusion, each contact shared by its two neighbours.
# Neighbouring fingers of one family are tied by a poly bar on the far side of the diffusion, and
# only the finger marked * carries their gate contact.
HALF_CELL = "ML MOA-MF3*-MF3 MFF MF3-MF3*-MOB D"   # p half, the axis on its right
MIRRORED = {"MPF_p", "MPM_n", "MPD_n"}            # drawn with the drain on the left

# The long devices whose source is a rail stand across the row, gate along the row and source on
# the far side, tied straight into the tap strip. Lying down they stretched the rows past 200 um,
# and the summing nodes with them.
STANDING = {"MCN_p", "MCN_n", "MCP_p", "MCP_n", "MCD", "MCT_p", "MCT_n", "MRP"}


def units(text):
    return [None if token == "D" else (tuple(token.split("-")), token in MIRRORED) for token in text.split()]


def half(side):
    # The n half is the mirror image of the p half, devices included, so that d, a and l run the
    # same way in both.
    named = lambda name: name.rstrip("*") + "_" + side + name[len(name.rstrip("*")):]
    cell = [None if token == "D" else (tuple(named(name) for name in token.split("-")), False)
            for token in HALF_CELL.split()]
    if side == "n":
        cell = [item and (tuple(reversed(item[0])), True) for item in reversed(cell)]
    return cell


def bare(families):
    return tuple(family.rstrip("*") for family in families)


ARRAY = "hold array"

ROW_BOTTOM = [
    ("reference", units("D MRA D")),
    ("reference diodes", units("D MR3 MR3 D")),
    ("half p", half("p")),
    ("half n", half("n")),
    ("cmfb sinks", units("D MCN_p MCN_n D")),
    ("cmfb pairs", units("D MCS_p MCR_n MCR_p MCS_n D")),
    ("cmfb tails", units("D MCT_p MCT_n D")),
]
ROW_TOP = [
    ("reference source", units("D MRP D")),
    ("core sources", units("D MPF_p MPM_n MPD_n MPD_p MPM_p MPF_n D")),
    (ARRAY, []),
    ("cmfb push", units("D MCD MCP_p MCP_n MCD D")),
]
AXIS_GROUPS = ("half p", "half n")       # the axis runs through the gap between these
ON_AXIS = "core sources"

# Hold array, bottom row first: p and n units on the diagonals around CMFB2's capacitor.
CAP_CORE = [
    ["CH_p", "CH_n", "CH_p"],
    ["CH_n", "CM2", "CH_n"],
    ["CH_p", "CH_n", "CH_p"],
]
CAP_GAP = 2.6        # capm.11 needs 1.95, which left 0.6 fF between x_p and x_n
CAP_PITCH = max(side for top, bottom, side in CAPACITORS.values()) + CAP_GAP

# Units whose bottom plate is listed here leave through the channel on their left, the others
# through the one on their right. The p top plates then leave through the two outer channels.
LANE_LEFT = {(0, "sum_p"), (1, "sum_n"), (2, "sum_n")}
CHANNEL_BOTTOMS = {"sum_p", "sum_n"}
SLOT_HALF = 0.8            # half width of the frame slots under the channels
BOTTOM_LINE_OFFSET = 1.2   # summing-node line beside the top-plate lines of its channel

# BUS
# Bus slots, bottom first. Nets in one slot share a track position end to end and must not overlap.
# A p-half net and an n-half net never run on neighbouring slots, and the follower nodes never run
# beside x, xg or sum, so the rails sit between those slots. Slot 1 is empty over the core, which
# keeps the short d tracks off the vss track.
SLOTS = [
    ["ar", "d_p", "d_n", "tc_p"],
    ["vrefg", "tc_n"],
    ["vss"],
    ["xg_p", "x_p"],
    ["vdd"],
    ["xg_n", "x_n", "cm2o"],
    ["vbn"],
    ["sum_p"],
    ["vss"],
    ["sum_n"],
    ["vbf", "cm2i"],
    ["dm_n", "dm_p", "vcm"],
]
SIDE_P = {"d_p", "a_p", "l_p", "xg_p", "x_p", "sum_p"}
SIDE_N = {"d_n", "a_n", "l_n", "xg_n", "x_n", "sum_n"}
FOLLOWER = {"d_p", "d_n", "a_p", "a_n"}
SIGNAL = {"xg_p", "xg_n", "x_p", "x_n", "sum_p", "sum_n"}
RAILS = ("vss", "vdd")       # run the whole bus as shields, in one slot or more

# Nets joined by a met1 strap on the far side of their row, at this depth from its near edge. They
# never enter the bus, so no line or track of theirs runs beside d.
FAR_SIDE = {"a_p": 1.3, "a_n": 1.3, "l_p": 1.9, "l_n": 1.9}

PORTS = ["vdd", "vss", "xg_p", "xg_n", "x_p", "x_n", "sum_p", "sum_n",
         "vbf", "vbn", "vcm", "vrefg", "cm2o", "cm2i"]

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_PIN = (69, 16)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

# RULE VALUES
SD = 0.29            # diffusion past the gate, with room for a contact
DIFF_GAP = 0.45      # between neighbouring diffusions, so that their met4 lines clear
CONTACT_GAP = 0.14   # gate edge to the centre of a shared contact
GROUP_GAP = 1.0
SEGMENT_GAP = 3.0    # between an n-well and an nfet segment of the same row
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
TRACK_SPACE = 1.0    # between two nets that share a slot
RAIL_END = 1.5       # rail tracks beyond the others, room for their ties
ROW_CLEAR = 1.0      # from the bus edge to a row's near diffusion edge
PAD_Y = 0.35         # terminal pads beyond the near diffusion edge
NECK = 0.4           # gate poly from the endcap to its contact
GATE_SIDE = 0.1      # gate strip of a standing device to its diffusion
TAP_OFFSET = 0.65    # far diffusion edge to the centre of the tap strip
M1_LINE = 0.26
M3_LINE = 0.4
M4_LINE = 0.4

GRID = 0.005


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.lines = []      # (net, x, y where the line leaves its pad, layer)
        self.pads = []       # (y of the pad row, toward_bus, x, net)
        self.below = []      # (y of the strap, x, net) for nets joined on the far side

    def rect(self, layer, x0, y0, x1, y1):
        snap = lambda v: round(v / GRID) * GRID
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def stack_m1_to_m4(self, x, y):
        self.square(MET1, x, y, 0.32)
        self.square(VIA1, x, y, 0.15)
        self.square(MET2, x, y, 0.38)
        self.stack_m2_to_m4(x, y)

    def stack_m2_to_m4(self, x, y):
        # The met3 landing is drawn tall, which meets the met3 minimum area at the line pitch
        self.square(VIA2, x, y, 0.2)
        self.rect(MET3, x - 0.2, y - 0.32, x + 0.2, y + 0.32)
        self.square(VIA3, x, y, 0.2)


# DEVICE ROWS
def fingers(family):
    return math.ceil(DEVICES[family][1] / WIDTH_MAX - 1e-9)


def finger_width(family):
    return DEVICES[family][1] / fingers(family)


def expand(group):
    # One entry per diffusion: its families, whether mirrored, and the family that sizes a dummy
    units = []
    for i, item in enumerate(group):
        if item is not None:
            families, flipped = item
            count = fingers(bare(families)[0]) if len(families) == 1 else 1
            units.extend([(families, flipped, bare(families)[0])] * count)
            continue
        neighbours = [bare(other[0])[0] for other in group[i + 1:] + group[:i][::-1] if other]
        if not neighbours:
            sys.exit("vouris_gm2.py: a group of dummies only")
        units.append((None, False, neighbours[0]))
    return units


def chain_contacts(families):
    # Nets of the contacts from left to right, each shared by the fingers on either side
    for first in (DEVICES[families[0]][4], DEVICES[families[0]][6]):
        contacts = [first]
        for family in families:
            drain, gate, source = DEVICES[family][4:7]
            if contacts[-1] not in (drain, source):
                break
            contacts.append(source if contacts[-1] == drain else drain)
        else:
            return contacts
    sys.exit(f"vouris_gm2.py: {'-'.join(families)} cannot share its contacts")


def unit_width(families, size):
    if size in STANDING:
        return NECK + GATE_SIDE + finger_width(size) + 0.13
    if families is None or len(families) == 1:
        return DEVICES[size][2] + 2 * SD
    return sum(DEVICES[family][2] for family in bare(families)) + 2 * SD + (len(families) - 1) * 2 * CONTACT_GAP


def group_width(group):
    return sum(unit_width(families, size) + DIFF_GAP for families, _, size in expand(group)) - DIFF_GAP


def draw_unit(drawing, x_left, y_near, toward_bus, families, flipped, size, rail):
    # One diffusion from x_left, near edge at y_near, bus above (toward_bus = 1) or below (-1)
    s = toward_bus
    if families is None:
        width, lengths, gates, contacts = finger_width(size), [DEVICES[size][2]], [rail], [rail, rail]
        pads_wanted = [True]
    else:
        names = bare(families)
        widths = {finger_width(family) for family in names}
        if len(widths) != 1:
            sys.exit(f"vouris_gm2.py: the fingers of {'-'.join(names)} differ in width")
        width = widths.pop()
        lengths = [DEVICES[family][2] for family in names]
        gates = [DEVICES[family][5] for family in names]
        if len(names) == 1:
            drain, gate, source = DEVICES[names[0]][4:7]
            contacts = [drain, source] if flipped else [source, drain]
        else:
            contacts = chain_contacts(names)
        starred = {family.rstrip("*") for family in families if family.endswith("*")}
        pads_wanted = [family.endswith("*") or family not in starred for family in families]
    clearance = M1_LINE + 0.14 if s > 0 else M4_LINE + 0.3
    if min(lengths) / 2 + 0.14 < clearance:
        sys.exit(f"vouris_gm2.py: L = {min(lengths)} um is too short for the gate line beside the contact line")

    y_far = y_near - s * width
    x_right = x_left + unit_width(families, size)
    drawing.rect(DIFF, x_left, y_far, x_right, y_near)
    y_pad = y_near + s * PAD_Y
    contact_count = max(1, int((width - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = 0.17 + (contact_count - 1) * 0.34
    y_mid = (y_near + y_far) / 2

    # Gates
    # Past its endcap a gate narrows to the width of its contact, so the long gate of XMFF adds
    # little to d.
    x_gate = x_left + SD
    x_contacts = [x_gate - CONTACT_GAP]
    bar = []
    pads = []
    for length, net, pad in zip(lengths, gates, pads_wanted):
        drawing.rect(POLY, x_gate, y_far - s * 0.13, x_gate + length, y_near + s * 0.13)
        if pad:
            x_pad = x_gate + length / 2
            drawing.rect(POLY, x_pad - NECK / 2, y_near, x_pad + NECK / 2, y_pad + s * 0.165)
            drawing.square(LICON, x_pad, y_pad, 0.17)
            drawing.rect(NPC, x_pad - 0.185, y_pad - 0.185, x_pad + 0.185, y_pad + 0.185)
            drawing.square(LI, x_pad, y_pad, 0.33)
            pads.append((x_pad, net))
        bar.append((x_gate, x_gate + length, net))
        x_gate += length + 2 * CONTACT_GAP
        x_contacts.append(x_gate - CONTACT_GAP)

    # Bars tying the fingers of one gate net
    for (x0, x1, net), (next_x0, next_x1, next_net) in zip(bar, bar[1:]):
        if net == next_net:
            drawing.rect(POLY, x0, y_far - s * 0.13, next_x1, y_far - s * 0.33)

    # Source and drain contacts
    for net, x in zip(contacts, x_contacts):
        for i in range(contact_count):
            drawing.square(LICON, x, y_mid - span / 2 + 0.085 + i * 0.34, 0.17)
        if net in FAR_SIDE:
            y_strap = y_near - s * FAR_SIDE[net]
            y_column = y_mid - s * (span / 2 + 0.08)
            y_end = y_strap - s * 0.085 if s * (y_column - y_strap) > 0 else y_column
            drawing.rect(LI, x - 0.085, y_mid + s * (span / 2 + 0.08), x + 0.085, y_end)
            drawing.square(MCON, x, y_strap, 0.17)
            drawing.below.append((y_strap, x, net))
            continue
        y_end = y_mid - s * (span / 2 + 0.08)
        drawing.rect(LI, x - 0.085, y_end, x + 0.085, y_pad + s * 0.085)
        pads.append((x, net))
    drawing.pads.extend((y_pad, s, x, net) for x, net in pads)
    return x_right + DIFF_GAP


def route_pads(drawing):
    # Neighbouring pads of one net in a row are joined by met1 at the pad row and share one line to
    # the bus. A net whose pads all join in one run, such as l, needs no line. Lines from below
    # rise on li, which crosses a met2 track with less than half the capacitance of met1.
    nets = [pad[3] for pad in drawing.pads] + [line[0] for line in drawing.lines]
    nets += [strap[2] for strap in drawing.below]
    count = {net: nets.count(net) for net in set(nets)}
    rows = {}
    for y_pad, s, x, net in drawing.pads:
        rows.setdefault((y_pad, s), []).append((x, net))
    for (y_pad, s), pads in rows.items():
        pads.sort()
        start = 0
        for i in range(1, len(pads) + 1):
            if i < len(pads) and pads[i][1] == pads[start][1]:
                continue
            if i - start > 1:
                drawing.rect(MET1, pads[start][0] - 0.15, y_pad - 0.15, pads[i - 1][0] + 0.15, y_pad + 0.15)
            if i - start > 1 or s < 0:
                for x, net in pads[start:i]:
                    drawing.square(MCON, x, y_pad, 0.17)
            x, net = pads[(start + i - 1) // 2]
            if i - start < count[net] or net in PORTS:
                add_line(drawing, net, x, y_pad, s)
            start = i

    # Far-side straps
    straps = {}
    for y, x, net in drawing.below:
        low, high = straps.get((y, net), (x, x))
        straps[(y, net)] = (min(low, x), max(high, x))
    for (y, net), (low, high) in straps.items():
        drawing.rect(MET1, low - 0.15, y - 0.15, high + 0.15, y + 0.15)


def add_line(drawing, net, x, y_pad, toward_bus):
    if toward_bus > 0:
        drawing.lines.append((net, x, y_pad, LI))
    else:
        drawing.stack_m1_to_m4(x, y_pad)
        drawing.lines.append((net, x, y_pad + 0.2, MET4))


def group_kind(name, group):
    # Kind and whether standing, which is what a well and tap segment shares
    kinds = {(DEVICES[size][0], size in STANDING) for _, _, size in expand(group)}
    if len(kinds) != 1:
        sys.exit(f"vouris_gm2.py: group {name} mixes {sorted(kinds)}")
    return kinds.pop()


def depth(size):
    return DEVICES[size][2] + 2 * SD if size in STANDING else finger_width(size)


def place_row(groups, anchors, widths):
    # Left edges of the groups: GROUP_GAP between groups of one kind, SEGMENT_GAP where the kind
    # changes, and an anchored group centred on its x
    places = {}
    x = 0.0
    previous = None
    for name, group in groups:
        if name == ARRAY:
            kind, width = ARRAY, widths[ARRAY]
        else:
            kind, width = group_kind(name, group), group_width(group)
        if previous is not None:
            x += GROUP_GAP if kind == previous else SEGMENT_GAP
        if name in anchors:
            if anchors[name] - width / 2 < x - 1e-6:
                sys.exit(f"vouris_gm2.py: {name} cannot be centred at {anchors[name]:.2f} um, "
                         f"the groups to its left end at {x:.2f} um")
            x = anchors[name] - width / 2
        places[name] = (x, x + width)
        x += width
        previous = kind
    return places


def draw_row(drawing, groups, places, y_near, toward_bus):
    # One implant, tap strip and well for each run of groups of one kind, then the devices
    segments = []
    for name, group in groups:
        if name == ARRAY:
            segments.append(None)
            continue
        kind = group_kind(name, group)
        reach = max(depth(size) for _, _, size in expand(group))
        if segments and segments[-1] and segments[-1][0] == kind:
            segments[-1][2] = places[name][1]
            segments[-1][3] = max(segments[-1][3], reach)
        else:
            segments.append([kind, places[name][0], places[name][1], reach])
    for segment in segments:
        if segment:
            (kind, standing), x0, x1, reach = segment
            draw_wells_and_taps(drawing, kind, x0, x1, y_near, toward_bus, reach)

    for name, group in groups:
        if name == ARRAY:
            continue
        (kind, standing) = group_kind(name, group)
        rail = "vdd" if kind == "pfet" else "vss"
        reach = next(segment[3] for segment in segments
                     if segment and segment[1] <= places[name][0] and places[name][1] <= segment[2])
        y_tap = y_near - toward_bus * (reach + TAP_OFFSET)
        x = places[name][0]
        for families, flipped, size in expand(group):
            if standing:
                x = draw_standing(drawing, x, y_near, toward_bus, families, size, rail, y_tap)
            else:
                x = draw_unit(drawing, x, y_near, toward_bus, families, flipped, size, rail)


def draw_standing(drawing, x_left, y_near, toward_bus, families, size, rail, y_tap):
    # Gate contact on a poly strip at x_left, then the diffusion with the drain at the near end
    s = toward_bus
    width, length = finger_width(size), DEVICES[size][2]
    if families is None:
        drain, gate, source = rail, rail, rail
    else:
        drain, gate, source = DEVICES[bare(families)[0]][4:7]
    if source != rail:
        sys.exit(f"vouris_gm2.py: {size} stands, so its source must be on {rail}")
    x_diff = x_left + NECK + GATE_SIDE
    y_far = y_near - s * (length + 2 * SD)
    y_pad = y_near + s * PAD_Y
    drawing.rect(DIFF, x_diff, y_near, x_diff + width, y_far)

    # Gate along the row and its strip to the pad
    drawing.rect(POLY, x_left, y_near - s * SD, x_diff + width + 0.13, y_near - s * (SD + length))
    drawing.rect(POLY, x_left, y_near - s * SD, x_left + NECK, y_pad + s * 0.165)
    x_gate = x_left + NECK / 2
    drawing.square(LICON, x_gate, y_pad, 0.17)
    drawing.rect(NPC, x_gate - 0.185, y_pad - 0.185, x_gate + 0.185, y_pad + 0.185)
    drawing.square(LI, x_gate, y_pad, 0.33)

    # Drain at the near end, source at the far end down to the tap strip
    count = max(1, int((width - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = 0.17 + (count - 1) * 0.34
    x_contact = x_diff + width / 2
    for y in (y_near - s * 0.145, y_far + s * 0.145):
        for i in range(count):
            drawing.square(LICON, x_contact - span / 2 + 0.085 + i * 0.34, y, 0.17)
        drawing.rect(LI, x_contact - span / 2 - 0.08, y - 0.085, x_contact + span / 2 + 0.08, y + 0.085)
    drawing.rect(LI, x_contact - 0.085, y_near - s * 0.145, x_contact + 0.085, y_pad + s * 0.085)
    drawing.rect(LI, x_contact - 0.085, y_far + s * 0.145, x_contact + 0.085, y_tap)

    drawing.pads.extend([(y_pad, s, x_gate, gate), (y_pad, s, x_contact, drain)])
    return x_left + unit_width(families, size) + DIFF_GAP


def draw_wells_and_taps(drawing, kind, x0, x1, y_near, toward_bus, width):
    s = toward_bus
    y_far = y_near - s * width
    implant, tap_implant = (PSDM, NSDM) if kind == "pfet" else (NSDM, PSDM)
    drawing.rect(implant, x0 - 0.125, y_near + s * 0.125, x1 + 0.125, y_far - s * 0.125)

    # Tap strip on the far side
    y_tap = y_far - s * TAP_OFFSET
    drawing.rect(TAP, x0, y_tap - 0.25, x1, y_tap + 0.25)
    drawing.rect(tap_implant, x0 - 0.125, y_tap - 0.375, x1 + 0.125, y_tap + 0.375)
    drawing.rect(LI, x0 + 0.1, y_tap - 0.085, x1 - 0.1, y_tap + 0.085)
    drawing.rect(MET1, x0 + 0.1, y_tap - 0.15, x1 - 0.1, y_tap + 0.15)
    count = int((x1 - x0 - 0.4) / 0.5)
    for i in range(count + 1):
        x = x0 + 0.2 + 0.085 + i * 0.5
        if x + 0.085 > x1 - 0.2:
            break
        drawing.square(LICON, x, y_tap, 0.17)
        drawing.square(MCON, x, y_tap, 0.17)

    if kind == "pfet":
        drawing.rect(NWELL, x0 - 0.4, y_near + s * 0.4, x1 + 0.4, y_tap - s * 0.45)

    # Rail down to the bus at the segment's left end
    rail = "vdd" if kind == "pfet" else "vss"
    x_rail = x0 - 1.2
    if s > 0:
        drawing.rect(MET1, x_rail - 0.15, y_tap - 0.15, x0 + 0.2, y_tap + 0.15)
        drawing.lines.append((rail, x_rail, y_tap - 0.15, MET1))
    else:
        drawing.rect(MET1, x_rail - 0.16, y_tap - 0.15, x0 + 0.2, y_tap + 0.15)
        drawing.stack_m1_to_m4(x_rail, y_tap)
        drawing.lines.append((rail, x_rail, y_tap + 0.2, MET4))


# HOLD ARRAY
def array_width():
    return (len(CAP_CORE) + 2) * CAP_PITCH


def draw_capacitor_array(drawing, x_left, y_bottom):
    size = len(CAP_CORE) + 2
    centre = lambda k: (k + 0.5) * CAP_PITCH
    channel_x = lambda channel: x_left + (channel + 1) * CAP_PITCH
    y_stack = y_bottom - 2.0

    # Dummy ring
    # The dummies share one met3 frame on vss, and each top plate drops onto it outside its capm.
    # The frame is slotted under the channels, so that the lanes leaving the array do not run over
    # it, and a strip along its outer edge holds it together.
    edge = 0.5 * DUMMY_CAP_SIDE
    outer = 0.6
    frame_x0, frame_x1 = x_left + centre(0) - edge - outer, x_left + centre(size - 1) + edge + outer
    frame_y0, frame_y1 = y_bottom + centre(0) - edge - outer, y_bottom + centre(size - 1) + edge + outer
    inner = edge + 0.14
    ring = gdstk.rectangle((frame_x0, frame_y0), (frame_x1, frame_y1))
    openings = [gdstk.rectangle((x_left + centre(0) + inner, y_bottom + centre(0) + inner),
                                (x_left + centre(size - 1) - inner, y_bottom + centre(size - 1) - inner))]
    for channel in range(len(CAP_CORE[0]) + 1):
        x = channel_x(channel)
        openings.append(gdstk.rectangle((x - SLOT_HALF, frame_y0 + 0.5), (x + SLOT_HALF, y_bottom + centre(0) + inner)))
    for polygon in gdstk.boolean(ring, openings, "not", layer=MET3[0], datatype=MET3[1]):
        drawing.cell.add(polygon)
    for i in range(size):
        for j in range(size):
            if 0 < i < size - 1 and 0 < j < size - 1:
                continue
            x, y = x_left + centre(j), y_bottom + centre(i)
            drawing.square(CAPM, x, y, DUMMY_CAP_SIDE)
            dx, dy = (0.0, -1.0) if i == 0 else (0.0, 1.0) if i == size - 1 else (-1.0, 0.0) if j == 0 else (1.0, 0.0)
            xc, yc = (x + edge - 0.425, y) if dy else (x, y + edge - 0.425)
            xv, yv = xc + dx * (edge + 0.35), yc + dy * (edge + 0.35)
            drawing.square(VIA3, xc, yc, 0.2)
            drawing.square(VIA3, xv, yv, 0.2)
            drawing.rect(MET4, min(xc, xv) - 0.165, min(yc, yv) - 0.165, max(xc, xv) + 0.165, max(yc, yv) + 0.165)

    # Frame to the vss track
    x_vss = x_left + centre(0)
    drawing.rect(MET3, x_vss - 0.2, y_stack - 0.2, x_vss + 0.2, frame_y0 + 0.1)
    drawing.square(VIA3, x_vss, y_stack, 0.2)
    drawing.lines.append(("vss", x_vss, y_stack + 0.2, MET4))

    # Core units
    # Each unit leaves through the channel on one side: its top plate on met4 from three via3 at
    # that edge, and a summing-node bottom plate on met2 from a via2 below its capm. No lane then
    # runs under or over a unit of the other half. XCM2's bottom plate takes a lane under its own
    # column, below a unit of the n half, which only couples vdd.
    tops, bottoms = {}, {}
    for i, row in enumerate(CAP_CORE):
        for j, name in enumerate(row):
            top, bottom, side = CAPACITORS[name]
            x, y = x_left + centre(j + 1), y_bottom + centre(i + 1)
            half = side / 2
            drawing.square(CAPM, x, y, side)
            drawing.rect(MET3, x - half - 0.14, y - half - 0.45, x + half + 0.14, y + half + 0.14)

            lane = -1 if (j, bottom) in LANE_LEFT else 1
            channel = j + (1 if lane > 0 else 0)
            y_via = y - half - 0.25
            if bottom in CHANNEL_BOTTOMS:
                x_via = x + lane * (half - 0.3)
                drawing.square(VIA2, x_via, y_via, 0.2)
                drawing.rect(MET2, min(x_via, channel_x(channel)) - 0.2, y_via - 0.2,
                             max(x_via, channel_x(channel)) + 0.2, y_via + 0.2)
                net, height = bottoms.get(channel, (bottom, y_via))
                if net != bottom:
                    sys.exit(f"vouris_gm2.py: channel {channel} of the hold array would carry {net} and {bottom}")
                bottoms[channel] = (bottom, max(height, y_via))
            else:
                x_bottom = x + lane * 1.5
                drawing.square(VIA2, x_bottom, y_via, 0.2)
                drawing.rect(MET2, x_bottom - 0.2, y_stack - 0.2, x_bottom + 0.2, y - half - 0.1)
                drawing.stack_m2_to_m4(x_bottom, y_stack)
                drawing.lines.append((bottom, x_bottom, y_stack + 0.2, MET4))

            x_contact = x + lane * (half - 0.3)
            for k in (-1, 0, 1):
                drawing.square(VIA3, x_contact, y + k * 0.4, 0.2)
            tops.setdefault(channel, []).append((top, -lane, x_contact, y))

    for channel, contacts in tops.items():
        nets = []
        for net, side, *_ in sorted(contacts, key=lambda contact: contact[1]):
            if net not in nets:
                nets.append(net)
        if len(nets) > 2:
            sys.exit(f"vouris_gm2.py: channel {channel} of the hold array would carry {nets}")
        offsets = {nets[0]: 0.0} if len(nets) == 1 else {nets[0]: -0.45, nets[1]: 0.45}
        for net, side, x_contact, y in contacts:
            x_lane = channel_x(channel) + offsets[net]
            drawing.rect(MET4, min(x_contact, x_lane) - 0.25, y - 0.565, max(x_contact, x_lane) + 0.25, y + 0.565)
            drawing.rect(MET4, x_lane - 0.25, y_stack - 0.2, x_lane + 0.25, y + 0.565)
        for net in nets:
            drawing.lines.append((net, channel_x(channel) + offsets[net], y_stack + 0.2, MET4))

    # Summing-node lanes down the channel centres, then aside to their own line below the array
    for channel, (net, height) in bottoms.items():
        x_lane = channel_x(channel)
        x_line = x_lane + BOTTOM_LINE_OFFSET
        y_turn = y_stack - 0.8
        drawing.rect(MET2, x_lane - 0.2, y_turn - 0.2, x_lane + 0.2, height + 0.2)
        drawing.rect(MET2, x_lane - 0.2, y_turn - 0.2, x_line + 0.2, y_turn + 0.2)
        drawing.stack_m2_to_m4(x_line, y_turn)
        drawing.lines.append((net, x_line, y_turn + 0.2, MET4))


# BUS
def track_spans(lines):
    reach = {}
    for net, x, y, layer in lines:
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))
    spans = {net: (low - (1.0 if net in PORTS else 0.3), high + 0.3) for net, (low, high) in reach.items()}
    left = min(low for low, high in spans.values()) - RAIL_END
    right = max(high for low, high in spans.values()) + RAIL_END
    for net in RAILS:
        spans[net] = (left, right)
    return spans


def check_slots(spans):
    slots_of = {}
    for i, nets in enumerate(SLOTS):
        for net in nets:
            if net in slots_of and net not in RAILS:
                sys.exit(f"vouris_gm2.py: {net} is in two bus slots")
            slots_of.setdefault(net, []).append(i)
    missing = set(spans) - set(slots_of)
    if missing:
        sys.exit(f"vouris_gm2.py: no bus slot for {sorted(missing)}")
    unlabelled = set(PORTS) - set(spans)
    if unlabelled:
        sys.exit(f"vouris_gm2.py: ports with nothing drawn on them: {sorted(unlabelled)}")

    overlap = lambda a, b, space: spans[a][0] < spans[b][1] + space and spans[b][0] < spans[a][1] + space
    placed = [[net for net in nets if net in spans] for nets in SLOTS]
    for i, nets in enumerate(placed):
        for a in nets:
            for b in nets:
                if a < b and overlap(a, b, TRACK_SPACE):
                    sys.exit(f"vouris_gm2.py: {a} and {b} overlap in bus slot {i}")
        for a in nets:
            for b in (placed[i + 1] if i + 1 < len(placed) else []):
                if not overlap(a, b, 0.0):
                    continue
                for first, second in ((SIDE_P, SIDE_N), (FOLLOWER, SIGNAL)):
                    if (a in first and b in second) or (a in second and b in first):
                        sys.exit(f"vouris_gm2.py: {a} and {b} run side by side in bus slots {i} and {i + 1}")
    return slots_of


def draw_bus(drawing):
    # One met2 track per net, as long as its lines need. Lines from below are li and lines from
    # above met4, which crosses a met2 track with about half the capacitance of met3. A line of a
    # rail ends on the nearest track of that rail.
    spans = track_spans(drawing.lines)
    slots_of = check_slots(spans)
    for net, (low, high) in spans.items():
        for k, slot in enumerate(slots_of[net]):
            y = slot * TRACK_PITCH
            drawing.rect(MET2, low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
            if net in PORTS and k == 0:
                drawing.rect(MET2_PIN, low, y - TRACK_WIDTH / 2, low + 0.6, y + TRACK_WIDTH / 2)
                drawing.cell.add(gdstk.Label(net, (low + 0.3, y), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    for net, x, y_from, layer in drawing.lines:
        if layer == LI:
            y = min(slots_of[net]) * TRACK_PITCH
            drawing.rect(LI, x - 0.085, y_from, x + 0.085, y + 0.085)
            drawing.square(MCON, x, y, 0.17)
            drawing.square(MET1, x, y, 0.32)
            drawing.square(VIA1, x, y, 0.15)
        elif layer == MET1:
            y = min(slots_of[net]) * TRACK_PITCH
            drawing.rect(MET1, x - M1_LINE / 2, y_from, x + M1_LINE / 2, y + 0.16)
            drawing.square(VIA1, x, y, 0.15)
        else:
            y = max(slots_of[net]) * TRACK_PITCH
            drawing.rect(MET4, x - M4_LINE / 2, y - 0.2, x + M4_LINE / 2, y_from)
            drawing.stack_m2_to_m4(x, y)
            # A short line's landing and pad stack would stand closer than the met3 spacing, so
            # they are drawn as one piece.
            if y_from - y < 1.2:
                drawing.rect(MET3, x - 0.2, y, x + 0.2, y_from)

    # Rail tracks tied at both ends, vss on met1 and vdd on met3
    left, right = spans[RAILS[0]]
    for net, layer, via, line, inset in (("vss", MET1, VIA1, M1_LINE, 0.3), ("vdd", MET3, VIA2, M3_LINE, 0.9)):
        slots = slots_of[net]
        if len(slots) < 2:
            continue
        for x in (left + inset, right - inset):
            drawing.rect(layer, x - line / 2, min(slots) * TRACK_PITCH - 0.2, x + line / 2, max(slots) * TRACK_PITCH + 0.2)
            for slot in slots:
                drawing.square(via, x, slot * TRACK_PITCH, 0.15 if via == VIA1 else 0.2)


def build():
    placed = {}
    for name, group in ROW_BOTTOM + ROW_TOP:
        for item in group:
            for family in (bare(item[0]) if item else []):
                placed[family] = placed.get(family, 0) + 1
    if placed != {family: values[3] for family, values in DEVICES.items()}:
        sys.exit(f"vouris_gm2.py: the rows place {sorted(placed.items())}, the table lists "
                 f"{sorted((family, values[3]) for family, values in DEVICES.items())}")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("vouris_gm2")
    drawing = Drawing(cell)
    bus_top = (len(SLOTS) - 1) * TRACK_PITCH + TRACK_WIDTH / 2

    # Bottom row, nfets, contacts up
    bottom = place_row(ROW_BOTTOM, {}, {})
    draw_row(drawing, ROW_BOTTOM, bottom, -TRACK_WIDTH / 2 - ROW_CLEAR, 1)

    # Top row, contacts down, its follower sources centred on the axis of the two halves
    axis = (bottom[AXIS_GROUPS[0]][1] + bottom[AXIS_GROUPS[1]][0]) / 2
    top = place_row(ROW_TOP, {ON_AXIS: axis}, {ARRAY: array_width()})
    draw_row(drawing, ROW_TOP, top, bus_top + ROW_CLEAR, -1)

    # Hold array in its gap of the top row
    draw_capacitor_array(drawing, top[ARRAY][0], bus_top + 3.5)

    route_pads(drawing)
    draw_bus(drawing)
    return library


def main():
    target = pathlib.Path("build/gds/vouris_gm2.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(str(target))
    print(f"wrote {target}")


if __name__ == "__main__":
    main()

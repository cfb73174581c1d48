import os

import pya

OUTPUT = "build/gds/otter_dsamp.gds"

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
M1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
M2 = (10, 0)
M3 = (30, 0)
M3_PIN = (30, 2)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
VIA3 = (49, 0)
M4 = (50, 0)
VIA4 = (66, 0)
M5 = (67, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)

PORTS = ["col", "out", "vcm", "az", "az_b", "range", "range_b",
         "vbn", "vbp", "vcasn", "vcasp", "vdda", "vssa"]
INNER = ["inn", "tail", "fold_l", "fold_r", "mirror", "top_l", "top_r", "range_node"]

# the virtual ground and the switched feedback node see a shield on either side in every channel,
# because 1 fF from inn to out is already a 1% gain error in the high range; the shields stand
# 1.5 um off, because closer ones load inn enough to slow the loop by a third
SENSITIVE = ["inn", "range_node"]
UPWARD = ["range_node"]

TRACK_PITCH = 0.6
SHIELD_PITCH = 1.5
TRUNK_PITCH = 0.8
CAP_TRACK_PITCH = 0.7
UNIT = 8.165

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("otter_dsamp")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contacts(x1, y1, x2, y2):
    """column of 0.16 um contacts centred in a box"""
    count = max(1, int((y2 - y1 + 0.18) / 0.34))
    start = (y1 + y2) / 2 - (count - 1) * 0.34 / 2
    for index in range(count):
        square(CONT, (x1 + x2) / 2, start + index * 0.34, 0.16)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"otter_dsamp: no PCell {name} in SG13_dev")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def shapes_of(cell, layer):
    index = layout.find_layer(*layer)
    return sorted((shape.dbbox() for shape in cell.shapes(index).each()), key=lambda box: box.left)


# devices
# (name, kind, w, l, ng, drain, gate, source, body); halves of a split device share its nets
def mos(name, kind, w, l, ng, drain, gate, source, body):
    return dict(name=name, kind=kind, w=w, l=l, ng=ng, d=drain, g=gate, s=source, b=body)


def dummy(kind, w, l, net):
    return mos("dummy", kind, w, l, 1, net, net, net, net)


def tap(net, kind):
    return dict(name="tap", kind=kind, net=net)


GAP = dict(name="gap")

# a switch's source and drain straps part sideways before they climb to the channel,
# which keeps them from running side by side past the taller devices of the row;
# drain and source are swapped where that puts like nets next to each other
SPREAD = dict(spread=1.5)


N, P = "nmosHV", "pmosHV"

sinks = [
    tap("vssa", "ptap"), dummy(N, 4, 4, "vssa"),
    mos("xm4a", N, 20, 4, 5, "fold_l", "vbn", "vssa", "vssa"), tap("vssa", "ptap"),
    mos("xm5a", N, 20, 4, 5, "fold_r", "vbn", "vssa", "vssa"), tap("vssa", "ptap"),
    mos("xm5b", N, 20, 4, 5, "fold_r", "vbn", "vssa", "vssa"), tap("vssa", "ptap"),
    mos("xm4b", N, 20, 4, 5, "fold_l", "vbn", "vssa", "vssa"),
    dummy(N, 4, 4, "vssa"), tap("vssa", "ptap"),
]

cascodes = [
    tap("vssa", "ptap"), dummy(N, 10, 1, "vssa"),
    mos("xm6a", N, 50, 1, 5, "mirror", "vcasn", "fold_l", "vssa"),
    mos("xm7a", N, 50, 1, 5, "out", "vcasn", "fold_r", "vssa"), tap("vssa", "ptap"),
    mos("xm7b", N, 50, 1, 5, "out", "vcasn", "fold_r", "vssa"),
    mos("xm6b", N, 50, 1, 5, "mirror", "vcasn", "fold_l", "vssa"),
    dummy(N, 10, 1, "vssa"), tap("vssa", "ptap"), GAP,
    mos("xrt_n", N, 1, 0.6, 1, "out", "range", "range_node", "vssa") | SPREAD, GAP,
    mos("xaz_n", N, 1, 0.6, 1, "inn", "az", "out", "vssa") | SPREAD, GAP,
    mos("xrs_n", N, 1, 0.6, 1, "range_node", "range_b", "inn", "vssa") | SPREAD, GAP,
    tap("vssa", "ptap"),
]

# the input pair sits in its own well at tail, in ABBA order between dummies
pair = [
    tap("tail", "ntap"), dummy(P, 10, 1, "tail"),
    mos("xm1a", P, 20, 1, 2, "fold_r", "inn", "tail", "tail"),
    mos("xm2a", P, 20, 1, 2, "fold_l", "vcm", "tail", "tail"),
    mos("xm2b", P, 20, 1, 2, "fold_l", "vcm", "tail", "tail"),
    mos("xm1b", P, 20, 1, 2, "fold_r", "inn", "tail", "tail"),
    dummy(P, 10, 1, "tail"), tap("tail", "ntap"),
]

supply = [
    tap("vdda", "ntap"),
    mos("xm3a", P, 64, 2, 8, "tail", "vbp", "vdda", "vdda"), tap("vdda", "ntap"),
    mos("xm3b", P, 64, 2, 8, "tail", "vbp", "vdda", "vdda"), tap("vdda", "ntap"),
    dummy(P, 8, 4, "vdda"),
    mos("xm8", P, 8, 4, 1, "top_l", "mirror", "vdda", "vdda"),
    mos("xm9", P, 8, 4, 1, "top_r", "mirror", "vdda", "vdda"),
    dummy(P, 8, 4, "vdda"), tap("vdda", "ntap"), GAP,
    mos("xrt_p", P, 1, 0.5, 1, "out", "range_b", "range_node", "vdda") | SPREAD, GAP,
    mos("xaz_p", P, 1, 0.5, 1, "inn", "az_b", "out", "vdda") | SPREAD, GAP,
    mos("xrs_p", P, 1, 0.5, 1, "range_node", "range", "inn", "vdda") | SPREAD, GAP,
    tap("vdda", "ntap"),
]

# each cascode has its well at its source, so the two wells are mirror images
cascodes_p = [
    tap("top_l", "ntap"), dummy(P, 10, 1, "top_l"),
    mos("xm10", P, 40, 1, 4, "mirror", "vcasp", "top_l", "top_l"), dummy(P, 10, 1, "top_l"),
]
cascodes_p_right = [
    dummy(P, 10, 1, "top_r"), mos("xm11", P, 40, 1, 4, "out", "vcasp", "top_r", "top_r"),
    dummy(P, 10, 1, "top_r"), tap("top_r", "ntap"),
]

# capacitor array: 3 x 3 core in a ring of dummies
# Cs at the corners and Cf1 in the centre share one centroid; Cf2 to Cf4 sit on three edges
UNITS = {
    "A": ("inn", "col"),
    "B": ("inn", "out"),
    "C": ("range_node", "out"),
    "D": ("vssa", "vssa"),
}
CORE = ["ACA", "CBC", "ADA"]


def cap_kind(row, column):
    if row in (0, 4) or column in (0, 4):
        return "D"
    return CORE[row - 1][column - 1]


# straps: (y, net or None for a shield, x of each stub)
channels = []
cap_channels = []


def place_row(items, x0, y0, well_groups):
    """places one row of devices and taps with activ bottoms at y0"""
    height = max(item.get("w", 0) / item.get("ng", 1) for item in items if "w" in item)
    height = max(height, 2.0)
    up = {}
    down = {}
    x = x0
    extents = []
    for item in items:
        if item["name"] == "gap":
            x += 3.0
            continue
        if item["name"] == "tap":
            width = 0.4
            rect(ACTIV, x, y0, x + width, y0 + height)
            contacts(x + 0.12, y0 + 0.07, x + 0.28, y0 + height - 0.07)
            rect(M1, x + 0.12, y0 + 0.02, x + 0.28, y0 + height - 0.02)
            if item["kind"] == "ptap":
                rect(PSD, x - 0.2, y0 - 0.2, x + width + 0.2, y0 + height + 0.2)
            up.setdefault(item["net"], []).append((x + 0.2, y0 + height - 0.02))
            extents.append((x, x + width, item))
            x += width + 1.0
            continue

        cell = pcell(item["kind"], {"w": f"{item['w']}u", "l": f"{item['l']}u", "ng": str(item["ng"])}, x, y0)
        stripes = shapes_of(cell, M1)
        gates = shapes_of(cell, POLY)
        for index, stripe in enumerate(stripes):
            net = item["s"] if index % 2 == 0 else item["d"]
            stub_x, stub_y = x + stripe.center().x, y0 + stripe.top
            if "spread" in item:
                offset = item["spread"] * (1 if index % 2 else -1)
                rect(M1, stub_x - 0.08, stub_y - 0.05, stub_x + 0.08, stub_y + 0.5)
                rect(M1, stub_x, stub_y + 0.3, stub_x + offset, stub_y + 0.5)
                stub_x, stub_y = stub_x + offset, stub_y + 0.3
            up.setdefault(net, []).append((stub_x, stub_y))

        # gate bar under the fingers
        left = x + gates[0].left
        right = x + gates[-1].right
        rect(POLY, left, y0 - 0.5, right, y0 - 0.15)
        for gate in gates:
            square(CONT, x + gate.center().x, y0 - 0.325, 0.16)
        first = x + gates[0].center().x
        last = x + gates[-1].center().x
        rect(M1, first - 0.13, y0 - 0.455, last + 0.13, y0 - 0.195)
        middle = x + gates[len(gates) // 2].center().x
        down.setdefault(item["g"], []).append((middle, y0 - 0.455))

        activ = shapes_of(cell, ACTIV)
        extents.append((x, x + max(box.right for box in activ), item))
        x += max(box.right for box in activ) + 1.0

    rect(THICK_OXIDE, x0 - 1.0, y0 - 1.0, x, y0 + height + 0.6)

    for net in well_groups:
        members = [extent for extent in extents if extent[2].get("b", extent[2].get("net")) == net]
        rect(NWELL, members[0][0] - 0.65, y0 - 0.9, members[-1][1] + 0.65, y0 + height + 0.65)

    # gate channel below, source and drain channel above
    for net, offset in track_offsets(track_order(down), TRACK_PITCH):
        track = y0 - 1.4 - offset
        stubs = down.get(net, [])
        for stub_x, stub_y in stubs:
            rect(M1, stub_x - 0.08, track, stub_x + 0.08, stub_y + 0.05)
            square(M1, stub_x, track, 0.31)
            square(VIA1, stub_x, track, 0.19)
        channels.append((track, net, [stub_x for stub_x, _ in stubs]))

    for net, offset in track_offsets(track_order(up), TRACK_PITCH):
        track = y0 + height + 1.1 + offset
        stubs = up.get(net, [])
        for stub_x, stub_y in stubs:
            rect(M1, stub_x - 0.08, stub_y - 0.05, stub_x + 0.08, track)
            square(M1, stub_x, track, 0.31)
            square(VIA1, stub_x, track, 0.19)
        channels.append((track, net, [stub_x for stub_x, _ in stubs]))
    return track + 0.15


def track_order(nets):
    """quiet nets first, then each sensitive net between two grounded shields (None)"""
    order = sorted(net for net in nets if net not in SENSITIVE)
    sensitive = [net for net in SENSITIVE if net in nets]
    for net in sensitive:
        order += [None, net]
    if sensitive:
        order.append(None)
    return order


def track_offsets(order, pitch):
    """distance of each strap from the first; a sensitive strap keeps SHIELD_PITCH to its shields"""
    offsets = []
    offset = 0.0
    for index, net in enumerate(order):
        if index:
            sensitive = net in SENSITIVE or order[index - 1] in SENSITIVE
            offset += SHIELD_PITCH if sensitive else pitch
        offsets.append((net, offset))
    return offsets


def row_depth(items):
    """space that the gate channel needs below a row"""
    gate_nets = {item["g"] for item in items if "g" in item}
    return 1.4 + track_offsets(track_order(gate_nets), TRACK_PITCH)[-1][1] + 0.15


def place_cap(x, y, size, top_net, bottom_net, below, above):
    pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)

    # bottom plate up to the channel above
    bottom_y = above[bottom_net]
    rect(M5, x + 0.2, y + size + 0.55, x + 0.8, bottom_y + 0.3)
    square(M4, x + 0.5, bottom_y, 0.38)
    square(VIA4, x + 0.5, bottom_y, 0.19)

    # top plate through TopVia1 onto a Metal5 strip, down to the channel below,
    # or up for range_node so that its strap never shares a channel with inn
    centre = x + size - 0.3 - 0.82
    if top_net in below:
        via_y = y - 1.3
        tab = pya.DBox(centre - 0.82, via_y - 0.63, centre + 0.82, y + 1.0)
        top_y = below[top_net]
        strip_end = via_y + 0.4
    else:
        via_y = y + size + 1.3
        tab = pya.DBox(centre - 0.82, y + size - 1.0, centre + 0.82, via_y + 0.63)
        top_y = above[top_net]
        strip_end = via_y - 0.4
    rect(TOP_METAL1, tab.left, tab.bottom, tab.right, tab.top)
    square(TOP_VIA1, centre, via_y, 0.42)
    rect(M5, centre - 0.4, top_y, centre + 0.4, strip_end)
    rect(M5, centre - 0.4, top_y - 0.3, centre + 0.4, top_y + 0.3)
    square(M4, centre, top_y, 0.38)
    square(VIA4, centre, top_y, 0.19)

    plate = pya.DBox(x + 0.3, y + 0.3, x + size - 0.3, y + size - 0.3)
    return plate, tab, (bottom_net, x + 0.5), (top_net, centre)


def place_cap_row(units, x0, y0):
    """units: (size, top net, bottom net, pitch); MIM bottoms at y0; returns the top of the channel above"""
    order = track_order({unit[1] for unit in units} - set(UPWARD))
    below_levels = [(net, y0 - 2.4 - offset) for net, offset in track_offsets(order, CAP_TRACK_PITCH)]
    size = max(unit[0] for unit in units)
    order = track_order({unit[2] for unit in units} | ({unit[1] for unit in units} & set(UPWARD)))
    above_levels = [(net, y0 + size + 2.4 + offset) for net, offset in track_offsets(order, CAP_TRACK_PITCH)]
    below = {net: level for net, level in below_levels if net}
    above = dict(above_levels)

    taps = {}
    x = x0
    for size, top_net, bottom_net, pitch in units:
        plate, tab, *connections = place_cap(x, y0, size, top_net, bottom_net, below, above)
        keepout.insert(plate.enlarged(1.64, 1.64).to_itype(layout.dbu))
        keepout.insert(tab.enlarged(1.64, 1.64).to_itype(layout.dbu))
        for net, tap_x in connections:
            taps.setdefault(net, []).append(tap_x)
        x += pitch
    for net, track in below_levels + above_levels:
        cap_channels.append((track, net, taps.get(net, [])))
    return above_levels[-1][1] + 0.15


def cap_row_depth(units):
    order = track_order({unit[1] for unit in units} - set(UPWARD))
    return 2.4 + track_offsets(order, CAP_TRACK_PITCH)[-1][1] + 0.15


# floorplan, bottom to top
# inn has its trunk on the right between shields, so no other net's strap crosses it
RIGHT = ["inn"]
quiet_nets = [net for net in PORTS + INNER if net not in RIGHT]
x_devices = len(quiet_nets) * TRUNK_PITCH + 2.0
trunk_x = {net: 1.0 + index * TRUNK_PITCH for index, net in enumerate(quiet_nets)}

y = row_depth(sinks) + 0.5
ceiling = place_row(sinks, x_devices, y, [])
y = ceiling + 1.0 + row_depth(cascodes)
ceiling = place_row(cascodes, x_devices, y, [])

y = ceiling + 1.5 + row_depth(pair + supply)
ceiling = place_row(pair + [GAP] + supply, x_devices, y, ["tail", "vdda"])
y = ceiling + 1.5 + row_depth(cascodes_p)
ceiling = place_row(cascodes_p + [GAP] + cascodes_p_right, x_devices, y, ["top_l", "top_r"])

# capacitor array with a grounded TopMetal1 grid between the units
keepout = pya.Region()
pitch = UNIT + 5.0
array_bottom = None
for row in range(5):
    units = []
    for column in range(5):
        top_net, bottom_net = UNITS[cap_kind(row, column)]
        units.append((UNIT, top_net, bottom_net, pitch))
    y = ceiling + 1.0 + cap_row_depth(units)
    if array_bottom is None:
        array_bottom = y
    ceiling = place_cap_row(units, x_devices, y)

array_right = x_devices + 4 * pitch + UNIT + 2.5
grid = pya.Region(pya.DBox(x_devices - 2.5, array_bottom - 3.6, array_right, ceiling - 0.5).to_itype(layout.dbu))
grid -= keepout
grid = grid.sized(-820).sized(820)
top.shapes(layout.layer(*TOP_METAL1)).insert(grid)

# grid down to the vssa strap under the bottom row
for column in range(1, 5):
    gap_x = x_devices + column * pitch - 2.5
    square(TOP_VIA1, gap_x, array_bottom - 2.4, 0.42)
    square(M5, gap_x, array_bottom - 2.4, 0.8)
    square(M4, gap_x, array_bottom - 2.4, 0.38)
    square(VIA4, gap_x, array_bottom - 2.4, 0.19)

# load capacitor above the array
load = [(18.26, "out", "vssa", 0.0)]
y = ceiling + 1.0 + cap_row_depth(load)
place_cap_row(load, x_devices, y)

# trunks and straps
right_edge = max(array_right, max(max(stubs) for _, _, stubs in channels if stubs)) + 2.0
shield_x = [right_edge + index * 2 * SHIELD_PITCH for index in range(len(RIGHT) + 1)]
for index, net in enumerate(RIGHT):
    trunk_x[net] = shield_x[index] + SHIELD_PITCH

reach = {}
for straps, layer, via, via_pads in ((channels, M2, VIA2, [M2]), (cap_channels, M4, VIA3, [M3])):
    for track, net, stubs in straps:
        if net is None:
            start, end = trunk_x["vssa"], shield_x[-1]
            for x in shield_x:
                square(via, x, track, 0.19)
                for pad in via_pads + [M3]:
                    square(pad, x, track, 0.38)
            net = "vssa"
        elif net in RIGHT:
            start, end = min(stubs), trunk_x[net]
        else:
            start, end = trunk_x[net], max(stubs)
        rect(layer, start - 0.2, track - 0.15, end + 0.2, track + 0.15)
        square(via, trunk_x[net], track, 0.19)
        square(M3, trunk_x[net], track, 0.38)
        reach.setdefault(net, []).append(track)

low = min(level for levels in reach.values() for level in levels)
high = max(level for levels in reach.values() for level in levels)
for x in shield_x:
    rect(M3, x - 0.15, low - 0.2, x + 0.15, high + 0.2)

for net, x in trunk_x.items():
    tracks = reach.get(net)
    if not tracks:
        raise RuntimeError(f"otter_dsamp: net {net} reaches no device")
    low, high = min(tracks), max(max(tracks), min(tracks) + 1.0)
    rect(M3, x - 0.15, low - 0.2, x + 0.15, high + 0.2)
    if net in PORTS:
        rect(M3_PIN, x - 0.15, low - 0.2, x + 0.15, low + 0.8)
        top.shapes(layout.layer(*M3_PIN)).insert(pya.DText(net, pya.DTrans(x, low + 0.3)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"otter_dsamp: wrote {OUTPUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

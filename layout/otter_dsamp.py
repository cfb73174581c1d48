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

TRACK_PITCH = 0.6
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
        raise SystemExit(f"otter_dsamp: no PCell {name} in SG13_dev")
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
    dummy(N, 10, 1, "vssa"), tap("vssa", "ptap"),
    mos("xaz_n", N, 1, 0.6, 1, "out", "az", "inn", "vssa"),
    mos("xrs_n", N, 1, 0.6, 1, "inn", "range_b", "range_node", "vssa"),
    mos("xrt_n", N, 1, 0.6, 1, "range_node", "range", "out", "vssa"),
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
    dummy(P, 8, 4, "vdda"), tap("vdda", "ntap"),
    mos("xaz_p", P, 1, 0.5, 1, "out", "az_b", "inn", "vdda"),
    mos("xrs_p", P, 1, 0.5, 1, "inn", "range", "range_node", "vdda"),
    mos("xrt_p", P, 1, 0.5, 1, "range_node", "range_b", "out", "vdda"),
    tap("vdda", "ntap"),
]

# each cascode has its well at its source, so the two wells are mirror images
cascodes_p = [
    tap("top_l", "ntap"), mos("xm10", P, 40, 1, 4, "mirror", "vcasp", "top_l", "top_l"),
]
cascodes_p_right = [
    mos("xm11", P, 40, 1, 4, "out", "vcasp", "top_r", "top_r"), tap("top_r", "ntap"),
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


# placement state
channels = []           # (layer, y, {net: [x, ...]})
cap_channels = []       # (y of first track, {net: [x, ...]})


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

        finger = item["w"] / item["ng"]
        cell = pcell(item["kind"], {"w": f"{item['w']}u", "l": f"{item['l']}u", "ng": str(item["ng"])}, x, y0)
        stripes = shapes_of(cell, M1)
        gates = shapes_of(cell, POLY)
        for index, stripe in enumerate(stripes):
            net = item["s"] if index % 2 == 0 else item["d"]
            up.setdefault(net, []).append((x + stripe.center().x, y0 + stripe.top))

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

    right_edge = x - 1.0
    rect(THICK_OXIDE, x0 - 1.0, y0 - 1.0, right_edge + 1.0, y0 + height + 0.6)

    for net in well_groups:
        members = [extent for extent in extents if extent[2].get("b", extent[2].get("net")) == net]
        rect(NWELL, members[0][0] - 0.65, y0 - 0.9, members[-1][1] + 0.65, y0 + height + 0.65)

    # gate channel below, source and drain channel above
    nets_down = sorted(down)
    for rank, net in enumerate(nets_down):
        track = y0 - 1.4 - rank * TRACK_PITCH
        for stub_x, stub_y in down[net]:
            rect(M1, stub_x - 0.08, track, stub_x + 0.08, stub_y + 0.05)
            square(M1, stub_x, track, 0.31)
            square(VIA1, stub_x, track, 0.19)
        channels.append((track, net, [stub_x for stub_x, _ in down[net]]))
    bottom = y0 - 1.4 - (len(nets_down) - 1) * TRACK_PITCH - 0.15

    nets_up = sorted(up)
    for rank, net in enumerate(nets_up):
        track = y0 + height + 1.1 + rank * TRACK_PITCH
        for stub_x, stub_y in up[net]:
            rect(M1, stub_x - 0.08, stub_y - 0.05, stub_x + 0.08, track)
            square(M1, stub_x, track, 0.31)
            square(VIA1, stub_x, track, 0.19)
        channels.append((track, net, [stub_x for stub_x, _ in up[net]]))
    ceiling = y0 + height + 1.1 + (len(nets_up) - 1) * TRACK_PITCH + 0.15
    return bottom, ceiling, right_edge


def row_depth(items):
    """space that the gate channel needs below a row"""
    gate_nets = {item["g"] for item in items if "g" in item}
    return 1.4 + (len(gate_nets) - 1) * TRACK_PITCH + 0.15


def place_cap(x, y, size, top_net, bottom_net, tracks):
    pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)

    # bottom plate tab
    bottom_y = tracks[bottom_net]
    rect(M5, x + 0.2, bottom_y - 0.3, x + 0.8, y - 0.55)
    square(M4, x + 0.5, bottom_y, 0.38)
    square(VIA4, x + 0.5, bottom_y, 0.19)

    # top plate tab through TopVia1 onto its own Metal5 strip
    centre = x + size - 0.3 - 0.82
    via_y = y - 1.3
    rect(TOP_METAL1, centre - 0.82, via_y - 0.63, centre + 0.82, y + 1.0)
    square(TOP_VIA1, centre, via_y, 0.42)
    top_y = tracks[top_net]
    rect(M5, centre - 0.4, top_y - 0.3, centre + 0.4, via_y + 0.4)
    square(M4, centre, top_y, 0.38)
    square(VIA4, centre, top_y, 0.19)
    return [(bottom_net, x + 0.5), (top_net, centre)]


def place_cap_row(units, x0, y0):
    """units: (size, top net, bottom net, pitch); MIM bottoms at y0"""
    nets = sorted({net for unit in units for net in unit[1:3]})
    tracks = {net: y0 - 2.4 - rank * CAP_TRACK_PITCH for rank, net in enumerate(nets)}
    taps = {}
    x = x0
    for size, top_net, bottom_net, pitch in units:
        for net, tap_x in place_cap(x, y0, size, top_net, bottom_net, tracks):
            taps.setdefault(net, []).append(tap_x)
        x += pitch
    for net, track in tracks.items():
        cap_channels.append((track, net, taps[net]))
    return y0 - 2.4 - (len(nets) - 1) * CAP_TRACK_PITCH - 0.15


def cap_row_depth(units):
    nets = {net for unit in units for net in unit[1:3]}
    return 2.4 + (len(nets) - 1) * CAP_TRACK_PITCH + 0.15


# floorplan, bottom to top
trunk_nets = PORTS + INNER
x_devices = len(trunk_nets) * TRUNK_PITCH + 2.0
trunk_x = {net: 1.0 + index * TRUNK_PITCH for index, net in enumerate(trunk_nets)}

y = row_depth(sinks) + 0.5
_, ceiling, _ = place_row(sinks, x_devices, y, [])
y = ceiling + 1.0 + row_depth(cascodes)
_, ceiling, _ = place_row(cascodes, x_devices, y, [])

y = ceiling + 1.5 + row_depth(pair + supply)
_, ceiling, _ = place_row(pair + [GAP] + supply, x_devices, y, ["tail", "vdda"])
y = ceiling + 1.5 + row_depth(cascodes_p)
_, ceiling, _ = place_row(cascodes_p + [GAP] + cascodes_p_right, x_devices, y, ["top_l", "top_r"])

pitch = UNIT + 2.0
for row in range(5):
    units = []
    for column in range(5):
        top_net, bottom_net = UNITS[cap_kind(row, column)]
        units.append((UNIT, top_net, bottom_net, pitch))
    y = ceiling + 1.0 + cap_row_depth(units)
    place_cap_row(units, x_devices, y)
    ceiling = y + UNIT + 0.6

# load capacitor above the array
load = [(18.26, "out", "vssa", 0.0)]
y = ceiling + 3.0 + cap_row_depth(load)
place_cap_row(load, x_devices, y)
ceiling = y + 18.26 + 0.6

# trunks and straps
reach = {}
for track, net, stubs in channels:
    start = trunk_x[net]
    rect(M2, start - 0.2, track - 0.15, max(stubs) + 0.2, track + 0.15)
    square(VIA2, start, track, 0.19)
    reach.setdefault(net, []).append(track)
for track, net, stubs in cap_channels:
    start = trunk_x[net]
    rect(M4, start - 0.2, track - 0.15, max(stubs) + 0.2, track + 0.15)
    square(M3, start, track, 0.38)
    square(VIA3, start, track, 0.19)
    reach.setdefault(net, []).append(track)

for net, x in trunk_x.items():
    tracks = reach.get(net)
    if not tracks:
        raise SystemExit(f"otter_dsamp: net {net} reaches no device")
    low, high = min(tracks), max(max(tracks), min(tracks) + 1.0)
    rect(M3, x - 0.15, low - 0.2, x + 0.15, high + 0.2)
    if net in PORTS:
        rect(M3_PIN, x - 0.15, low - 0.2, x + 0.15, low + 0.8)
        top.shapes(layout.layer(*M3_PIN)).insert(pya.DText(net, pya.DTrans(x, low + 0.3)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"otter_dsamp: wrote {OUTPUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44), "m2.label": (69, 5), "m3.label": (70, 5),
}
PORTS = ["vdda", "agnd", "vref", "inn", "sum", "fb", "comp", "ib_ea", "dcm"]
PROBED = ["out1", "cz"]

SD = 0.29           # source or drain column between gates
TRACK_PITCH = 0.8
TRUNK_PITCH = 0.9
STRIP_PITCH = 1.17
HEAD = 2.08         # resistor head beyond the body
SLOT = 31.5          # mim unit pitch

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("erramp")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, size):
    cx, cy, half = nm(x), nm(y), nm(size / 2)
    top.shapes(index[layer]).insert(db.Box(cx - half, cy - half, cx + half, cy + half))


def label(layer, x, y, text):
    top.shapes(index[layer]).insert(db.Text(text, db.Trans(db.Point(nm(x), nm(y)))))


def cut_grid(layer, x1, y1, x2, y2, size, pitch):
    columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
    for i in range(columns):
        for j in range(rows):
            square(layer, (x1 + x2) / 2 + (i - (columns - 1) / 2) * pitch,
                   (y1 + y2) / 2 + (j - (rows - 1) / 2) * pitch, size)


# contacts

def diff_column(x, y1, y2):
    count = int((y2 - y1 - 0.29) / 0.36 + 1e-6) + 1
    first = nm((y1 + y2) / 2 - (count - 1) * 0.18) / 1000
    for k in range(count):
        square("licon", x, first + k * 0.36, 0.17)
        square("mcon", x, first + k * 0.36, 0.17)
    bottom = first - 0.165
    rect("li", x - 0.085, bottom, x + 0.085, first + (count - 1) * 0.36 + 0.165)
    return bottom


def poly_contact(x, y):
    square("licon", x, y, 0.17)
    square("npc", x, y, 0.37)
    square("li", x, y, 0.33)
    square("mcon", x, y, 0.17)
    square("m1", x, y, 0.35)


def via_stack(x, y, lower, upper):
    """Vias from metal `lower` up to metal `upper`, with landing pads."""
    pads = {1: 0.32, 2: 0.4, 3: 0.6, 4: 0.6}
    cuts = {1: ("via", 0.15), 2: ("via2", 0.2), 3: ("via3", 0.2)}
    for level in range(lower, upper):
        square(cuts[level][0], x, y, cuts[level][1])
    for level in range(lower, upper + 1):
        square(f"m{level}", x, y, pads[level])


# devices

def mos(x, y, w, l, fingers, drain, gate, source, stubs):
    pitch = l + SD
    right = x + fingers * pitch + SD
    rect("diff", x, y, right, y + w)
    for i in range(fingers + 1):
        column = x + SD / 2 + i * pitch
        stubs.append((column, diff_column(column, y, y + w), drain if i % 2 else source))
    strip = y + w + 0.3
    for i in range(fingers):
        rect("poly", x + SD + i * pitch, y - 0.3, x + SD + i * pitch + l, strip)
    pad = right + 0.7
    rect("poly", x + SD, strip, pad + 0.25, strip + 0.5)
    poly_contact(pad, strip + 0.25)
    stubs.append((pad, strip + 0.25, gate))
    return pad + 0.25


def resistor_head(x, end, side):
    """Contact head of a strip whose body ends at `end`, side +1 above and -1 below."""
    center = x + 0.345
    rect("licon", center - 0.095, end, center + 0.095, end + side * 2.0)
    rect("li", x, end - side * 0.08, x + 0.69, end + side * HEAD)
    for k in range(6):
        for offset in (-0.18, 0.18):
            square("mcon", center + offset, end + side * (0.095 + k * 0.36), 0.17)
    rect("m1", center - 0.295, end - side * 0.055, center + 0.295, end + side * 2.05)


def resistor_array(x, y, strips, stubs):
    """Strips of (length, top net, bottom net), bottoms aligned at `y`; returns the right edge."""
    longest = max(length for length, _, _ in strips)
    right = x + (len(strips) - 1) * STRIP_PITCH + 0.69
    rect("rpm", x - 0.29, y - HEAD - 0.2, right + 0.29, y + longest + HEAD + 0.2)
    rect("psdm", x - 0.11, y - HEAD - 0.11, right + 0.11, y + longest + HEAD + 0.11)
    for i, (length, top_net, bottom_net) in enumerate(strips):
        left = x + i * STRIP_PITCH
        rect("poly", left, y - HEAD, left + 0.69, y + length + HEAD)
        rect("polyres", left, y, left + 0.69, y + length)
        rect("npc", left - 0.095, y - HEAD - 0.095, left + 0.785, y + length + HEAD + 0.095)
        resistor_head(left, y + length, +1)
        resistor_head(left, y, -1)
        for net, end, side in ((top_net, y + length, +1), (bottom_net, y, -1)):
            neighbour = strips[i + 1] if i + 1 < len(strips) else None
            if neighbour and (neighbour[1] if side > 0 else neighbour[2]) == net and (side < 0 or neighbour[0] == length):
                rect("li", left, end + side * 0.2, left + STRIP_PITCH + 0.69, end + side * 1.9)
            stubs.append((left + 0.345, end + side * 1.0, net, "top" if side > 0 else "bottom"))
    return right


def tap_strip(x1, x2, y, metal):
    rect("tap", x1, y, x2, y + 0.5)
    cut_grid("licon", x1 + 0.2, y, x2 - 0.2, y + 0.5, 0.17, 0.5)
    rect("li", x1, y + 0.085, x2, y + 0.415)
    if metal:
        cut_grid("mcon", x1 + 0.2, y, x2 - 0.2, y + 0.5, 0.17, 0.5)
        rect("m1", x1, y + 0.05, x2, y + 0.45)


def mim(x, y, w, l):
    # the top plate is reached through an m4 cross, not a full m4 plate, because Magic
    # extracts m4 over the capm as wiring capacitance to the bottom plate
    cx, cy = x + w / 2, y + l / 2
    rect("capm", x, y, x + w, y + l)
    rect("m4", x + 0.195, cy - 1.0, x + w - 0.195, cy + 1.0)
    rect("m4", cx - 1.0, y + 0.195, cx + 1.0, y + l - 0.195)
    cut_grid("via3", cx - 1.0, cy - 1.0, cx + 1.0, cy + 1.0, 0.2, 0.4)
    return cx, cy


# devices as (finger w, l, fingers, drain, gate, source), strips as (l, top net, bottom net)

def dummy(w, l, net):
    return (w, l, 1, net, net, net)


# fingers of 18 um: at 9 um the extracted offset sigma rose from 0.84 to 1.0 mV in the kit's mismatch model
pair_dummy = dummy(18, 4, "tail")
transistor_rows = [
    # folding sinks interdigitated, cascode bias, cascodes, second stage, switches
    ("n", "agnd", [
        dummy(10, 10, "agnd"),
        (10, 10, 1, "fold1", "mir", "agnd"),
        (10, 10, 1, "fold2", "mir", "agnd"),
        (10, 10, 1, "fold2", "mir", "agnd"),
        (10, 10, 1, "fold1", "mir", "agnd"),
        dummy(10, 10, "agnd"),
        (1.15, 10, 1, "vcn", "vcn", "agnd"),
        (1.15, 10, 1, "vcp", "vcn", "agnd"),
        (10, 1, 2, "mir", "vcn", "fold1"),
        (10, 1, 2, "out1", "vcn", "fold2"),
        (10, 1, 4, "comp", "out1", "agnd"),
        (8, 0.5, 1, "rzm", "dcm_b", "cz"),
        (1, 0.5, 1, "dcm_b", "dcm", "agnd"),
        (4, 0.5, 1, "r2m", "dcm_b", "c1"),
        (10, 0.5, 4, "fb", "dcm_b", "r3x"),
    ]),
    # input pair, common centroid over two rows
    ("pair", "tail", [
        pair_dummy,
        (18, 4, 4, "fold2", "vref", "tail"),
        (18, 4, 4, "fold1", "inn", "tail"),
        (18, 4, 4, "fold1", "inn", "tail"),
        (18, 4, 4, "fold2", "vref", "tail"),
        pair_dummy,
    ]),
    ("pair", "tail", [
        pair_dummy,
        (18, 4, 4, "fold1", "inn", "tail"),
        (18, 4, 4, "fold2", "vref", "tail"),
        (18, 4, 4, "fold2", "vref", "tail"),
        (18, 4, 4, "fold1", "inn", "tail"),
        pair_dummy,
    ]),
    # top sources interdigitated, ib_ea mirror, pmos cascodes and dcm inverter
    ("p", "vdda", [
        dummy(11.25, 6, "vdda"),
        (11.25, 6, 1, "top1", "ib_ea", "vdda"),
        (11.25, 6, 1, "top2", "ib_ea", "vdda"),
        (11.25, 6, 1, "top2", "ib_ea", "vdda"),
        (11.25, 6, 1, "top1", "ib_ea", "vdda"),
        dummy(11.25, 6, "vdda"),
        (15, 6, 2, "ib_ea", "ib_ea", "vdda"),
        (15, 6, 4, "tail", "ib_ea", "vdda"),
        (15, 6, 10, "comp", "ib_ea", "vdda"),
        (7.5, 6, 1, "vcn", "ib_ea", "vdda"),
        (10, 1, 2, "mir", "vcp", "top1"),
        (10, 1, 2, "out1", "vcp", "top2"),
        (1, 6, 1, "vcp", "vcp", "vdda"),
        (2, 0.5, 1, "dcm_b", "dcm", "vdda"),
    ]),
]

def chain(length, nodes):
    """Strips in series, each joined to the next at alternate ends."""
    return [(length, nodes[k], nodes[k + 1]) if k % 2 == 0 else (length, nodes[k + 1], nodes[k])
            for k in range(len(nodes) - 1)]


r1 = chain(51.96, ["fb", "r1a", "r1b", "r1c", "r1d", "sum"])
r2 = chain(60.46, ["sum", "r2a", "r2b", "r2c", "r2d", "r2m"] + [f"r2s{k}" for k in range(1, 23)] + ["c1"])
r3b = chain(60.46, ["fb"] + [f"r3b{k}" for k in range(1, 36)] + ["r3x"])

resistor_arrays = [
    [(60.46, "agnd", "agnd")] + r2 + [(60.46, "agnd", "agnd")],
    [(51.96, "agnd", "agnd")] + r1 + [(51.96, "agnd", "agnd")],
    [(60.46, "agnd", "agnd")] + r3b + [(60.46, "agnd", "agnd")],
    [(4.5, "agnd", "agnd"), (4.5, "r3x", "c3"), (4.5, "agnd", "agnd")],
    [(20, "agnd", "agnd"), (20, "out1", "rzm"), (15, "cz", "rzm"), (15, "agnd", "agnd")],
]

# mim blocks: units of (w, l, top plate net), three columns, filled from the bottom row
c1_block = [(27, 30, "cz"), (27, 30, "cz"), (17.2, 17.2, "sum"), (30, 30, "c1"), (30, 30, "c1"), (17.2, 17.2, "sum")]
c1_block += [(30, 30, "c1")] * 36
c3_block = [(30, 30.25, "sum")] * 34


# placement

def row_nets(devices, tap):
    return {tap} | {net for device in devices for net in device[3:]}


track_sets = [row_nets(devices, tap) for _, tap, devices in transistor_rows]
resistor_top = {"fb", "r3x", "out1", "cz", "c1", "c3", "sum", "comp", "agnd"}    # also feed the mim risers
resistor_bottom = {"sum", "r2m", "rzm", "c3", "agnd"}
track_sets += [resistor_bottom, resistor_top]
trunk_nets = sorted({net for nets in track_sets for net in nets if sum(net in s for s in track_sets) > 1})
trunk_x = {net: 1.0 + k * TRUNK_PITCH for k, net in enumerate(trunk_nets)}
row_x = 1.0 + len(trunk_nets) * TRUNK_PITCH + 3.0

tracks = []        # (y, net, x of every stub and riser on it)
track_y = {}       # net -> y of each of its tracks, for the trunks


def draw_tracks(y, nets, stubs, side):
    """One m2 track a net, above (side +1) or below (side -1) the row from `y`, and m1 stubs up or down to them."""
    order = sorted(nets, key=lambda net: (net not in trunk_x, net))
    placed = {}
    for k, net in enumerate(order):
        placed[net] = (y + side * (0.2 + k * TRACK_PITCH), net, [])
        tracks.append(placed[net])
        track_y.setdefault(net, []).append(placed[net][0])
    for x, start, net in stubs:
        if net not in placed:
            continue    # chain node between two strips, joined in li
        rect("m1", x - 0.115, start, x + 0.115, placed[net][0])
        via_stack(x, placed[net][0], 1, 2)
        placed[net][2].append(x)
    return y + side * (len(order) * TRACK_PITCH)


y = 0.0
rows_right = 0.0
well_groups = {}
device_bottom = y
for kind, tap, devices in transistor_rows:
    stubs = []
    tap_top = y + 0.5
    diff_bottom = tap_top + 0.8
    x = row_x
    for device in devices:
        x = mos(x, diff_bottom, *device, stubs) + 0.75
    tallest = max(device[0] for device in devices)
    row_end = x
    rows_right = max(rows_right, row_end)
    tap_strip(row_x - 1.5, row_end, y, True)
    stubs.append((row_x - 1.0, y + 0.25, tap))
    device_top = diff_bottom + tallest + 0.8
    implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    rect(implant, row_x - 0.125, diff_bottom - 0.125, row_end - 0.5, diff_bottom + tallest + 0.125)
    rect(tap_implant, row_x - 1.625, y - 0.125, row_end + 0.125, tap_top + 0.125)
    if kind == "n":
        rect("hvntm", row_x - 0.185, diff_bottom - 0.185, row_end - 0.5, diff_bottom + tallest + 0.185)
    else:
        # a second well tap above the gates keeps every pdiff within the 15 um latch-up reach
        tap_strip(row_x - 1.5, row_end, device_top + 0.5, False)
        square("mcon", row_x - 1.0, device_top + 0.75, 0.17)
        rect(tap_implant, row_x - 1.625, device_top + 0.375, row_end + 0.125, device_top + 1.125)
        device_top += 1.0
        group = well_groups.setdefault(kind, [row_x - 2.5, y - 1.0, row_end + 1.0, 0])
        group[2] = max(group[2], row_end + 1.0)
        group[3] = device_top + 1.0
    y = draw_tracks(device_top + 0.8, row_nets(devices, tap), stubs, +1) + 2.5
    if kind == "pair":
        y += 1.5
for left, bottom, right, upper in well_groups.values():
    rect("nwell", left, bottom, right, upper)
hvi_top = well_groups["p"][3] + 1.0
rect("hvi", row_x - 4.0, device_bottom - 1.0, rows_right + 2.0, hvi_top)

# resistors, with tracks below and above
y = max(y, hvi_top + 1.5)
bottom_nets = resistor_bottom
body = y + len(bottom_nets) * TRACK_PITCH + 1.5 + HEAD
stubs = []
x = row_x
for strips in resistor_arrays:
    x = resistor_array(x, body, strips, stubs) + 3.0
draw_tracks(body - HEAD - 1.5, bottom_nets, [(sx, sy, net) for sx, sy, net, side in stubs if side == "bottom"], -1)
longest = max(length for strips in resistor_arrays for length, _, _ in strips)
top_stubs = [(sx, sy, net) for sx, sy, net, side in stubs if side == "top"]
resistor_tracks = body + longest + HEAD + 1.5
y = draw_tracks(resistor_tracks, resistor_top, top_stubs, +1)

# mim blocks
mim_y = y + 6.0
c1_x = row_x
c3_x = c1_x + 3 * SLOT + 3.5
centers = {}
for block, x0 in ((c1_block, c1_x), (c3_block, c3_x)):
    rows = (len(block) + 2) // 3
    rect("m3", x0 - 1.0, mim_y - 1.0, x0 + 2 * SLOT + 31.0, mim_y + (rows - 1) * SLOT + 31.0)
    for k, (w, l, net) in enumerate(block):
        column, row = k % 3, k // 3
        ux, uy = x0 + column * SLOT, mim_y + row * SLOT
        cx, cy = centers[x0, k] = mim(ux, uy, w, l)
        if column < 2 and k + 1 < len(block) and block[k + 1][2] == net:
            rect("m4", ux + w - 1.0, cy - 1.0, ux + SLOT + 1.0, cy + 1.0)
        # rows join in column 0, and the c2 pair in column 2
        if k + 3 < len(block) and block[k + 3][2] == net and (column == 0 or net == "sum"):
            rect("m4", cx - 1.0, uy + l - 1.0, cx + 1.0, uy + SLOT + 1.0)


def riser(x, net, end, to_m4):
    """m3 from the net's top resistor track up to `end`, then m4 when the target is a top plate."""
    start = next(t for t in tracks if t[1] == net and t[0] >= resistor_tracks)
    start[2].append(x)
    via_stack(x, start[0], 2, 3)
    rect("m3", x - 0.3, start[0], x + 0.3, end)
    if to_m4:
        via_stack(x, end - 0.3, 3, 4)


# bottom plates take their riser directly; top plates through m4 from a bottom-row unit,
# and c1 down the gap beside the narrower cc2
plate_bottom = mim_y - 1.0
riser(c1_x + 5.0, "comp", plate_bottom + 0.5, False)
riser(c3_x + 5.0, "c3", plate_bottom + 0.5, False)
for x, net, unit in ((c1_x + 14.0, "cz", (c1_x, 0)), (c1_x + SLOT + 29.4, "c1", (c1_x, 4)),
                     (c1_x + 2 * SLOT + 14.0, "sum", (c1_x, 2)), (c3_x + 14.0, "sum", (c3_x, 0))):
    riser(x, net, plate_bottom - 1.5, True)
    rect("m4", x - 0.4, plate_bottom - 1.8, x + 0.4, centers[unit][1] + 0.5)

# tracks and trunks
for ty, net, xs in tracks:
    left = trunk_x[net] - 0.3 if net in trunk_x else min(xs) - 0.2
    rect("m2", left, ty - 0.2, max(xs) + 0.2, ty + 0.2)
for net, x in trunk_x.items():
    rect("m3", x - 0.3, min(track_y[net]) - 0.3, x + 0.3, max(track_y[net]) + 0.3)
    for ty in track_y[net]:
        via_stack(x, ty, 2, 3)

# labels
for net in PORTS + PROBED:
    if net in trunk_x:
        label("m3.label", trunk_x[net], (min(track_y[net]) + max(track_y[net])) / 2, net)
    else:
        ty, _, xs = next(t for t in tracks if t[1] == net)
        label("m2.label", (min(xs) + max(xs)) / 2, ty, net)

output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/erramp.gds")
output.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(output))

import os
import sys

import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/jt_ptat.gds"

L_NWELL = (64, 20)
L_DIFF = (65, 20)
L_TAP = (65, 44)
L_POLY = (66, 20)
L_LICON = (66, 44)
L_LI = (67, 20)
L_MCON = (67, 44)
L_M1 = (68, 20)
L_VIA1 = (68, 44)
L_M2 = (69, 20)
L_VIA2 = (69, 44)
L_M3 = (70, 20)
L_VIA3 = (70, 44)
L_M4 = (71, 20)
L_VIA4 = (71, 44)
L_M5 = (72, 20)
L_CAPM = (89, 44)
L_NSDM = (93, 44)
L_PSDM = (94, 20)
L_NPC = (95, 20)
LABEL = {L_M3: (70, 5), L_M4: (71, 5), L_M5: (72, 5)}

PORTS = ["vdda", "vssa", "phi1r", "phi2r", "iptat", "ibias", "c1top"]

SD = 0.29          # contacted strip, as the schematic's junction areas
SD_SHORT = 0.45    # strips of the 0.15 um switches, wide enough for via pads
GAP = 1.2          # between islands of one row
PITCH = 0.8        # met2 tracks
TRUNK_PITCH = 1.2  # met3 trunks

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("jt_ptat")
layers = {}


def lay(spec):
    if spec not in layers:
        layers[spec] = layout.layer(*spec)
    return layers[spec]


def g(v):
    return int(round(v * 1000.0 / 5.0)) * 5


def box(spec, x1, y1, x2, y2):
    top.shapes(lay(spec)).insert(db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def sq(spec, xc, yc, a):
    box(spec, xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2)


def label(spec, text, x, y):
    top.shapes(lay(LABEL[spec])).insert(db.Text(text, db.Trans(db.Vector(g(x), g(y)))))


def column(y1, y2, size, space, edge):
    """Centres of a column of cuts between y1 and y2, keeping edge clear at each end."""
    span = y2 - y1 - 2 * edge
    n = max(1, int((span + space + 1e-9) // (size + space)))
    used = n * size + (n - 1) * space
    start = y1 + g((y2 - y1 - used) / 2) / 1000.0
    return [start + size / 2 + i * (size + space) for i in range(n)]


class Row:
    def __init__(self, kind, height):
        self.kind = kind
        self.height = height
        self.items = []

    def add(self, *islands):
        self.items.extend(islands)


def island(fingers, strips, sd=SD):
    """fingers: (name, w, l, gate net); strips: nets, one more than the fingers."""
    return ("mos", fingers, strips, sd)


def tap():
    return ("tap",)


def width_of(item):
    if item[0] == "tap":
        return 0.41
    if item[0] == "space":
        return item[1]
    _, fingers, strips, sd = item
    return sum(t[1] if isinstance(t, tuple) else sd for t in strips) + sum(f[2] for f in fingers)


def span_of(items, upto):
    """Distance from the row's start to the left end of items[upto]."""
    return sum(width_of(t) + GAP for t in items[:upto])


def draw_strip_contacts(x1, x2, y1, y2):
    xc = (x1 + x2) / 2
    cuts = column(y1, y2, 0.17, 0.17, 0.06)
    for yc in cuts:
        sq(L_LICON, xc, yc, 0.17)
    lo, hi = cuts[0] - 0.085, cuts[-1] + 0.085
    box(L_LI, xc - 0.085, lo - 0.08, xc + 0.085, hi + 0.08)
    for yc in column(lo, hi, 0.17, 0.19, 0.0):
        sq(L_MCON, xc, yc, 0.17)
    return xc, lo - 0.06


def draw_row(row, x0, y0, pins):
    """Draws the row's islands from x0 with their diffusion bottoms at y0; returns the row's right end.

    Each pin is (net, x, contact's far end, row top, side): "up" joins the channel above the row,
    "down" the one below.
    """
    x = x0
    well = row.kind == "p"
    imp_dev, imp_tap = (L_PSDM, L_NSDM) if well else (L_NSDM, L_PSDM)
    tap_net = "vdda" if well else "vssa"
    for item in row.items:
        if item[0] == "space":
            x += item[1]
            continue
        if item[0] == "tap":
            h = row.height
            box(L_TAP, x, y0 - 1.5, x + 0.41, y0 + h + 0.91)
            box(imp_tap, x - 0.125, y0 - 1.625, x + 0.535, y0 + h + 1.035)
            xc, ylo = draw_strip_contacts(x, x + 0.41, y0, y0 + h)
            pins.append((tap_net, xc, ylo, y0 + h, "up"))
            x += 0.41 + GAP
            continue
        _, fingers, strips, sd = item
        wmax = max(f[1] for f in fingers)
        xs = x
        for i, strip in enumerate(strips):
            net, sw = strip if isinstance(strip, tuple) else (strip, sd)
            wl = fingers[i - 1][1] if i > 0 else 0
            wr = fingers[i][1] if i < len(fingers) else 0
            w = max(wl, wr)
            box(L_DIFF, xs, y0, xs + sw, y0 + w)
            xc, ylo = draw_strip_contacts(xs, xs + sw, y0, y0 + w)
            pins.append((net, xc, ylo, y0 + wmax, "up"))
            xs += sw
            if i < len(fingers):
                name, fw, fl, gate = fingers[i]
                box(L_DIFF, xs, y0, xs + fl, y0 + fw)
                gc = xs + fl / 2
                yp = y0 - 0.45
                box(L_POLY, xs, yp - 0.135, xs + fl, y0 + fw + 0.13)
                box(L_POLY, gc - 0.165, yp - 0.135, gc + 0.165, yp + 0.135)
                sq(L_LICON, gc, yp, 0.17)
                box(L_NPC, gc - 0.185, yp - 0.185, gc + 0.185, yp + 0.185)
                box(L_LI, gc - 0.17, yp - 0.085, gc + 0.17, yp + 0.085)
                sq(L_MCON, gc, yp, 0.17)
                pins.append((gate, gc, yp + 0.115, yp, "down"))
                xs += fl
        box(imp_dev, x - 0.125, y0 - 0.125, xs + 0.125, y0 + wmax + 0.125)
        x = xs + GAP
    # tap stripes above and below the row, for the 15 um latch-up distance
    xend = x - GAP
    for ys in (y0 - 1.5, y0 + row.height + 0.5):
        box(L_TAP, x0, ys, xend, ys + 0.41)
        box(imp_tap, x0 - 0.125, ys - 0.125, xend + 0.125, ys + 0.535)
        yc = ys + 0.205
        cuts = column(x0, xend, 0.17, 1.0, 0.12)
        for xc in cuts:
            sq(L_LICON, xc, yc, 0.17)
        box(L_LI, cuts[0] - 0.165, yc - 0.165, cuts[-1] + 0.165, yc + 0.165)
    if well:
        box(L_NWELL, x0 - 1.0, y0 - 2.5, xend + 1.0, y0 + row.height + 1.91)
    return xend


def u(name, gate, w=20, l=9.5):
    return (name, w, l, gate)


# rows, bottom to top
pair = Row("n", 20)
pair.add(
    tap(),
    island([u("xm1x", "vssa", 17, 4)], ["d1", "d1"]),
    island([u("xd1b", "vssa"), u("xd1a", "vssa"), u("xm1a", "a")], ["d1", "d1", "d1", "vssa"]),
    tap(),
    island([u("xm2" + c, "a") for c in "abcdefghij"],
           ["d2", "r", "d2", "r", "d2", "r", "d2", "r", "d2", "r", "d2"]),
    tap(),
    island([u("xm1b", "a"), u("xd1c", "vssa"), u("xd1d", "vssa")], ["vssa", "d1", "d1", "d1"]),
    # xm1x can't share xd1b's W 20 strip, so its own source strip adds 4.93 um^2 to d1; xm2x's
    # drain strip is drawn twice as wide to put the same on d2 and keep their leakage equal.
    island([u("xm2x", "a", 17, 4)], [("d2", 0.58), "r"]),
    tap(),
)

# the copy units sit over the pair's centroid, the cascodes of d1 and d2 at the two ends
casc = Row("n", 20)
casc.add(
    tap(),
    island([u("xn3", "vcn", 20, 1)], ["d1", "a"]),
    island([u("xc1c", "vcn", 20, 1)], ["f1", "iptat"]),
    tap(),
    ("space", 0.0),
    island([u("xc1a", "a"), u("xc1b", "a")], ["vssa", "f1", "vssa"]),
    ("space", 0.0),
    tap(),
    island([u("xc2e", "vcn", 20, 1)], ["f2", "ibias"]),
    island([u("xnbpc", "vcn", 20, 1)], ["fp", "vcp"]),
    island([u("xn4", "vcn", 20, 1)], ["d2", "b"]),
    tap(),
)
centre = span_of(pair.items, 4) + width_of(pair.items[4]) / 2
left = span_of(casc.items, 4) + width_of(casc.items[5]) / 2
pad = g(centre - left) / 1000.0
casc.items[4] = ("space", pad)
casc.items[6] = ("space", pad)

small = Row("n", 4)
small.add(
    tap(),
    island([u("xnbn", "vcn", 0.6, 20)], ["vssa", "vcn"]),
    island([u("xnbp", "vcn", 0.6, 20)], ["vssa", "fp"]),
    tap(),
    island([u("xc2a", "vcn", 0.6, 20)], ["vssa", "f2"]),
    island([u("xc2b", "vcn", 0.6, 20)], ["vssa", "f2"]),
    island([u("xc2c", "vcn", 0.6, 20)], ["vssa", "f2"]),
    island([u("xc2d", "vcn", 0.6, 20)], ["vssa", "f2"]),
    tap(),
)

# mirror units interleaved p1 p2 p2 p1 about the row's centre
mirror = Row("p", 2)
mirror.add(
    tap(),
    island([u("xp1a", "b", 2, 20)], ["vdda", "e1"]),
    island([u("xp2a", "b", 2, 20)], ["vdda", "e2"]),
    island([u("xp2b", "b", 2, 20)], ["e2", "vdda"]),
    island([u("xp1b", "b", 2, 20)], ["e1", "vdda"]),
    tap(),
    island([u("xpbn1", "b", 2, 20)], ["vdda", "fm"]),
    island([u("xpbn2", "b", 2, 20)], ["fm", "fn"]),
    island([u("xpbp", "vcp", 1, 20)], ["vdda", "vcp"]),
    tap(),
)

pcasc = Row("p", 10)
pcasc.add(
    tap(),
    island([u("xp3", "vcp", 10, 1)], ["e1", "a"]),
    island([u("xp4", "vcp", 10, 1)], ["e2", "b"]),
    island([u("xpbnc", "vcp", 10, 1)], ["fn", "vcn"]),
    tap(),
)

# start-up and c2 switches under the start-up capacitor and the mim array
start = Row("n", 4)
start.add(
    tap(),
    island([u("xmst", "x", 1, 2)], ["a", "b"]),
    island([u("xmsc", "x", 1, 1)], ["vcn", "vcp"]),
    island([u("xmsd", "a", 4, 2)], ["vssa", "x"]),
    tap(),
    ("space", 30.0),
    tap(),
    island([u("xs1", "phi1r", 0.42, 0.15)], ["r", "c2top"], SD_SHORT),
    island([u("xs2", "phi2r", 0.42, 0.15)], ["c2top", "vssa"], SD_SHORT),
    tap(),
)

ROWS = [pair, casc, small, mirror, pcasc, start]


def nets_of(row):
    """Nets that the row's gates (down) and strips (up) need."""
    down, up = [], []
    for item in row.items:
        if item[0] == "space":
            continue
        if item[0] == "tap":
            n = "vdda" if row.kind == "p" else "vssa"
            if n not in up:
                up.append(n)
            continue
        for f in item[1]:
            if f[3] not in down:
                down.append(f[3])
        for n in item[2]:
            if n not in up:
                up.append(n)
    return down, up


CAP_NETS = ["vssa", "c2top", "r", "x", "vdda"]

# vertical plan: each row has its own channel below (gates) and above (strips)
channels = []  # (nets, y of the lowest track)
row_y = []
y = 0.0
for row in ROWS:
    down, up = nets_of(row)
    channels.append((down, y + 0.6))
    y += 0.6 + len(down) * PITCH + 0.6
    row_y.append(y)
    y += row.height + 0.6 + (1.0 if row.kind == "p" else 0.0)
    channels.append((up, y))
    y += len(up) * PITCH + 0.6
    if row.kind == "p":
        y += 1.2
cap_channel = (CAP_NETS, y + 0.6)
channels.append(cap_channel)
y_cap_base = y + 0.6 + len(CAP_NETS) * PITCH + 1.0

x_dev = 1.5


def track_y(ch, net):
    nets, y0 = channels[ch]
    return y0 + nets.index(net) * PITCH + 0.16


def via1(x, y):
    sq(L_VIA1, x, y, 0.15)
    box(L_M1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    sq(L_VIA2, x, y, 0.2)
    box(L_M2, x - 0.185, y - 0.16, x + 0.185, y + 0.16)
    box(L_M3, x - 0.26, y - 0.26, x + 0.26, y + 0.26)


def via3(x, y):
    sq(L_VIA3, x, y, 0.2)
    box(L_M3, x - 0.26, y - 0.26, x + 0.26, y + 0.26)
    box(L_M4, x - 0.26, y - 0.26, x + 0.26, y + 0.26)


track_ends = {}  # (channel, net) -> (leftmost, rightmost) x
pin_x = {}
blocked = []  # met3 in the cap channel: (x, y low, y high)


def reach(ch, net, x):
    key = (ch, net)
    lo, hi = track_ends.get(key, (x, x))
    track_ends[key] = (min(lo, x), max(hi, x))
    pin_x.setdefault(net, []).append(x)


for k, row in enumerate(ROWS):
    pins = []
    draw_row(row, x_dev, row_y[k], pins)
    for net, x, y_contact, _, side in pins:
        if side == "up":
            ch = 2 * k + 1
            yt = track_y(ch, net)
            box(L_M1, x - 0.115, y_contact, x + 0.115, yt)
        else:
            ch = 2 * k
            yt = track_y(ch, net)
            box(L_M1, x - 0.145, yt, x + 0.145, y_contact)
        via1(x, yt)
        reach(ch, net, x)

# mim array, 5 x 5 units: c1 in the centre, c2 on its four sides, dummies around
U = 7.9
LANE = 2.0
# Widen the four lanes beside c1 so that its 45-degree exit clears the c2 corners.
LANE_C1 = 6.0
LANES = [LANE, LANE_C1, LANE_C1, LANE]
STEP = [sum(LANES[:k]) + k * U for k in range(5)]
SIDE = STEP[4] + U
sx1 = x_dev + 2.0
ax0 = sx1 + 11.0
ay0 = y_cap_base + 2.0


def unit_box(c, r):
    x1 = ax0 + STEP[c]
    y1 = ay0 + STEP[r]
    return x1, y1, x1 + U, y1 + U


def mim(x1, y1, x2, y2, vias=True):
    box(L_CAPM, x1, y1, x2, y2)
    box(L_M4, x1, y1, x2, y2)
    if vias:
        for xc in column(x1, x2, 0.2, 1.2, 0.4):
            for yc in column(y1, y2, 0.2, 1.2, 0.4):
                sq(L_VIA3, xc, yc, 0.2)


# bottom sheet on vssa under the array
sheet = (ax0 - 2.0, ay0 - 2.0, ax0 + SIDE + 2.0, ay0 + SIDE + 2.0)
box(L_M3, *sheet)
roles = {(2, 2): "c1", (2, 1): "c2", (2, 3): "c2", (1, 2): "c2", (3, 2): "c2"}
for c in range(5):
    for r in range(5):
        x1, y1, x2, y2 = unit_box(c, r)
        mim(x1, y1, x2, y2)
        if (c, r) in roles:
            continue
        # dummy: tab outward onto the sheet, away from the c2 lanes
        xm, ym = (x1 + x2) / 2, (y1 + y2) / 2
        if c <= 1 and r not in (0, 4):
            box(L_M4, x1 - 1.2, ym - 0.5, x1, ym + 0.5)
            via3(x1 - 0.9, ym)
        elif c >= 3 and r not in (0, 4):
            box(L_M4, x2, ym - 0.5, x2 + 1.2, ym + 0.5)
            via3(x2 + 0.9, ym)
        elif r == 0:
            box(L_M4, xm - 0.5, y1 - 1.2, xm + 0.5, y1)
            via3(xm, y1 - 0.9)
        else:
            box(L_M4, xm - 0.5, y2, xm + 0.5, y2 + 1.2)
            via3(xm, y2 + 0.9)

# vssa shield in the lanes round c1, tied to the sheet below
cx1, cy1, cx2, cy2 = unit_box(2, 2)
half = LANE_C1 / 2
rw = 0.3
ring = (cx1 - half, cy1 - half, cx2 + half, cy2 + half)
box(L_M4, ring[0] - rw, ring[1] - rw, ring[2] + rw, ring[1] + rw)
box(L_M4, ring[0] - rw, ring[3] - rw, ring[2] + rw, ring[3] + rw)
box(L_M4, ring[0] - rw, ring[1] - rw, ring[0] + rw, ring[3] + rw)
box(L_M4, ring[2] - rw, ring[1] - rw, ring[2] + rw, ring[3] + rw)
for xv in (ring[0], (ring[0] + ring[2]) / 2, ring[2]):
    for yv_ in (ring[1], (ring[1] + ring[3]) / 2, ring[3]):
        if (xv, yv_) != ((ring[0] + ring[2]) / 2, (ring[1] + ring[3]) / 2):
            via3(xv, yv_)
# fill the south-west crossing, which c1 leaves over
box(L_M4, cx1 - LANE_C1 + 0.3, cy1 - LANE_C1 + 0.3, cx1 - 0.3, cy1 - 0.3)

# c2 units joined on met5 over the other three corner dummies, open at the south-west
centre = {}
for (c, r) in [(2, 1), (3, 1), (3, 2), (3, 3), (2, 3), (1, 3), (1, 2)]:
    x1, y1, x2, y2 = unit_box(c, r)
    centre[(c, r)] = ((x1 + x2) / 2, (y1 + y2) / 2)
path = [(2, 1), (3, 1), (3, 3), (1, 3), (1, 2)]
for p0, p1 in zip(path, path[1:]):
    (xa, ya), (xb, yb) = centre[p0], centre[p1]
    box(L_M5, min(xa, xb) - 0.8, min(ya, yb) - 0.8, max(xa, xb) + 0.8, max(ya, yb) + 0.8)
for key in [(2, 1), (3, 2), (2, 3), (1, 2)]:
    sq(L_VIA4, centre[key][0], centre[key][1], 0.8)

# c2 exit down the lane east of column 2
ex = cx2 + half
ey = centre[(2, 1)][1]
sq(L_VIA4, ex, ey, 0.8)
box(L_M4, ex - 0.59, ey - 0.59, ex + 0.59, ey + 0.59)
cap_ch = len(channels) - 1
yc2 = track_y(cap_ch, "c2top")
box(L_M4, ex - 0.3, yc2 - 0.2, ex + 0.3, ey)
via3(ex, yc2)
via2(ex, yc2)
reach(cap_ch, "c2top", ex)
blocked.append((ex, yc2, yc2))

# c1 exit on met5 over dummies
# Take c1 out at 45 degrees through the south-west crossing: every straight exit from the
# centre passes over or beside a c2 unit.
c1x = (cx1 + cx2) / 2
c1y = (cy1 + cy2) / 2
sq(L_VIA4, c1x, c1y, 0.8)
dx = centre[(1, 2)][0]
dy = c1y - (c1x - dx)
a5 = 1.2  # half the run's horizontal width, 1.7 um across the 45-degree run
x0, y0, d, w = g(c1x), g(c1y), g(c1x) - g(dx), g(a5)
top.shapes(lay(L_M5)).insert(db.Polygon([
    db.Point(x0 - w, y0), db.Point(x0 + w, y0),
    db.Point(x0 - d + w, y0 - d), db.Point(x0 - d - w, y0 - d)]))
box(L_M5, c1x - a5, c1y - 0.8, c1x + a5, c1y + 0.8)
ylow = sheet[1]
box(L_M5, dx - a5, ylow, dx + a5, dy + 0.8)
label(L_M5, "c1top", dx, ylow + 0.8)

# sheet to the vssa track
yv = track_y(cap_ch, "vssa")
xs_ = sheet[0] + 0.6
box(L_M3, xs_ - 0.2, yv - 0.2, xs_ + 0.2, sheet[1])
via2(xs_, yv)
reach(cap_ch, "vssa", xs_)
blocked.append((xs_, yv, sheet[1]))

# hold capacitor on r
hx1 = sheet[2] + 3.0
hy1 = ay0
H = 44.7
box(L_M3, hx1 - 2.0, hy1 - 2.0, hx1 + H + 2.0, hy1 + H + 2.0)
mim(hx1, hy1, hx1 + H, hy1 + H)
yr = track_y(cap_ch, "r")
xr = hx1 + H / 2
box(L_M4, xr - 0.5, hy1 - 2.0 - 1.5, xr + 0.5, hy1)
box(L_M4, xr - 0.5, yr - 0.2, xr + 0.5, hy1 - 2.0 - 1.5)
via3(xr, yr)
via2(xr, yr)
reach(cap_ch, "r", xr)
blocked.append((xr, yr, yr))
xs_ = hx1 - 1.4
box(L_M3, xs_ - 0.2, yv - 0.2, xs_ + 0.2, hy1 - 2.0)
via2(xs_, yv)
reach(cap_ch, "vssa", xs_)
blocked.append((xs_, yv, hy1))

# start-up capacitor left of the array: top on x, bottom on vdda
sy1 = ay0
box(L_M3, sx1 - 2.0, sy1 - 2.0, sx1 + 7.0, sy1 + 7.0)
mim(sx1, sy1, sx1 + 5.0, sy1 + 5.0)
yx = track_y(cap_ch, "x")
box(L_M4, sx1 + 2.0, yx - 0.2, sx1 + 3.0, sy1)
via3(sx1 + 2.5, yx)
via2(sx1 + 2.5, yx)
reach(cap_ch, "x", sx1 + 2.5)
blocked.append((sx1 + 2.5, yx, yx))
ydd = track_y(cap_ch, "vdda")
box(L_M3, sx1 - 0.6, ydd - 0.2, sx1 - 0.2, sy1 - 2.0)
via2(sx1 - 0.4, ydd)
reach(cap_ch, "vdda", sx1 - 0.4)
blocked.append((sx1 - 0.4, ydd, sy1))

# trunks: one met3 riser a net, near the middle of its pins, clear of the other risers
span = {}
for (ch, net) in track_ends:
    yt = track_y(ch, net)
    lo, hi = span.get(net, (yt, yt))
    span[net] = (min(lo, yt), max(hi, yt))
trunk_x = {}
taken = list(blocked)
for net in sorted(span, key=lambda n: span[n][0] - span[n][1]):
    lo, hi = span[net]
    xs = sorted(pin_x[net])
    want = xs[len(xs) // 2]
    for step in range(400):
        for xt in (want + step * 0.6, want - step * 0.6):
            if xt < x_dev and step:
                continue
            clash = any(abs(xt - xo) < TRUNK_PITCH and lo - 1.0 < yh and hi + 1.0 > yl
                        for xo, yl, yh in taken)
            if not clash:
                break
        else:
            continue
        break
    trunk_x[net] = g(xt) / 1000.0
    taken.append((trunk_x[net], lo, hi))

for (ch, net), (xl, xr_) in track_ends.items():
    yt = track_y(ch, net)
    xt = trunk_x[net]
    box(L_M2, min(xl, xt) - 0.185, yt - 0.16, max(xr_, xt) + 0.185, yt + 0.16)
    via2(xt, yt)
for net, (lo, hi) in span.items():
    xt = trunk_x[net]
    box(L_M3, xt - 0.2, lo - 0.26, xt + 0.2, hi + 0.26)
    if net in PORTS:
        label(L_M3, net, xt, (lo + hi) / 2)

missing = [p for p in PORTS if p != "c1top" and p not in span]
if missing:
    raise SystemExit("ports without a trunk: " + " ".join(missing))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
bb = top.bbox()
print("jt_ptat: %.1f x %.1f um" % (bb.width() / 1000.0, bb.height() / 1000.0))

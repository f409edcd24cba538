# OTA layout
# Run: klayout -zz -r layout/ota.py (KLAYOUT_PATH at the kit's klayout folder); writes build/layout/ota.gds.
#
# Rows of transistors (bands), bottom to top: the tail; the input pair's two rows; PMOS cascodes,
# second-stage sources, CH2's PMOS and the reset equaliser; CH2's NMOS and the drivers; NMOS
# cascodes and the bias line; the loads' two rows. A tap row lies between every two bands. In a
# band every source/drain strip rises on Metal1 to its net's Metal2 track above the devices and
# every gate falls to its net's Metal2 track below them; each net's tracks meet on one Metal3
# column. The capacitors lie over the bands on Metal5 and up, the zero resistors beside them.
# The differential path is mirrored about x = 0, where the tail column runs.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw                                     # noqa: E402
from draw import box, hline, vline, stack, label, pcell, um   # noqa: E402
import pya                                      # noqa: E402

layout, top = draw.new("ota")

TRACK = 0.62                    # Metal2 track pitch
X_HALF = 69.8                   # bands' half width: as wide as the Miller capacitors
GAP_P = 1.0                     # space between PMOS devices (their pSD apart)
GAP_N = 0.6                     # space between NMOS devices


def flip(nets):
    """The other side's net of a differential one."""
    swap = {"p": "n", "n": "p"}
    out = []
    for net in nets:
        if net in ("sp", "sn", "ap", "an", "d1p", "d1n", "g2p", "g2n", "outp", "outn", "xp", "xn"):
            net = net[:-1] + swap[net[-1]]
        out.append(net)
    return out


class Dev:
    """One transistor of a band: its PCell, its strips' nets left to right and its gate net."""

    def __init__(self, kind, w, l, ng, x, strips, gate):
        assert len(strips) == ng + 1, (kind, w, l, ng, strips)
        self.kind, self.w, self.l, self.ng, self.x = kind, w, l, ng, x
        self.strips, self.gate = strips, gate

    @property
    def width(self):
        return self.ng * (self.l + 0.38) + 0.3

    @property
    def height(self):
        return self.w / self.ng

    def mirrored(self):
        """The same device mirrored about x = 0, on the other side's nets."""
        return Dev(self.kind, self.w, self.l, self.ng, -self.x - self.width,
                   flip(self.strips[::-1]), flip([self.gate])[0])


def mirror_pairs(devs):
    return devs + [d.mirrored() for d in devs]


def units(kind, w, l, ng, x, pattern, nets, gate, step=None):
    """Devices side by side from x, one per letter of pattern, each on nets[letter];
    step is the pitch (abutted units share their end strips)."""
    out = []
    for letter in pattern:
        d = Dev(kind, w, l, ng, x, nets[letter], gate)
        out.append(d)
        x += step if step else d.width + (GAP_P if kind == "pmos" else GAP_N)
    return out


# ---------------------------------------------------------------- bands
tracks = {}                     # net -> the heights that its column must reach
track_span = {}                 # (net, y) -> x extent of that Metal2 track


def track(net, y, x):
    """Put x on the net's track at y (one Metal2 line per net and band)."""
    key = (net, round(y, 3))
    lo, hi = track_span.get(key, (x, x))
    track_span[key] = (min(lo, x), max(hi, x))
    tracks.setdefault(net, set()).add(round(y, 3))


def tap_row(y, kind):
    """A substrate (ptap) or well (ntap) tie across the block, its Metal1 bar to vss or vdd."""
    box("activ", -X_HALF, y - 0.3, X_HALF, y + 0.3)
    if kind == "ptap":
        box("psd", -X_HALF - 0.1, y - 0.4, X_HALF + 0.1, y + 0.4)
    box("m1", -X_HALF, y - 0.25, X_HALF, y + 0.25)
    x = -X_HALF + 0.3
    while x < X_HALF - 0.2:
        box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        x += 0.6
    net = "vss" if kind == "ptap" else "vdd"
    for xc in COLUMNS[net]:
        stack(xc, y, "m1", "m3")
        tracks.setdefault(net, set()).add(round(y, 3))


def place(d, y):
    """Draw one device with its bottom at y: PCell, gate bar and contacts. Returns its strips
    as (x, net) and its gate contact as (x, net)."""
    cell = pcell(d.kind, {"w": um(d.w), "l": um(d.l), "ng": str(d.ng)}, d.x, y)
    xs = sorted({round(s.dbbox().center().x, 3) for s in cell.each_shape(draw.L["m1"])})
    fingers = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3))
                      for s in cell.each_shape(draw.L["gatpoly"])})
    assert len(xs) == d.ng + 1 and len(fingers) == d.ng, (d.kind, xs, fingers)
    # gate: each finger extended below the active area onto one poly bar with a contact a finger
    for a, b in fingers:
        box("gatpoly", d.x + a, y - 0.28, d.x + b, y)
    x0, x1 = d.x + fingers[0][0], d.x + fingers[-1][1]
    if x1 - x0 < 0.3:
        c = (x0 + x1) / 2
        x0, x1 = c - 0.15, c + 0.15
    box("gatpoly", x0, y - 0.58, x1, y - 0.28)
    box("m1", x0, y - 0.58, x1, y - 0.28)
    for a, b in fingers:
        c = d.x + (a + b) / 2
        box("cont", c - 0.08, y - 0.51, c + 0.08, y - 0.35)
    return [(d.x + x, net) for x, net in zip(xs, d.strips)], ((x0 + x1) / 2, d.gate)


def band(y_tap, devs, gate_nets, sd_nets, kind, ties=()):
    """A row of devices above the tap at y_tap: gate tracks, devices, source/drain tracks, and
    well ties at x in ties, from the tap row below to the one above. Returns the y of the
    tap row above it."""
    y_g = {net: y_tap + 1.2 + i * TRACK for i, net in enumerate(gate_nets)}
    y_dev = y_tap + 1.2 + (len(gate_nets) - 1) * TRACK + 1.6
    h = max(d.height for d in devs)
    y_s = {net: y_dev + h + 0.8 + i * TRACK for i, net in enumerate(sd_nets)}
    for d in devs:
        strips, (gx, gnet) = place(d, y_dev)
        for x, net in strips:
            vline("m1", x, y_dev + d.height - 0.1, y_s[net], 0.16)
            stack(x, y_s[net], "m1", "m2")
            track(net, y_s[net], x)
        vline("m1", gx, y_dev - 0.43, y_g[gnet], 0.2)
        stack(gx, y_g[gnet], "m1", "m2")
        track(gnet, y_g[gnet], gx)
    y_top = y_dev + h + 0.8 + (len(sd_nets) - 1) * TRACK + 1.2
    for x in ties:
        box("activ", x - 0.3, y_tap, x + 0.3, y_top)
        box("m1", x - 0.25, y_tap, x + 0.25, y_top)
        yk = y_tap + 0.6
        while yk < y_top - 0.5:
            box("cont", x - 0.08, yk - 0.08, x + 0.08, yk + 0.08)
            yk += 0.6
    if kind == "pmos":
        box("nwell", -X_HALF - 0.6, y_tap - 0.9, X_HALF + 0.6, y_top + 0.9)
    return y_top


# ---------------------------------------------------------------- Metal3 columns
# Each net's column, p side at negative x and mirrored; the tail runs on the axis. Clocks and the
# reset keep to the right edge, far from sp/sn (left and right of the pair) and from d1p/d1n
# (next to the axis); their tracks reach CH2 and the equaliser only in the two CH2 bands.
COLUMNS = {"tail": [0.0], "ap": [-0.8], "an": [0.8], "d1p": [-1.6], "d1n": [1.6],
           "outp": [-2.4], "outn": [2.4], "xp": [-3.2], "xn": [3.2], "g2p": [-4.0], "g2n": [4.0],
           "cmc": [-4.8], "vcas": [-5.6], "nb": [-6.4], "xr": [4.8], "bias": [5.6],
           "sp": [-30.0], "sn": [30.0],
           "clk": [62.0], "clkb": [62.8], "rst": [63.6], "rstb": [64.4],
           "vdd": [-X_HALF + 0.5, X_HALF - 0.5], "vss": [-X_HALF + 1.3, X_HALF - 1.3]}

# ---------------------------------------------------------------- devices
def pair_half(side):
    """Half of one input device: 144 um in 18 fingers of 8 um, sources (tail) at both ends."""
    drain = "ap" if side == "p" else "an"
    return ["tail" if i % 2 == 0 else drain for i in range(19)], "s" + side


PAIR = (72 * 2.0, 1.0, 18)      # half of xinp/xinn: w, l, ng
W_HALF = 18 * 1.38 + 0.3        # its width


def pair_row(left, right):
    """One row of the common-centroid quad: a dummy, two halves side by side about the axis,
    a dummy; each half's outer strips are sources, so the dummies face the tail."""
    devs = []
    for side, x in ((left, -GAP_P / 2 - W_HALF), (right, GAP_P / 2)):
        strips, gate = pair_half(side)
        devs.append(Dev("pmos", PAIR[0], PAIR[1], PAIR[2], x, strips, gate))
    # dummies: one 8 um finger at each end, every terminal on vdd
    dw = 1.0 + 0.38 + 0.3
    devs.append(Dev("pmos", 8.0, 1.0, 1, -GAP_P / 2 - W_HALF - GAP_P - dw, ["vdd", "vdd"], "vdd"))
    devs.append(Dev("pmos", 8.0, 1.0, 1, GAP_P / 2 + W_HALF + GAP_P, ["vdd", "vdd"], "vdd"))
    return devs


# band 1: tail, 16 fingers of the pb unit (2u/2u), sources at both ends
tail = Dev("pmos", 32.0, 2.0, 16, -(16 * 2.38 + 0.3) / 2, ["vdd" if i % 2 == 0 else "tail" for i in range(17)], "bias")

# band 4: equaliser (PMOS) on the axis, CH2's PMOS halves mirrored, cascodes, second-stage sources
eq_p = Dev("pmos", 2.0, 0.13, 1, -0.405, ["d1p", "d1n"], "rstb")
x = -0.405 - GAP_P
ch2_px1 = Dev("pmos", 1.0, 0.13, 1, x - 0.81, ["g2n", "d1p"], "clk")         # a to yb, crossed
ch2_ps1 = Dev("pmos", 1.0, 0.13, 1, x - 0.81 - GAP_P - 0.81, ["g2p", "d1p"], "clkb")  # a to ya, straight
x = ch2_ps1.x - GAP_P - 1.68
casp = Dev("pmos", 28.0, 1.0, 1, x, ["ap", "d1p"], "vss")
X_TIE = casp.x - 1.5            # well tie beside each 28 um cascode (LU.a: 20 um)
x = casp.x - 3.0 - (8 * 2.38 + 0.3)
srcp = Dev("pmos", 16.0, 2.0, 8, x, ["vdd" if i % 2 == 0 else "outp" for i in range(9)], "bias")
band4 = mirror_pairs([ch2_px1, ch2_ps1, casp, srcp]) + [eq_p]
x = srcp.x - GAP_P - (0.38 + 4.0 + 0.3)
band4.append(Dev("pmos", 2.0, 4.0, 1, x, ["vcas", "vdd"], "bias"))          # xbsrc
x -= GAP_P + (0.38 + 2.0 + 0.3)
band4.append(Dev("pmos", 2.0, 2.0, 1, x, ["cmc", "vdd"], "bias"))           # xcmfix
band4.append(Dev("pmos", 1.0, 0.13, 1, -srcp.x + GAP_P, ["rstb", "vdd"], "rst"))   # reset inverter

# band 5: equaliser (NMOS) on the axis, CH2's NMOS halves mirrored, drivers
eq_n = Dev("nmos", 2.0, 0.13, 1, -0.405, ["d1p", "d1n"], "rst")
x = -0.405 - GAP_N
ch2_nx1 = Dev("nmos", 0.5, 0.13, 1, x - 0.81, ["g2n", "d1p"], "clkb")
ch2_ns1 = Dev("nmos", 0.5, 0.13, 1, x - 0.81 - GAP_N - 0.81, ["g2p", "d1p"], "clk")
x = ch2_ns1.x - 3.0 - (5.0 + 0.38 + 0.3)
drvp = Dev("nmos", 4.0, 5.0, 1, x, ["vss", "outp"], "g2p")
band5 = mirror_pairs([ch2_nx1, ch2_ns1, drvp]) + [eq_n]
band5.append(Dev("nmos", 0.5, 0.13, 1, -drvp.x + 3.0, ["rstb", "vss"], "rst"))   # reset inverter

# band 6: NMOS cascodes, one finger (2u/1u) at a time, p and n alternating in the order
# A B A B B A B A: the two sides share one centroid on the axis
step = 1.0 + 0.38 + 0.3 + GAP_N
x0 = -4 * step + GAP_N / 2
band6 = []
for i, letter in enumerate("ABABBABA"):
    nets = ["xp", "d1p"] if letter == "A" else ["xn", "d1n"]
    band6.append(Dev("nmos", 2.0, 1.0, 1, x0 + i * step, nets if i < 4 else nets[::-1], "vcas"))
x = x0 + 8 * step + 2.0
band6.append(Dev("nmos", 1.0, 2.0, 1, x, ["vcas", "nb"], "vcas"))          # xbcas
x += 2.68 + GAP_N
band6.append(Dev("nmos", 1.0, 4.0, 1, x, ["nb", "vss"], "nb"))             # xbdio
x += 4.68 + GAP_N
band6.append(Dev("nmos", 1.0, 1.0, 1, x, ["cmc", "xr"], "vcas"))           # xrepc

# bands 7 and 8: loads in units of two fingers (2.5u/10u) round a drain, abutted so that
# neighbours share their sources; p and n units alternate, A B A B below B A B A, one centroid
LOAD = {"A": ["vss", "xp", "vss"], "B": ["vss", "xn", "vss"]}
LOAD_STEP = 2 * 10.38
x0 = -(4 * LOAD_STEP + 0.3) / 2
band7 = units("nmos", 5.0, 10.0, 2, x0, "ABAB", LOAD, "cmc", LOAD_STEP)
band7.append(Dev("nmos", 2.5, 10.0, 1, x0 + 4 * LOAD_STEP, ["vss", "xr"], "cmc"))   # replica, a load finger
band8 = units("nmos", 5.0, 10.0, 2, x0, "BABA", LOAD, "cmc", LOAD_STEP)


def nets_of(devs):
    sd, g = [], []
    for d in devs:
        sd += [n for n in d.strips if n not in sd]
        g += [d.gate] if d.gate not in g else []
    return g, sd


def order(nets, first):
    return [n for n in first if n in nets] + [n for n in nets if n not in first]


# ---------------------------------------------------------------- draw the bands
y = 0.0
tap_row(y, "ntap")
y = band(y, [tail], ["bias"], ["tail", "vdd"], "pmos")
tap_row(y, "ntap")
# input pair: a cross-coupled quad of halves, p n in the first row and n p in the second, so
# that both devices share one centroid on the axis; a dummy finger at each row end
for left, right in (("p", "n"), ("n", "p")):
    devs = pair_row(left, right)
    y = band(y, devs, ["sp", "sn", "vdd"], ["tail", "ap", "an", "vdd"], "pmos")
    tap_row(y, "ntap")
g, sd = nets_of(band4)
y = band(y, band4, order(g, ["clk", "clkb", "rst", "rstb", "vss", "bias"]),
         order(sd, ["ap", "an", "g2p", "g2n", "d1p", "d1n"]), "pmos", ties=(X_TIE, -X_TIE))
tap_row(y, "ntap")
y += 2.4
tap_row(y, "ptap")
g, sd = nets_of(band5)
y = band(y, band5, order(g, ["clk", "clkb", "rst"]), order(sd, ["d1p", "d1n", "g2p", "g2n"]), "nmos")
tap_row(y, "ptap")
g, sd = nets_of(band6)
y = band(y, band6, g, order(sd, ["d1p", "d1n", "xp", "xn"]), "nmos")
tap_row(y, "ptap")
for devs in (band7, band8):
    y = band(y, devs, ["cmc"], ["vss", "xp", "xn", "xr"] if devs is band7 else ["vss", "xp", "xn"], "nmos")
    tap_row(y, "ptap")
Y_BANDS = y

# ---------------------------------------------------------------- capacitors and zero resistors
# The capacitors lie over the bands (Metal5 and up; the bands wire on Metal1 to Metal3): the
# Miller capacitors over the lower bands, left and right of the axis, mirrored; Cd over the
# upper bands, one each way between the outputs, mirrored. Under the Miller plates (millp and
# milln, which carry only g2's small signal) lie the tail, the input pair and the cascodes; the
# gap on the axis carries the outputs up to the plates. Each zero resistor stands outside its Miller
# capacitor, contacts at the top, mirrored.
CM = 63.2
CD = 57.7
X_CAP = 5.5                     # inner edge of each MIM from the axis: the outputs' stacks between
Y_CM_TOP = 69.2                 # the Miller plates hang from their top edge, where both their wires
Y_CM = Y_CM_TOP - CM            # land, so that CM alone sets their size
Y_CD = Y_CM_TOP + 2.0
RZ_L = 56.45                    # leg of the zero resistor, four legs and three bends: LVS reads 232.3 um (4 l + 3 x 2.18),
                                # the kit model 229.6 um (its own bend term), both within 0.6 % of 231 um
Y_RZ = Y_CM_TOP - 2.2          # resistor's top (mirrored PCell: body below, contacts above)
X_RZ = X_HALF + 2.2             # resistor's inner edge, clear of the bands' taps and wells
# heights of the top-plate strips and of the Cd bottom plates' links to the other output: within
# the output columns' span (bands 4 and 5) so that those columns stay off the input pair
Y_CM_STRIP = Y_CM_TOP - 5.2
Y_CD_STRIP = 90.0
Y_TAB = {"p": 98.0, "n": 84.0}


def mim(x, y, size):
    pcell("cmim", {"w": um(size), "l": um(size)}, x, y)


def top_plate(net, x_col, y, size):
    """A top plate reached from the net's column: a stack to TopMetal2, a strip over the plate
    to 6 um short of its outer edge, and TopVia1 stacks every 10 um (one at its centre if the
    plate is narrower than that)."""
    sgn = -1 if net == "outp" else 1
    x_edge = sgn * (X_CAP + size)
    xs = []
    x = x_edge - sgn * 10.0
    while abs(x) > X_CAP + 3.0:
        xs.append(x)
        x -= sgn * 10.0
    xs = xs or [sgn * (X_CAP + size / 2)]
    stack(x_col, y, "m3", "tm2")
    hline("tm2", y, x_col, sgn * max(abs(x_edge) - 6.0, max(abs(v) for v in xs)), 2.2)
    for x in xs:
        stack(x, y, "tm1", "tm2")
    tracks.setdefault(net, set()).add(round(y, 3))


for side, sgn in (("p", -1), ("n", 1)):
    out, g2 = ("outp", "g2p") if side == "p" else ("outn", "g2n")
    mim(-X_CAP - CM if side == "p" else X_CAP, Y_CM, CM)
    mim(-X_CAP - CD if side == "p" else X_CAP, Y_CD, CD)
    # zero resistor, mirrored in y so that its contacts face the bands' g2 column's height
    x_rz = -X_RZ - 4.54 if side == "p" else X_RZ
    pcell("rppd", {"w": "1u", "l": um(RZ_L), "b": "3"}, x_rz, Y_RZ, pya.DTrans(pya.DTrans.M0))
    box("extblock", x_rz - 0.2, Y_RZ - RZ_L - 1.8, x_rz + 4.74, Y_RZ + 0.65)
    x_in, x_out = (x_rz + 4.04, x_rz + 0.5) if side == "p" else (x_rz + 0.5, x_rz + 4.04)
    y_c = Y_RZ + 0.3
    # outer contact: millp on Metal5 into the Miller plate
    stack(x_out, y_c, "m1", "m5")
    hline("m5", y_c, x_out, sgn * (X_CAP + CM + 0.3), 0.6)
    # inner contact: g2 on Metal4 under the plate to the g2 column
    x_g2 = COLUMNS[g2][0]
    stack(x_in, y_c, "m1", "m4")
    hline("m4", y_c, x_in, x_g2, 0.4)
    stack(x_g2, y_c, "m3", "m4")
    tracks.setdefault(g2, set()).add(round(y_c, 3))
    # top plates of this side's Miller capacitor and Cd from the output's column
    top_plate(out, COLUMNS[out][0], Y_CM_STRIP, CM)
    top_plate(out, COLUMNS[out][0], Y_CD_STRIP, CD)

# each Cd's bottom plate to the other output on Metal5, at two heights so that they don't cross
for side, sgn in (("p", -1), ("n", 1)):
    other = "outn" if side == "p" else "outp"
    x_col = COLUMNS[other][0]
    hline("m5", Y_TAB[side], sgn * (X_CAP - 0.3), x_col, 1.0)
    stack(x_col, Y_TAB[side], "m3", "m5")
    tracks.setdefault(other, set()).add(round(Y_TAB[side], 3))

# ---------------------------------------------------------------- tracks and columns
reach = {"sp": [-2.0], "sn": [-2.0]}            # the inputs' ports at the bottom edge
for (net, yk), (lo, hi) in track_span.items():
    xc = min(COLUMNS[net], key=lambda c: abs(c - (lo + hi) / 2))
    hline("m2", yk, min(lo, xc), max(hi, xc), 0.3)     # as wide as the via pads: no notches
    stack(xc, yk, "m2", "m3")
spans = []
for net, xs in COLUMNS.items():
    ys = sorted(tracks.get(net, [])) + reach.get(net, [])
    assert ys, net
    for xc in xs:
        vline("m3", xc, min(ys), max(ys), 0.3)
        spans.append((xc, min(ys), max(ys), net))
for i, (xa, ya0, ya1, na) in enumerate(spans):      # columns of different nets never touch
    for xb, yb0, yb1, nb in spans[i + 1:]:
        assert na == nb or abs(xa - xb) > 0.79 or ya1 < yb0 - 0.5 or yb1 < ya0 - 0.5, (na, nb)

# ---------------------------------------------------------------- ports
for net in ("sp", "sn"):
    label("m3", net, COLUMNS[net][0], -2.0)
for net in ("d1p", "d1n", "outp", "outn", "cmc", "nb", "clk", "clkb", "rst", "bias"):
    ys = sorted(tracks[net])
    label("m3", net, COLUMNS[net][0], ys[0])
label("m3", "vdd", COLUMNS["vdd"][0], 0.0)
label("m3", "vss", COLUMNS["vss"][0], Y_BANDS)

draw.save()

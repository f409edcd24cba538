# Macro layout: the chopper instrumentation amplifier ccia, assembled from its drawn blocks
# Run: klayout -zz -r layout/ccia.py (KLAYOUT_PATH at the kit's klayout folder), after the blocks'
# scripts; reads build/layout/BLOCK.gds and writes build/layout/ccia.gds.
#
# Floorplan, mirror axis x = 0, top to bottom, every block but the bias line centred on the axis:
#   the capacitor array, inputs at the top edge (inp left, inn jogged right);
#   channel C0: the array's outputs (outp out to the left, outn to the right) and trim bits;
#   the two summing-node bias resistors, one cell placed twice side by side;
#   channel C1: sp and sn on TopMetal2, the resistors' vicm and vss, pb into the OTA;
#   the OTA, mirrored in y so that its input pair and sp/sn face the array;
#   channel C2: d1p/d1n and outp/outn straight down into the ripple loop, cmc and nb out to the left;
#   the ripple loop, with the bias line on its left (its ports towards the loop);
#   channel C3: the ripple loop's bias, vicm and clocks, the CMFB's cmc, nb and vdd;
#   the CMFB, outputs and vocm down to the bottom edge.
# outp runs down the left side and outn down the right on mirrored trunks (the array's outputs both
# leave it right of the axis, so outp's run under the array is the longer, by 72 um); the clocks
# (clk, clkb, rst) run down the right side from ports on the top edge, with taps into C2 at the
# OTA's clock columns and into C3 below the ripple loop: none crosses sp, sn, d1p or d1n or comes
# within 20 um of them. rst reaches the array's column on its left over the array's top band.
#
# Metals at this level: Metal3 verticals and Metal4 horizontals in the channels, Metal2 only out of
# the resistors' pins, Metal3 columns extended through a block only where the block has no Metal3;
# sp, sn and vicm's drop between the resistors on TopMetal2, which crosses over every other signal;
# supplies on a TopMetal2 ring (vdd the outer sides and the top, vss the inner sides and the bottom),
# each block tied to it by Metal4 spokes 0.5 um wide. Every wire starts from the blocks' pin labels;
# check() below refuses a wire that comes closer to a block's metal or another net than the metal's
# spacing.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw                                     # noqa: E402
from draw import hline, vline, stack, label    # noqa: E402
import pya                                      # noqa: E402

layout, top = draw.new("ccia")
DBU = 1000

# ---------------------------------------------------------------- shapes recorded by net
# Every box drawn here (wires, via pads, pin pads) is recorded under the net being drawn, for check().
NET = [None]
SHAPES = {}                     # (metal, net) -> Region
OWN = {}                        # net -> block pins that its wires join
_box = draw.box


def _recording_box(layer, x0, y0, x1, y1):
    _box(layer, x0, y0, x1, y1)
    if layer in draw.METALS:
        b = pya.Box(round(min(x0, x1) * DBU), round(min(y0, y1) * DBU), round(max(x0, x1) * DBU),
                    round(max(y0, y1) * DBU))
        SHAPES.setdefault((layer, NET[0]), pya.Region()).insert(b)


draw.box = _recording_box
W = {"m2": 0.3, "m3": 0.3, "m4": 0.3, "tm2": 2.2}      # signal widths (TopMetal2 at least 2.0, TM2.a)
WS = 0.5                                                # supply spokes, Metal4
SPACE = {"m2": 0.25, "m3": 0.25, "m4": 0.25, "m5": 0.25, "tm1": 1.64, "tm2": 2.0}   # kept from others


# ---------------------------------------------------------------- blocks
class Pin:
    """A block's port: its label point and the metal polygon under it, in macro coordinates."""

    def __init__(self, net, layer, x, y, poly):
        self.net, self.layer, self.x, self.y, self.poly = net, layer, x, y, poly

    def span(self, vertical=True):
        """Extent of the pin's polygon along the line through its label: (low, high, width)."""
        x, y = round(self.x * DBU), round(self.y * DBU)
        b = self.poly.bbox()
        probe = pya.Box(x - 1, b.bottom, x + 1, b.top) if vertical else pya.Box(b.left, y - 1, b.right, y + 1)
        s = (self.poly & pya.Region(probe)).bbox()
        mx, my = (s.left + s.right) // 2, (s.bottom + s.top) // 2     # the width at the middle of the span
        across = (self.poly & pya.Region(pya.Box(b.left, my - 1, b.right, my + 1) if vertical
                                        else pya.Box(mx - 1, b.bottom, mx + 1, b.top))).bbox()
        if vertical:
            return s.bottom / DBU, s.top / DBU, across.width() / DBU
        return s.left / DBU, s.right / DBU, across.height() / DBU


class Block:
    """A drawn block read from build/layout/NAME.gds: its outline, metals and pins in its own frame."""

    def __init__(self, name):
        src = pya.Layout()
        src.read(os.path.join(draw.BUILD, name + ".gds"))
        cell = src.top_cell()
        assert cell.name == name, (cell.name, name)
        self.name = name
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(cell)
        self.box = cell.bbox()
        self.metal = {m: pya.Region(cell.begin_shapes_rec(src.layer(*draw.LAYERS[m]))).merged()
                      for m in draw.METALS}
        self.pins = {}
        for m, spec in draw.PIN.items():
            for s in cell.each_shape(src.layer(*spec)):
                if s.is_text():
                    d = s.text.trans.disp
                    p = pya.Point(d.x, d.y)
                    poly = self.metal[m].interacting(pya.Region(pya.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
                    assert s.text.string not in self.pins and poly.count() == 1, (name, s.text.string)
                    self.pins[s.text.string] = (m, p, poly)

    def own(self, net):
        """A pin's label point in the block's own frame (um)."""
        p = self.pins[net][1]
        return p.x / DBU, p.y / DBU

    def edges(self):
        b = self.box
        return b.left / DBU, b.bottom / DBU, b.right / DBU, b.top / DBU

    def place(self, x, y, orient=pya.Trans.R0):
        """Place the block with its own origin at (x, y), turned by orient (R0; M0 mirrored in y;
        M45 mirrored about the diagonal, its x along the macro's y); returns a Placed."""
        t = pya.Trans(orient, pya.Vector(round(x * 100) * 10, round(y * 100) * 10))    # 10 nm grid
        top.insert(pya.CellInstArray(self.cell.cell_index(), t))
        return Placed(self, t)


class Placed:
    def __init__(self, block, t):
        self.block, self.t = block, t
        b = block.box.transformed(t)
        self.left, self.bottom, self.right, self.top = b.left / DBU, b.bottom / DBU, b.right / DBU, b.top / DBU

    def pin(self, net):
        m, p, poly = self.block.pins[net]
        q = self.t * p
        return Pin(net, m, q.x / DBU, q.y / DBU, poly.transformed(self.t))

    def pins(self, *nets):
        return {n: self.pin(n) for n in nets}

    def metal(self, m):
        return self.block.metal[m].transformed(self.t)


BLOCKS = {name: Block(name) for name in ("array", "ota", "cmfb", "bias", "rbias", "rrl")}


# ---------------------------------------------------------------- wiring
def wire(net, pts, layers, w=None):
    """A Manhattan wire through the points, segment i on layers[i], with via stacks where the
    layer changes; w overrides the layer's signal width."""
    NET[0] = net
    for (x0, y0), (x1, y1), m in zip(pts, pts[1:], layers):
        ww = w or W[m]
        if abs(y0 - y1) < 1e-6:
            hline(m, y0, x0, x1, ww)
        else:
            assert abs(x0 - x1) < 1e-6, (net, pts)
            vline(m, x0, y0, y1, ww)
    for (x, y), a, b in zip(pts[1:-1], layers, layers[1:]):
        if a != b:
            lo, hi = sorted((a, b), key=draw.METALS.index)
            stack(x, y, lo, hi)


def via(net, x, y, low, high):
    NET[0] = net
    stack(x, y, low, high)


def reach(net, pin, c, vertical=True):
    """Run the pin's own metal from its polygon to c along the line through its label (y for a
    column, x for a row), as wide as the pin; returns the point reached. The pin joins the net
    (a resistor's a and b join sp, sn and vicm; the ripple loop's bias joins pb)."""
    OWN.setdefault(net, []).append(pin)
    lo, hi, w = pin.span(vertical)
    NET[0] = net
    if vertical:
        if c < lo:
            vline(pin.layer, pin.x, c, lo + w / 2, w)
        elif c > hi:
            vline(pin.layer, pin.x, hi - w / 2, c, w)
        return pin.x, c
    if c < lo:
        hline(pin.layer, pin.y, c, lo + w / 2, w)
    elif c > hi:
        hline(pin.layer, pin.y, hi - w / 2, c, w)
    return c, pin.y


def tap(net, pin, y, x_to, track="m4"):
    """A column pin run to height y, a via to the track metal and a track to x_to."""
    reach(net, pin, y)
    via(net, pin.x, y, pin.layer, track)
    if abs(x_to - pin.x) > 1e-6:
        wire(net, [(pin.x, y), (x_to, y)], [track])


def port(net, m, x, y):
    """A port of the macro: pin shape and text on the pin layer where the wire meets the outline."""
    NET[0] = net
    label(m, net, x, y)


def check(placed):
    """Refuse any wire or pad of this level closer than the metal's spacing to a block's metal
    (other than the pins its net joins) or to another net's wire."""
    errors = []
    for m, space in SPACE.items():
        blocks = pya.Region()
        for p in placed:
            blocks += p.metal(m)
        nets = {n: r.merged() for (layer, n), r in SHAPES.items() if layer == m}
        for n, r in nets.items():
            own = pya.Region()
            for pin in OWN.get(n, []):
                if pin.layer == m:
                    own += pin.poly
            others = blocks - own
            for n2, r2 in nets.items():
                if n2 != n:
                    others += r2
            bad = r.sized(round(space * DBU) - 1) & others
            for poly in bad.each():
                errors.append("%s %s near %s" % (m, n, poly.bbox().to_dtype(1.0 / DBU)))
    assert not errors, "\n".join(errors[:40])


def g(v):
    """A computed coordinate on the 10 nm grid."""
    return round(v, 2)


def levels(y0, rows, up=True, margin=1.0, gap=0.6):
    """Track heights of a channel: rows, a list of (names, width), from y0 (a block's edge) upwards
    (or downwards), the first row margin past the edge and each next one gap clear of the last.
    Returns {name: y} and the channel's far edge."""
    ys, s = {}, 1 if up else -1
    y, last = y0 + s * (margin - gap), 0.0
    for names, width in rows:
        y += s * (last / 2 + gap + width / 2)
        last = width
        for n in names.split():
            ys[n] = g(y)
    return ys, g(y + s * (last / 2 + margin))


def axis(block, p, n):
    """A block's own mirror axis: midway between the x of its pins p and n."""
    return (block.own(p)[0] + block.own(n)[0]) / 2


# ---------------------------------------------------------------- floorplan
array, ota, cmfb, bias, rbias, rrl = (BLOCKS[n] for n in ("array", "ota", "cmfb", "bias", "rbias", "rrl"))

STRAP = 4.0                     # supply ring: TopMetal2 straps 4 um wide (under TM2.bR's 5 um)
STRAP_GAP = 6.0                 # vdd outer, vss inner
RING_W = 2 * STRAP + STRAP_GAP  # the ring's width on either side
Y_BOTTOM = 0.0                  # outline bottom: the vss strap's outer edge
Y_CMFB = 7.0                    # CMFB's lower edge: the vss strap and the ports below it
GAP_R = 10.0                    # between the two bias resistors, on the axis: vicm's TopMetal2 drop
PITCH_T = 1.0                   # the clocks' Metal3 trunks

# CMFB at the bottom, its axis on the macro's
l, b, r, t = cmfb.edges()
cmfb_p = cmfb.place(-axis(cmfb, "outp", "outn"), Y_CMFB - b)

# Channels: Metal4 rows from the lower block's edge up, nets whose runs do not overlap sharing a
# row. C3, from the CMFB's top up to the ripple loop: the CMFB's nb and cmc lowest, vicm between
# them, then pb; the supply spokes of the ripple loop between those and the clocks' rows above.
C3, Y_RRL = levels(cmfb_p.top, [("nb", 0.3), ("vicm3", 0.3), ("cmc", 0.3), ("", 0.3), ("pb3", 0.3),
                                ("outp3 outn3", 0.3), ("rvdd", WS), ("rvss", WS), ("rst3 bvdd", WS),
                                ("clk3 bvss", WS), ("clkb3 intcm ib", 0.3)])
l, b, r, t = rrl.edges()
rrl_p = rrl.place(-axis(rrl, "d1p", "d1n"), Y_RRL - b)

# C2, from the ripple loop's top up to the OTA: the outputs' row, d1p/d1n, a spare row, then cmc,
# vicm and nb; the OTA's clock taps share the upper rows at the right end, two rows clear of outn's
C2, Y_OTB = levels(rrl_p.top, [("pbj", 0.3), ("out", 0.3), ("d1", 0.3), ("", 0.3), ("cmc2", 0.3),
                               ("vicmj", 0.3), ("nb2 clk2", 0.3), ("ovss clkb2", WS), ("rst2", 0.3)])
# the OTA mirrored in y: its own y = b (bottom, the input pair's edge) lands on top
l, b, r, t = ota.edges()
Y_OTA = g(Y_OTB + t)            # where the OTA's own y = 0 lands; its own y maps to Y_OTA - y
ota_p = ota.place(-axis(ota, "sp", "sn"), Y_OTA, pya.Trans.M0)

# C1, from the OTA's top up to the resistors: the OTA's vdd, pb, sp/sn on TopMetal2 (its stacks' pads
# 0.8 um clear of the Metal4 rows either side), the resistors' vss, vicm
C1, Y_RB = levels(ota_p.top, [("ovdd", WS), ("pb", 0.3), ("s", 2.2), ("rvss1", WS), ("v", 0.3)],
                  gap=0.8)
# bias resistors: one cell placed twice, side by side in the same orientation about the axis
l, b, r, t = rbias.edges()
rb_p = rbias.place(-GAP_R / 2 - r, Y_RB - b)
rb_n = rbias.place(GAP_R / 2 - l, Y_RB - b)

# C0, from the resistors' top up to the array: its outputs lowest, a spare row, then the trim bits,
# the lowest bit nearest the outputs (the highest bit's pin is the rightmost: no two bits cross)
C0, Y_AB = levels(rb_p.top, [("outn0", 0.3), ("outp0", 0.3), ("", 0.3), ("t0", 0.3), ("t1", 0.3),
                             ("t2", 0.3), ("t3", 0.3), ("t4", 0.3)])
l, b, r, t = array.edges()
array_p = array.place(-axis(array, "sp", "sn"), Y_AB - b)

# bias line left of the ripple loop, mirrored about its diagonal so that its ports (along its own
# top edge) face the loop with pb uppermost, on the ripple loop's lower edge. Between them, Metal3
# columns from the loop outwards: cmc, vicm (between cmc and nb, which it keeps apart), nb, pb, then
# the bias line's vdd, vss, ib.
GAP_COLS = [("cmc", 0.9), ("vicm", 1.2), ("nb", 1.2), ("pb", 1.2), ("bvdd", 0.9), ("bvss", 0.9), ("ib", 0.9)]
XG, x = {}, rrl_p.left
for n, step in GAP_COLS:        # the bias line's own three only run down to C3
    x = XG[n] = g(x - step)
l, b, r, t = bias.edges()
bias_p = bias.place(XG["ib"] - 0.6 - t, rrl_p.bottom - l, pya.Trans.M45)

# side trunks: outp left of the bias line, outn as far right; pb and vicm down the OTA's left side;
# the clocks down the right, clear of the array
X_OP = g(bias_p.left - 1.2)
X_ON = -X_OP
X_PB = g(ota_p.left - 3.8)      # pb, outer: neither crosses the other in C2
X_VI = g(ota_p.left - 1.8)      # vicm, inner, 2 um from pb
T = {n: g(array_p.right + 4.7 + PITCH_T * i) for i, n in enumerate(("clkb", "clk", "rst"))}   # 23 um from sn's trunk

# outline: the supply ring outside the trunks
X_LEFT = g(X_OP - 3.0 - RING_W)
X_RIGHT = -X_LEFT
Y_TOP = g(array_p.top + 7.0)
print("outline", X_LEFT, Y_BOTTOM, X_RIGHT, Y_TOP, "area", g((X_RIGHT - X_LEFT) * (Y_TOP - Y_BOTTOM)))
for name, p in (("array", array_p), ("rbias p", rb_p), ("rbias n", rb_n), ("ota", ota_p), ("rrl", rrl_p),
                ("bias", bias_p), ("cmfb", cmfb_p)):
    print("%-8s (%.2f, %.2f; %.2f, %.2f)" % (name, p.left, p.bottom, p.right, p.top))


def ay(y):
    """Macro y of a height in the array's own frame."""
    return g(array_p.t.disp.y / DBU + y)


# ---------------------------------------------------------------- supply ring
XV_L, XS_L = X_LEFT + STRAP / 2, X_LEFT + STRAP + STRAP_GAP + STRAP / 2      # strap centres
XV_R, XS_R = X_RIGHT - STRAP / 2, X_RIGHT - STRAP - STRAP_GAP - STRAP / 2
YV_T, YS_B = Y_TOP - STRAP / 2, Y_BOTTOM + STRAP / 2
NET[0] = "vdd"
draw.box("tm2", X_LEFT, Y_BOTTOM, X_LEFT + STRAP, Y_TOP)
draw.box("tm2", X_RIGHT - STRAP, Y_BOTTOM, X_RIGHT, Y_TOP)
draw.box("tm2", X_LEFT, Y_TOP - STRAP, X_RIGHT, Y_TOP)
NET[0] = "vss"
y_vss_top = Y_TOP - STRAP - STRAP_GAP
draw.box("tm2", XS_L - STRAP / 2, Y_BOTTOM, XS_L + STRAP / 2, y_vss_top)
draw.box("tm2", XS_R - STRAP / 2, Y_BOTTOM, XS_R + STRAP / 2, y_vss_top)
draw.box("tm2", XS_L - STRAP / 2, Y_BOTTOM, XS_R + STRAP / 2, Y_BOTTOM + STRAP)
STRAPS = {("vdd", "left"): XV_L, ("vdd", "right"): XV_R, ("vss", "left"): XS_L, ("vss", "right"): XS_R}


def spoke(net, x, y, side, low="m4"):
    """A Metal4 spoke (0.5 um) from (x, y), where the block's wire ends on low, to the strap on
    the given side."""
    xs = STRAPS[net, side]
    if low != "m4":
        via(net, x, y, low, "m4")
    wire(net, [(x, y), (xs, y)], ["m4"], WS)
    via(net, xs, y, "m4", "tm2")


def supply(net, pin, y, side):
    """Tie a block's supply column to the ring: run it to height y, then a spoke."""
    x, y = reach(net, pin, y)
    spoke(net, x, y, side, pin.layer)


# ---------------------------------------------------------------- the blocks' pins
a = array_p.pins("vdd", "vss", "rst", "clk", "clkb", "inp", "inn", "outp", "outn", "vicm", "sp", "sn",
                 "t0", "t1", "t2", "t3", "t4")
rp, rn = rb_p.pins("a", "b", "vss"), rb_n.pins("a", "b", "vss")
o = ota_p.pins("sp", "sn", "d1p", "d1n", "outp", "outn", "cmc", "nb", "clk", "clkb", "rst", "bias", "vdd", "vss")
q = rrl_p.pins("outp", "outn", "d1p", "d1n", "vicm", "bias", "cmdrive", "cmcontrol", "vdd", "vss", "rst",
               "clk", "clkb")
c = cmfb_p.pins("outp", "outn", "vocm", "nb", "cmc", "vdd", "vss")
bi = bias_p.pins("ib", "vss", "vdd", "pb")

# ---------------------------------------------------------------- top: inputs, array supplies, clocks
# inp straight up to the top edge; inn jogs over to the right of the axis, as far from it as inp
for n in ("inp", "inn"):
    assert a[n].span()[1] >= array_p.top - 1e-6, n      # the inputs' columns reach the array's top
x_inp = a["inp"].x
x_inn = -x_inp
y_jog = g(array_p.top + 1.5)
reach("inp", a["inp"], Y_TOP - W["m3"] / 2)
port("inp", "m3", x_inp, Y_TOP - 0.1)
tap("inn", a["inn"], y_jog, x_inn)
wire("inn", [(x_inn, y_jog), (x_inn, Y_TOP - W["m3"] / 2)], ["m3"])
via("inn", x_inn, y_jog, "m3", "m4")
port("inn", "m3", x_inn, Y_TOP - 0.1)

# the array's supplies, from its columns on its left to the left straps
supply("vss", a["vss"], ay(-20.0), "left")
supply("vdd", a["vdd"], ay(-22.0), "left")

# clocks: trunks from the top edge down to channel C3, clkb nearest the array. The array's clk and
# clkb columns (its right side) and its rst column (its left side) run up just past their upper
# ends and over to the trunks on Metal4, rst lowest: it crosses the input switches' Metal3 below
# the inputs' own columns.
y_band = max(a["clk"].span()[1], a["clkb"].span()[1], a["rst"].span()[1])
Y_CLKTOP = {"rst": g(y_band + 1.0), "clk": g(y_band + 2.0), "clkb": g(y_band + 3.0)}
for n in ("clkb", "clk", "rst"):
    tap(n, a[n], Y_CLKTOP[n], T[n])
    wire(n, [(T[n], Y_TOP - W["m3"] / 2), (T[n], C3[n + "3"])], ["m3"])
    via(n, T[n], Y_CLKTOP[n], "m3", "m4")
    port(n, "m3", T[n], Y_TOP - 0.1)

# ---------------------------------------------------------------- C0: the array's outputs and trim bits
# outp left to its trunk, outn right to its own, down to channel C3; trim bits right to the edge
tap("outp", a["outp"], C0["outp0"], X_OP)
tap("outn", a["outn"], C0["outn0"], X_ON)
for n, x in (("outp", X_OP), ("outn", X_ON)):
    wire(n, [(x, C0[n + "0"]), (x, C3[n + "3"])], ["m3"])
    via(n, x, C0[n + "0"], "m3", "m4")
for n in ("t0", "t1", "t2", "t3", "t4"):
    tap(n, a[n], C0[n], X_RIGHT - W["m4"] / 2)
    port(n, "m4", X_RIGHT - 0.1, C0[n])

# ---------------------------------------------------------------- C1: summing nodes, vicm, resistors' vss, pb
# sp and sn: the array's trunks down to the channel, then TopMetal2 towards the axis past the OTA's
# column and the resistor's a, both sides as far as the nearer of them, so that sp and sn carry
# equal lengths
x_near = min(abs(p.x) for p in (o["sp"], o["sn"], rp["a"], rn["a"]))
for node, trunk, col, res in (("sp", a["sp"], o["sp"], rp["a"]), ("sn", a["sn"], o["sn"], rn["a"])):
    y = C1["s"]
    reach(node, trunk, y)
    wire(node, [(trunk.x, y), (x_near if trunk.x > 0 else -x_near, y)], ["tm2"])
    reach(node, col, y)
    via(node, col.x, y, "m3", "tm2")
    reach(node, res, y)
    via(node, res.x, y, "m2", "tm2")

# vicm: from the lower end of the array's vicm column down on TopMetal2 between the resistors, then
# on Metal4 to both resistors' b, to the port on the left edge and to its trunk down to C2
y_t = g(a["vicm"].span()[1] - 0.15)
x_v = a["vicm"].x
reach("vicm", a["vicm"], y_t)
via("vicm", x_v, y_t, "m3", "tm2")
wire("vicm", [(x_v, y_t), (x_v, C1["v"])], ["tm2"])
via("vicm", x_v, C1["v"], "m4", "tm2")
wire("vicm", [(X_LEFT + W["m4"] / 2, C1["v"]), (rn["b"].x, C1["v"])], ["m4"])
for pin in (rp["b"], rn["b"]):
    reach("vicm", pin, C1["v"])
    via("vicm", pin.x, C1["v"], "m2", "m4")
port("vicm", "m4", X_LEFT + 0.1, C1["v"])
via("vicm", X_VI, C1["v"], "m3", "m4")
wire("vicm", [(X_VI, C1["v"]), (X_VI, C2["vicmj"]), (XG["vicm"], C2["vicmj"]), (XG["vicm"], C3["vicm3"]),
              (q["vicm"].x, C3["vicm3"])], ["m3", "m4", "m3", "m4"])
reach("vicm", q["vicm"], C3["vicm3"])
via("vicm", q["vicm"].x, C3["vicm3"], "m3", "m4")

# the resistors' vss: down to their row and left to the vss strap
for pin in (rp["vss"], rn["vss"]):
    reach("vss", pin, C1["rvss1"])
    via("vss", pin.x, C1["rvss1"], "m2", "m4")
spoke("vss", rn["vss"].x, C1["rvss1"], "left")

# the OTA's vdd: its column (left) up into the channel and a spoke to the left vdd strap
supply("vdd", o["vdd"], C1["ovdd"], "left")

# ---------------------------------------------------------------- pb: bias line to the OTA and the ripple loop
# from the bias line's pb (uppermost of its ports) out to its column: up into C2, out past the OTA's
# left side, up into C1 and along it to the OTA's bias column; down into C3 to the ripple loop's bias
x, y = reach("pb", bi["pb"], XG["pb"], vertical=False)
wire("pb", [(x, y), (x, C2["pbj"]), (X_PB, C2["pbj"]), (X_PB, C1["pb"]), (o["bias"].x, C1["pb"])],
     ["m3", "m4", "m3", "m4"])
reach("pb", o["bias"], C1["pb"])
via("pb", o["bias"].x, C1["pb"], "m3", "m4")
wire("pb", [(x, y), (x, C3["pb3"]), (q["bias"].x, C3["pb3"])], ["m3", "m4"])
reach("pb", q["bias"], C3["pb3"])
via("pb", q["bias"].x, C3["pb3"], "m3", "m4")

# the bias line's other ports: down to C3, ib out to the left edge, vdd and vss to the left straps
for n, pin, row in (("ib", bi["ib"], "ib"), ("vss", bi["vss"], "bvss"), ("vdd", bi["vdd"], "bvdd")):
    x, y = reach(n, pin, XG["b" + n if n != "ib" else "ib"], vertical=False)
    if n == "ib":
        wire(n, [(x, y), (x, C3[row]), (X_LEFT + W["m4"] / 2, C3[row])], ["m3", "m4"])
        port(n, "m4", X_LEFT + 0.1, C3[row])
    else:
        wire(n, [(x, y), (x, C3[row])], ["m3"])
        spoke(n, x, C3[row], "left", "m3")

# ---------------------------------------------------------------- C2: OTA to ripple loop
# the OTA's first-stage outputs and outputs straight down into the ripple loop's top edge; outp on
# out to its trunk on the left, outn to its trunk on the right (then down to the CMFB in C3)
for n, xt in (("outp", X_OP), ("outn", X_ON)):
    tap(n, o[n], C2["out"], xt)
    via(n, xt, C2["out"], "m3", "m4")
    reach(n, q[n], C2["out"])
    via(n, q[n].x, C2["out"], "m3", "m4")
for n in ("d1p", "d1n"):
    tap(n, o[n], C2["d1"], q[n].x)
    reach(n, q[n], C2["d1"])
    via(n, q[n].x, C2["d1"], "m3", "m4")
# cmc and nb left to their columns beside the ripple loop, down into C3 and right to the CMFB's
for n in ("nb", "cmc"):
    tap(n, o[n], C2[n + "2"], XG[n])
    wire(n, [(XG[n], C2[n + "2"]), (XG[n], C3[n]), (c[n].x, C3[n])], ["m3", "m4"])
    via(n, XG[n], C2[n + "2"], "m3", "m4")
    reach(n, c[n], C3[n])               # nb: up through the CMFB from its lower edge, clear of its Metal3
    via(n, c[n].x, C3[n], "m3", "m4")
# the OTA's vss: its column (left) down into the channel and a spoke to the left vss strap
supply("vss", o["vss"], C2["ovss"], "left")
# the OTA's clock columns down into the channel's right end and right to the trunks
for n in ("clk", "clkb", "rst"):
    tap(n, o[n], C2[n + "2"], T[n])
    via(n, T[n], C2[n + "2"], "m3", "m4")

# ---------------------------------------------------------------- C3: ripple loop and CMFB
# the ripple loop's clocks right to the trunks
for n in ("clk", "clkb", "rst"):
    tap(n, q[n], C3[n + "3"], T[n])
    via(n, T[n], C3[n + "3"], "m3", "m4")
# cmdrive and cmcontrol joined: the integrators' common-mode loop (net intcm of ip/ccia.sp)
for n in ("cmcontrol", "cmdrive"):
    tap("intcm", q[n], C3["intcm"], q["cmdrive"].x)
# the ripple loop's supplies to the right straps; the CMFB's vdd up to the same spoke
supply("vss", q["vss"], C3["rvss"], "right")
supply("vdd", q["vdd"], C3["rvdd"], "right")
reach("vdd", c["vdd"], C3["rvdd"])
via("vdd", c["vdd"].x, C3["rvdd"], "m3", "m4")
# outputs: the trunks down to their rows here, then to the CMFB's output columns, which run down to
# the ports on the bottom edge
for n, xt in (("outp", X_OP), ("outn", X_ON)):
    wire(n, [(xt, C3[n + "3"]), (c[n].x, C3[n + "3"])], ["m4"])
    via(n, xt, C3[n + "3"], "m3", "m4")
    reach(n, c[n], C3[n + "3"])
    via(n, c[n].x, C3[n + "3"], "m3", "m4")
    reach(n, c[n], Y_BOTTOM + c[n].span()[2] / 2)
    port(n, "m3", c[n].x, Y_BOTTOM + 0.1)

# ---------------------------------------------------------------- bottom: CMFB's vss and vocm
reach("vss", c["vss"], YS_B)
via("vss", c["vss"].x, YS_B, "m3", "tm2")
reach("vocm", c["vocm"], Y_BOTTOM + c["vocm"].span()[2] / 2)
port("vocm", "m3", c["vocm"].x, Y_BOTTOM + 0.1)

# supply ports
port("vdd", "tm2", 0.0, Y_TOP - 0.1)
port("vss", "tm2", 0.0, Y_BOTTOM + 0.1)

check([array_p, ota_p, cmfb_p, bias_p, rb_p, rb_n, rrl_p])
draw.save()

# Drawing helpers shared by the block scripts (layout/array.py, ota.py, cmfb.py, bias.py).
# A script calls new(cell) once, then draws into that cell with the functions below and writes
# it with save(). Units are um; the kit's PCells come from its KLayout library SG13_dev.
import os
import pya

layout = None
top = None
L = {}
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0), "extblock": (111, 0), "salblock": (28, 0)}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "tm2": (134, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIAS = {("m1", "m2"): ("via1", 0.19, 0.29), ("m2", "m3"): ("via2", 0.19, 0.29),
        ("m3", "m4"): ("via3", 0.19, 0.29), ("m4", "m5"): ("via4", 0.19, 0.29),
        ("m5", "tm1"): ("topvia1", 0.42, 1.7), ("tm1", "tm2"): ("topvia2", 0.9, 2.2)}
BUILD = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout")


def new(name):
    """Start a layout whose top cell is name; return (layout, top)."""
    global layout, top
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    L.clear()
    L.update({k: layout.layer(*spec) for k, spec in LAYERS.items()})
    return layout, top


def save():
    """Write build/layout/CELL.gds and print its bounding box."""
    out = os.path.join(BUILD, top.name + ".gds")
    os.makedirs(BUILD, exist_ok=True)
    layout.write(out)
    print("wrote", os.path.normpath(out), top.dbbox())
    return out


def box(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hline(layer, y, x0, x1, w):
    box(layer, min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)


def vline(layer, x, y0, y1, w):
    box(layer, x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2)


def stack(x, y, low, high, pads=None):
    """Draw vias and pads from metal low up to metal high at (x, y)."""
    i, j = METALS.index(low), METALS.index(high)
    for a, b in zip(METALS[i:j], METALS[i + 1:j + 1]):
        via, size, pad = VIAS[(a, b)]
        box(via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for m in (a, b):
            p = (pads or {}).get(m, pad)
            if m not in (low, high):        # lone pads keep the minimum area
                p = max(p, 0.42)
            box(m, x - p / 2, y - p / 2, x + p / 2, y + p / 2)


def label(layer, net, x, y):
    """A port: a small pad, its pin shape and its text, in the top cell."""
    box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    li = layout.layer(*PIN[layer])
    top.shapes(li).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(li).insert(pya.DText(net, x, y))


def pcell(name, params, x, y, trans=None):
    """Place one kit PCell at (x, y), optionally rotated or mirrored (a pya.DTrans); return its cell."""
    cell = layout.create_cell(name, "SG13_dev", params)
    t = pya.DTrans(pya.DVector(x, y)) if trans is None else pya.DTrans(pya.DVector(x, y)) * trans
    top.insert(pya.DCellInstArray(cell.cell_index(), t))
    return cell


def um(value):
    return "%gu" % value


def bbox(cell, layer):
    """Bounding box of one layer of a placed PCell, in the cell's own coordinates."""
    b = pya.DBox()
    for shape in cell.each_shape(L[layer]):
        b += shape.dbbox()
    return b


def ring(x0, y0, x1, y1, w=0.6):
    """Substrate tie ring (p+ Activ, Metal1) whose outer edge is the box x0..x1, y0..y1."""
    for a, b, c, d in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
        box("activ", a, b, c, d)
        box("psd", a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        box("m1", a, b, c, d)
    # contacts on a 0.6 um grid, the sides' rows between the top and bottom rows
    cy0, cy1 = y0 + w / 2, y1 - w / 2
    cx0, cx1 = x0 + w / 2, x1 - w / 2
    n = int((cx1 - cx0) // 0.6)
    for i in range(n + 1):
        for cy in (cy0, cy1):
            cx = round(cx0 + i * (cx1 - cx0) / n, 2)       # 10 nm grid
            box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    n = int((cy1 - cy0) // 0.6)
    for j in range(1, n):
        for cx in (cx0, cx1):
            cy = round(cy0 + j * (cy1 - cy0) / n, 2)
            box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


# ---------------------------------------------------------------- transistor groups
# Two rows of small transistors, nmos below and pmos above, each terminal on a Metal2 track and
# each net's track on its own Metal3 column beside the group: for switches, gates and inverters.
TRACK = 0.62                    # Metal2 track pitch
COLUMN = 0.8                    # Metal3 column pitch


def mos(kind, w, l, x, y, flip):
    """One transistor, gate contact above (nmos) or below (pmos); return terminal x and box."""
    cell = pcell(kind, {"w": um(w), "l": um(l), "ng": "1"}, x, y)
    activ = pya.DBox()
    for shape in cell.each_shape(L["activ"]):
        activ += shape.dbbox()
    poly = pya.DBox()
    for shape in cell.each_shape(L["gatpoly"]):
        poly += shape.dbbox()
    m1 = sorted(s.dbbox().center().x for s in cell.each_shape(L["m1"]))
    gx = x + poly.center().x
    pw = max(l, 0.3)
    if flip:                        # pmos: pad below
        edge = y + activ.bottom
        box("gatpoly", gx - l / 2, edge - 0.28, gx + l / 2, edge)
        box("gatpoly", gx - pw / 2, edge - 0.58, gx + pw / 2, edge - 0.28)
        box("cont", gx - 0.08, edge - 0.51, gx + 0.08, edge - 0.35)
        box("m1", gx - 0.15, edge - 0.58, gx + 0.15, edge - 0.28)
        gy = edge - 0.43
    else:
        edge = y + activ.top
        box("gatpoly", gx - l / 2, edge, gx + l / 2, edge + 0.28)
        box("gatpoly", gx - pw / 2, edge + 0.28, gx + pw / 2, edge + 0.58)
        box("cont", gx - 0.08, edge + 0.35, gx + 0.08, edge + 0.51)
        box("m1", gx - 0.15, edge + 0.28, gx + 0.15, edge + 0.58)
        gy = edge + 0.43
    return x + m1[0], gx, x + m1[-1], gy, pya.DBox(x + activ.left, y + activ.bottom, x + activ.right, y + activ.top)


def group(x0, y0, nmos, pmos, order, reach):
    """Two rows of transistors with their Metal2 tracks and Metal3 columns.

    nmos, pmos: (w, l, left net, gate net, right net); order: the nets' column order;
    reach: net -> list of y that its column must reach. Returns the column x of each net
    and the group's top."""
    sd_n = sorted({d[k] for d in nmos for k in (2, 4)} - {"vss"}, key=order.index)
    g_n = sorted({d[3] for d in nmos}, key=order.index)
    g_p = sorted({d[3] for d in pmos}, key=order.index)
    sd_p = sorted({d[2] for d in pmos} | {d[4] for d in pmos}, key=order.index)
    sd_p = [n for n in sd_p if n != "vdd"]
    wn = max(d[0] for d in nmos) if nmos else 0
    wp = max(d[0] for d in pmos) if pmos else 0
    y_tap = y0 + 0.3
    y_a = y_tap + 1.0                                   # channel A, nmos source/drain
    y_n = y_a + len(sd_n) * TRACK + 0.6                 # nmos row
    y_b1 = y_n + wn + 0.3 + 0.58 + 0.5                  # nmos gates
    y_b2 = y_b1 + len(g_n) * TRACK + 0.2                # pmos gates
    y_p = y_b2 + len(g_p) * TRACK + 0.6 + 0.58          # pmos row
    y_c = y_p + wp + 0.3 + 0.7                          # channel C, pmos source/drain
    y_ntap = y_c + len(sd_p) * TRACK + 0.6
    track = {}
    for name, nets, base in (("a", sd_n, y_a), ("b1", g_n, y_b1), ("b2", g_p, y_b2), ("c", sd_p, y_c)):
        for i, net in enumerate(nets):
            track[name, net] = base + i * TRACK
    stubs = {}                                          # (channel, net) -> x list
    x_end = x0

    def place(devices, kind, y, flip):
        nonlocal x_end
        x = x0
        for w, l, left, gate, right in devices:
            if flip and (w > 5 or y_ntap - y > 18):   # well tie beside a pmos far from the top tie (LU.a)
                box("activ", x, y, x + 0.3, y + w)
                vline("m1", x + 0.15, y + 0.1, y_ntap, 0.2)
                for k in range(int((w - 0.2) // 0.5)):
                    box("cont", x + 0.07, y + 0.17 + 0.5 * k, x + 0.23, y + 0.33 + 0.5 * k)
                x += 0.9
            xl, xg, xr, gy, act = mos(kind, w, l, x, y, flip)
            for xs, net in ((xl, left), (xr, right)):
                rail = "vdd" if flip else "vss"
                if net == rail:
                    yt = y_ntap + 0.2 if flip else y_tap + 0.2
                else:
                    yt = track["c" if flip else "a", net]
                    stubs.setdefault(("c" if flip else "a", net), []).append(xs)
                    stack(xs, yt, "m1", "m2")
                vline("m1", xs, act.top if flip else act.bottom, yt, 0.16)
            ch = "b2" if flip else "b1"
            stack(xg, track[ch, gate], "m1", "m2")
            vline("m1", xg, gy, track[ch, gate], 0.2)
            stubs.setdefault((ch, gate), []).append(xg)
            x = act.right + 0.9
            x_end = max(x_end, x)

    place(nmos, "nmos", y_n, False)
    place(pmos, "pmos", y_p, True)
    # taps and wells
    box("activ", x0, y_tap - 0.2, x_end - 0.5, y_tap + 0.2)
    box("psd", x0 - 0.1, y_tap - 0.3, x_end - 0.4, y_tap + 0.3)
    box("activ", x0, y_ntap - 0.2, x_end - 0.5, y_ntap + 0.2)
    box("nwell", x0 - 0.8, y_p - 1.2, x_end + 0.3, y_ntap + 0.8)
    xk = x0 + 0.3
    while xk < x_end - 0.8:
        for yk in (y_tap, y_ntap):
            box("cont", xk - 0.08, yk - 0.08, xk + 0.08, yk + 0.08)
        xk += 0.6
    cols = {}
    x_zone = x_end + 1.0
    nets = [n for n in order if n in {k[1] for k in stubs} | {"vss", "vdd"} or n in reach]
    for i, net in enumerate(nets):
        cols[net] = x_zone + i * COLUMN
    box("m1", x0, y_tap - 0.2, cols["vss"], y_tap + 0.2)
    box("m1", x0, y_ntap - 0.2, cols["vdd"], y_ntap + 0.2)
    ys = {"vss": [y_tap], "vdd": [y_ntap]}
    stack(cols["vss"], y_tap, "m1", "m3")
    stack(cols["vdd"], y_ntap, "m1", "m3")
    for (ch, net), xs in stubs.items():
        hline("m2", track[ch, net], min(xs), cols[net], 0.28)
        stack(cols[net], track[ch, net], "m2", "m3")
        ys.setdefault(net, []).append(track[ch, net])
    for net in nets:
        span = ys.get(net, []) + reach.get(net, [])
        vline("m3", cols[net], min(span), max(max(span), min(span) + 0.4), 0.3)
    return cols, y_ntap + 0.8



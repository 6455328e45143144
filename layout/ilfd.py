# ------------------------------------------------------------------------------
# ilfd.py   restrobe divider layout, drawn with gdstk
# ------------------------------------------------------------------------------
import os
import sys

import gdstk

# ---- layers (sky130 GDS numbers)
DIFF, TAP, NWELL = (65, 20), (65, 44), (64, 20)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
LI, MCON = (67, 20), (67, 44)
M1, VIA1, M2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, HVTP = (93, 44), (94, 20), (125, 44), (78, 44)
URPM, RPOLY = (79, 20), (66, 13)
PIN = {M3: ((70, 16), (70, 5)), M4: ((71, 16), (71, 5))}

# ---- rules used (um)
SD      = 0.45   # contacted source/drain between gates
PITCH   = 0.6    # met2 track pitch, track 0.3 wide
STUB    = 0.26   # met1 stub: via1 0.15 + 2 x 0.055
SPINE   = 0.4    # met3 spine width, pitch 0.8
PAD     = 0.33   # poly contact pad
ENDGAP  = 0.15   # diff edge to dummy poly

DRY = False    # pass 1 places strips without drawing
lib = gdstk.Library("restrobe", unit=1e-6, precision=1e-9)
top = lib.new_cell("ilfd")


def snap(v):
    return round(v / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    if DRY:
        return
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column(length, size, space):
    """Centres of as many cuts as fit along length, centred."""
    n = max(1, int((length + space) / (size + space) + 1e-6))
    span = n * size + (n - 1) * space
    return [(length - span) / 2 + size / 2 + k * (size + space) for k in range(n)]


# ---- device strips
# A strip is one diffusion: tokens alternate source/drain nets and gates (net, L).
# Strips are listed from the centre line outward; the right side mirrors the left.
def pair(da, db, ga, gb, s, n, length, w, kind, vt=""):
    """ABBA fingers of two devices sharing a source: n fingers each."""
    d, g, toks, x = {"a": da, "b": db}, {"a": ga, "b": gb}, [da], "a"
    for _ in range(n):
        y = "b" if x == "a" else "a"
        toks += [(g[x], length), s, (g[y], length), d[y]]
        x = y
    return dict(toks=toks, w=w, kind=kind, vt=vt)


def fingers(d, g, s, n, length, w, kind, vt=""):
    """One device of n fingers, drains and sources alternating."""
    toks = [d]
    for k in range(n):
        toks += [(g, length), s if k % 2 == 0 else d]
    return dict(toks=toks, w=w, kind=kind, vt=vt)


def stacks(t, d, c, n, unit="iring"):
    """Tail units (W 1, L 1) each in series with its switch (W 1, L 0.15)."""
    toks = [t]
    for k in range(n):
        toks += [(unit, 1.0), d, (c, 0.15), "vss"] if k % 2 == 0 else [(c, 0.15), d, (unit, 1.0), t]
    return dict(toks=toks, w=1.0, kind="n", vt="")


def resistor(a, b):
    return dict(res=(a, b), w=0.35, kind="r", vt="")


def cell_nets(side):
    if side == "I":
        return dict(o="i", ob="ib", g="q", gb="qb", t="tI", s="sI", d="dI")
    return dict(o="q", ob="qb", g="ib", gb="i", t="tQ", s="sQ", d="dQ")


SEGS = [("f", 4, "vss"), ("6", 16, "c6b"), ("5", 8, "c5b"), ("4", 4, "c4b"), ("3", 2, "c3b"), ("2", 1, "c2b")]


def chain(*strips):
    """Strips joined end to end where their end nets agree."""
    toks = list(strips[0]["toks"])
    for st in strips[1:]:
        nxt = st["toks"] if st["toks"][0] == toks[-1] else st["toks"][::-1]
        assert toks[-1] == nxt[0], (toks[-1], nxt[0])
        toks += nxt[1:]
    return dict(strips[0], toks=toks)


# Load units a finger in each half of a cell: segment 6 on four, 5, the floor and 4 on two,
# 3 on one; segment 2 (half a unit) stays whole, next to the centre line.
FINGERS = [(4, "6"), (2, "5f4"), (1, "3")]


def fingered(make, w, half):
    """Half of a cell's segments (or its segment 2), one strip per finger width."""
    k = {seg: count for seg, count, _ in SEGS}
    if not half:
        return [make("2", 1, w)]
    return [chain(*[make(seg, k[seg] // m // 2, m * w) for seg in segs]) for m, segs in FINGERS]


def loads(side, part, half=True):
    """Diode or cross-coupled lvt loads, segments in one diffusion."""
    n = cell_nets(side)
    g = (n["o"], n["ob"]) if part == "diode" else (n["ob"], n["o"])
    w = 0.6 if part == "diode" else 0.84
    return fingered(lambda seg, k, wf: pair(n["o"], n["ob"], g[0], g[1], n["s"] + seg, k, 0.35, wf, "p", "lvt"), w, half)


def switches(side, segs):
    """Load switches from vdd, 1.2 um fingers, sharing vdd between segments."""
    n = cell_nets(side)
    return chain(*[fingers("vdd", cb, n["s"] + seg, k, 0.15, 1.2, "p") for seg, k, cb in segs])


def inputs(side, half=True):
    n = cell_nets(side)
    return fingered(lambda seg, k, wf: pair(n["ob"], n["o"], n["gb"], n["g"], n["t"] + seg, k, 0.3, wf, "n"), 1.25, half)


def sources(side):
    n = cell_nets(side)
    return [pair(n["o"], n["ob"], "pj", "pj", "vdd", 2, 1.0, 5.0, "p")]


def ring(make, mid=()):
    """Both cells' halves from the centre line outward, Q inner, I outer: each cell centred on
    the axis. Between the halves, under the ring columns, what one cell has alone."""
    return make("Q") + list(mid) + make("I")


def clamps(side):
    n = cell_nets(side)
    return [fingers(n["s"] + seg, cb, "vss", 1, 0.15, 0.42, "n") for seg, _, cb in SEGS[1:]]


def inverters(bits, kind):
    rail, vt, w = ("vss", "", 0.65) if kind == "n" else ("vdd", "hvt", 1.0)
    return [fingers("c%sb" % b, "c%s" % b, rail, 1, 0.15, w, kind, vt) for b in bits]


def tails(side, segs):
    n = cell_nets(side)
    out = []
    for seg, count, bit in segs:
        t = n["t"] + ("f" if seg in "f01" else seg)
        out.append(stacks(t, n["d"] + seg, bit, count))
    return out


def transconductor(da, db, ga, gb, sa, sb):
    """Injection pair (or its dummy), lvt, sides on their own tails: A B B A strips."""
    a = fingers(da, ga, sa, 1, 0.3, 3.0, "n", "lvt")
    return [a, fingers(db, gb, sb, 2, 0.3, 3.0, "n", "lvt"), a]


def split(segs, order):
    """Half of each tail segment of both cells on one side: both cells centred on the axis."""
    half = [(seg, count // 2, bit) for seg, count, bit in segs]
    return tails(order[0], half) + tails(order[1], half)


# ---- floorplan: rows from the top, (left of the centre line, right of it)
# Each ring cell is split into two mirrored halves, I Q Q I across the block; between the halves
# the I cell's segment 2 and transconductor on the left, the Q cell's and the dummy on the
# right (one segment of 35 load units off the axis, by 17 um); tails sit
# on both sides, I and Q alternating inner and outer by row. A gradient moves both cells alike.
def diode(c, half=True):
    return loads(c, "diode", half)


def cross(c, half=True):
    return loads(c, "cross", half)


ROWS = [
    ("r", [resistor("vj", "gjp")], [resistor("vj", "gjn")]),
    ("p", ring(sources) + [fingers("pj", "pj", "vdd", 4, 1.0, 5.0, "p")] + inverters("234", "p"),
          ring(sources) + [fingers("nr", "pj", "vdd", 1, 1.0, 5.0, "p"),
           fingers("vj", "pv", "vdd", 1, 1.0, 1.0, "p"), fingers("pv", "pv", "vdd", 1, 1.0, 1.0, "p")]
          + inverters("56", "p")),
    ("p", ring(diode, diode("I", False)) + [switches("I", SEGS[:3])],
          ring(diode, diode("Q", False)) + [switches("Q", SEGS[:3])]),
    ("p", ring(cross, cross("I", False)) + [switches("I", SEGS[3:])],
          ring(cross, cross("Q", False)) + [switches("Q", SEGS[3:])]),
    ("n", ring(inputs, inputs("I", False) + transconductor("i", "ib", "gjp", "gjn", "tJa", "tJb"))
          + clamps("I") + inverters("234", "n"),
          ring(inputs, inputs("Q", False) + transconductor("q", "qb", "vj", "vj", "tKa", "tKb"))
          + clamps("Q") + inverters("56", "n")),
    ("n", split([("6", 32, "c6")], "IQ"), split([("6", 32, "c6")], "IQ")),
    ("n", split([("6", 32, "c6")], "QI"), split([("6", 32, "c6")], "QI")),
    ("n", split([("5", 32, "c5")], "IQ"), split([("5", 32, "c5")], "IQ")),
    ("n", split([("f", 16, "vdd"), ("4", 16, "c4")], "QI"), split([("f", 16, "vdd"), ("4", 16, "c4")], "QI")),
    ("n", tails("I", [("0", 1, "c0")]) + split([("3", 8, "c3"), ("2", 4, "c2"), ("1", 2, "c1")], "IQ")
          + [stacks("pj", "dRf", "vdd", 4), stacks("pj", "dR4", "c4", 4), stacks("pj", "dR3", "c3", 2),
             stacks("pj", "dR2", "c2", 1)],
          tails("Q", [("0", 1, "c0")]) + split([("3", 8, "c3"), ("2", 4, "c2"), ("1", 2, "c1")], "IQ")
          + [stacks("pj", "dR5", "c5", 8)]),
    ("n", [stacks("pj", "dR6", "c6", 16), pair("tJa", "tJb", "nr", "nr", "vss", 4, 2.0, 2.0, "n"),
           fingers("nr", "nr", "vss", 1, 2.0, 2.0, "n")],
          [fingers("iring", "iring", "vss", 5, 1.0, 1.0, "n"), pair("tKa", "tKb", "nr", "nr", "vss", 4, 2.0, 2.0, "n"),
           fingers("vj", "vj", "vss", 1, 2.0, 0.42, "n"), fingers("pv", "iring", "vss", 1, 1.0, 1.0, "n")]),
]

# MIMs (name, top, bottom, size, x from centre); bottom plates sit on their net's spine
# Plates keep 1.2 um apart and 1.34 um from any other met3.
MIMS = [("XCI1", "vss", "i", 3, -19.6), ("XCQ1", "injn", "q", 3, -11.6),
        ("XCI2", "vss", "ib", 3, 23.6), ("XCQ2", "injp", "qb", 3, 15.6),
        ("XCJ1", "injp", "gjp", 5, -28.8), ("XCJ2", "injn", "gjn", 5, 30.4),
        ("XCJs", "tJa", "tJb", 10, -40.0)]
VSS_MIM = (-26.0, 26.0)  # the XCI top plates' via to vss, each side
YMIM = 6.8      # MIM centres above the row stack's top
PORTS = "vdd vss iring c0 c1 c2 c3 c4 c5 c6 injp injn i ib q qb".split()

# ---- drawing
XC = 0.0
stubs = []      # (row, channel, net, x, y_from)
channels = {}   # (row, channel) -> (y, tracks, direction)


def xmap(side, u0, u1):
    return (XC - u1, XC - u0) if side < 0 else (XC + u0, XC + u1)


def gate_len(tok):
    return tok[1] if isinstance(tok, tuple) else 0.0


def strip_width(st):
    if st["kind"] == "r":
        return 18.16
    return sum(t[1] if isinstance(t, tuple) else SD for t in st["toks"])


def end_len(st, last):
    if st["kind"] == "r":
        return 0.0
    toks = st["toks"]
    return min(gate_len(toks[-2] if last else toks[1]), 0.5)


def draw_mos(st, side, u, yb, row):
    w, kind = st["w"], st["kind"]
    x = u
    gates = []
    toks = st["toks"]
    for k, tok in enumerate(toks):
        if isinstance(tok, tuple):
            net, length = tok
            x0, x1 = xmap(side, x, x + length)
            xg = (x0 + x1) / 2
            rect(POLY, x0, yb - 0.6, x1, yb + w + 0.13)
            pw = max(length, PAD)
            rect(POLY, xg - pw / 2, yb - 0.6, xg + pw / 2, yb - 0.27)
            square(LICON, xg, yb - 0.435, 0.17)
            rect(LI, xg - 0.085, yb - 0.61, xg + 0.085, yb - 0.26)
            # diode: gate to its own drain in li, no track
            if net in (toks[k - 1], toks[k + 1]):
                u_sd = x - SD / 2 if net == toks[k - 1] else x + length + SD / 2
                x_sd = sum(xmap(side, u_sd, u_sd)) / 2
                rect(LI, min(xg, x_sd) - 0.085, yb - 0.61, max(xg, x_sd) + 0.085, yb - 0.26)
                rect(LI, x_sd - 0.085, yb - 0.61, x_sd + 0.085, yb + 0.2)
            else:
                square(MCON, xg, yb - 0.435, 0.17)
                stubs.append((row, "g", net, xg, yb - 0.29))
            gates.append((x0, x1))
            x += length
        else:
            x0, x1 = xmap(side, x, x + SD)
            xs = (x0 + x1) / 2
            cuts = column(w - 0.12, 0.17, 0.17)
            for c in cuts:
                square(LICON, xs, yb + 0.06 + c, 0.17)
            ly0, ly1 = yb + 0.06 + cuts[0] - 0.085 - 0.09, yb + 0.06 + cuts[-1] + 0.085 + 0.09
            rect(LI, xs - 0.085, ly0, xs + 0.085, ly1)
            mc = column(ly1 - ly0, 0.17, 0.19)
            if tok in ("i", "ib", "q", "qb"):
                mc = mc[-2:]    # ring drains: li along the finger, no met1 beside the gates
            for c in mc:
                square(MCON, xs, ly0 + c, 0.17)
            stubs.append((row, "sd", tok, xs, ly0 + mc[0] - 0.085 - 0.06))
            x += SD
    x0, x1 = xmap(side, u, x)
    rect(DIFF, x0, yb, x1, yb + w)
    # dummy poly at both ends
    for edge, length in ((x0, end_len(st, side < 0)), (x1, end_len(st, side > 0))):
        sgn = -1 if edge == x0 else 1
        rect(POLY, edge + sgn * ENDGAP, yb - 0.13, edge + sgn * (ENDGAP + length), yb + w + 0.13)
    gx0, gx1 = min(g[0] for g in gates), max(g[1] for g in gates)
    if st["vt"] == "lvt":
        rect(LVTN, gx0 - 0.18, yb - 0.18, gx1 + 0.18, yb + w + 0.18)
    if st["vt"] == "hvt":
        rect(HVTP, gx0 - 0.18, yb - 0.18, gx1 + 0.18, yb + w + 0.18)
    return x0, x1


def draw_res(st, side, u, yb, row):
    """xhigh_po, 0.35 x 14 between its contacts, laid along x."""
    x0, x1 = xmap(side, u, u + 18.16)
    yc = yb + 0.175
    rect(POLY, x0, yc - 0.175, x1, yc + 0.175)
    rect(RPOLY, x0 + 2.08, yc - 0.175, x1 - 2.08, yc + 0.175)
    rect(NPC, x0 - 0.095, yc - 0.27, x1 + 0.095, yc + 0.27)
    rect(URPM, x0 - 0.2, yc - 0.635, x1 + 0.2, yc + 0.635)
    rect(PSDM, x0 - 0.4, yc - 0.835, x1 + 0.4, yc + 0.835)
    ends = (st["res"][0], st["res"][1]) if side > 0 else (st["res"][1], st["res"][0])
    for net, (c0, sgn) in zip(ends, ((x0, 1), (x1, -1))):
        a, b = sorted((c0 + sgn * 0.08, c0 + sgn * 2.08))
        rect(LICON, a, yc - 0.095, b, yc + 0.095)
        a, b = sorted((c0, c0 + sgn * 2.16))
        rect(LI, a, yc - 0.175, b, yc + 0.175)
        for k in range(6):
            square(MCON, c0 + sgn * (0.18 + 0.36 * k), yc, 0.17)
        a, b = sorted((c0 + sgn * 0.03, c0 + sgn * 2.135))
        rect(M1, a, yc - 0.125, b, yc + 0.125)
        stubs.append((row, "sd", net, c0 + sgn * 1.08, yc - 0.125))
    return x0, x1


def gap(l0, l1, vt_change):
    return 2 * ENDGAP + l0 + l1 + 0.3 + (0.6 if vt_change else 0.0)


RESGAP = 1.3    # urpm 0.84 apart


def draw_row(r, kind, left, right, ybase, ng, ns):
    """One row: gate channel, tap, strips, source/drain channel."""
    ytap = ybase + ng * PITCH - 0.45
    yb = ytap + 1.31 + (0.6 if kind == "r" else 0.0)
    wmax = max(st["w"] for st in left + right)
    ysd = yb + wmax + 0.3
    channels[(r, "g")] = (ybase, ng, -1)
    channels[(r, "sd")] = (ysd, ns, +1)
    xs, taps = [], []
    for side, strips in ((-1, left), (1, right)):
        u = gap(end_len(strips[0], False), end_len(strips[0], False), False) / 2 if strips else 0.5
        u = (RESGAP + 0.4) / 2 if strips and strips[0]["kind"] == "r" else u
        prev = None
        for st in strips:
            if prev is not None:
                g = gap(end_len(prev, True), end_len(st, False), prev["vt"] != st["vt"] or prev["kind"] != st["kind"])
                g = RESGAP + 0.4 if st["kind"] == "r" else g
                taps.append(XC + side * (u + g / 2))
                u += g
            draw = draw_res if st["kind"] == "r" else draw_mos
            x0, x1 = draw(st, side, u, yb, r)
            xs += [x0, x1]
            u += strip_width(st)
            prev = st
        taps.append(XC + side * (u + 0.8))
    taps.append(XC)
    tx0, tx1 = min(taps) - 0.4, max(taps) + 0.4
    body = "vdd" if kind == "p" else "vss"
    rect(TAP, tx0, ytap, tx1, ytap + 0.41)
    rect(LI, tx0, ytap + 0.03, tx1, ytap + 0.38)
    for c in column(tx1 - tx0 - 0.24, 0.17, 0.34):
        square(LICON, tx0 + 0.12 + c, ytap + 0.205, 0.17)
    for t in taps:
        square(MCON, t, ytap + 0.205, 0.17)
        stubs.append((r, "g", body, t, ytap + 0.205 + 0.085 + 0.06))
    xa, xb = min(xs), max(xs)
    if kind == "p":
        rect(NSDM, tx0 - 0.125, ytap - 0.125, tx1 + 0.125, ytap + 0.535)
        rect(PSDM, xa - 0.125, yb - 0.125, xb + 0.125, yb + wmax + 0.125)
        rect(NWELL, min(xa, tx0) - 0.4, ytap - 0.3, max(xb, tx1) + 0.4, yb + wmax + 0.3)
    else:
        rect(PSDM, tx0 - 0.125, ytap - 0.125, tx1 + 0.125, ytap + 0.535)
        if kind == "n":
            rect(NSDM, xa - 0.125, yb - 0.125, xb + 0.125, yb + wmax + 0.125)
    if kind != "r":
        rect(NPC, xa, yb - 0.62, xb, yb - 0.25)
    return ysd + ns * PITCH + 0.4


def place(counts):
    """Rows drawn bottom-up, each channel as tall as its tracks."""
    stubs.clear()
    channels.clear()
    ybase = 0.0
    for r in reversed(range(len(ROWS))):
        kind, left, right = ROWS[r]
        ybase = draw_row(r, kind, left, right, ybase, counts.get((r, "g"), 1), counts.get((r, "sd"), 1))
    return ybase


RING = ["i", "q", "ib", "qb"]


def tag(net, x):
    """A ring node's tracks stop at the centre line: one set a side."""
    return net + ("<" if x < XC else ">") if net in RING else net


def base(net):
    return net.rstrip("<>")


# ---- pass 1: x of every stub
DRY = True
place({})
ends = {}       # (row, channel, net) -> [x0, x1]
for r, ch, net, x, _ in stubs:
    e = ends.setdefault((r, ch, tag(net, x)), [x, x])
    e[0], e[1] = min(e[0], x), max(e[1], x)


def index(r, ch):
    return 2 * r + (0 if ch == "sd" else 1)


# ---- spines: met3 columns joining a net's tracks
# A ring node has one column each side of the centre line, mirrored: q and qb at the inner edge
# of the I halves, i and ib beyond, so that the Q cell's drain tracks and the I cell's share a
# track. The met4 jumpers joining them in the lowest ring channel all span the column zone.
# Ring columns stand 4 um apart. Other nets' tracks reach every
# column of theirs.
fixed = {m[2]: [m[4]] for m in MIMS if m[2] not in RING}
COLS = {"q": (-11.6, 11.6), "qb": (-15.6, 15.6), "i": (-19.6, 19.6), "ib": (-23.6, 23.6)}
for net, (xl, xr) in COLS.items():
    fixed[net + "<"], fixed[net + ">"] = [xl], [xr]
fixed.update(vss=list(VSS_MIM), tJa=[-33.6])
span = max(abs(x) for x0x1 in ends.values() for x in x0x1) + 1.0
fixed["vss"] += [-span, span]
fixed["vdd"] = [-span - 0.8, span + 0.8, 0.0]
TOP = {m[2] for m in MIMS} | {"vss", "tJa"}
nets_ch = {}
for r, ch, net in ends:
    nets_ch.setdefault(net, []).append((r, ch))
spines = []     # [net, x, first index, last index, attached (row, channel) keys]


def free(x, c0, c1):
    """Other columns keep 3 um from a ring column."""
    return all(abs(x - sp[1]) >= (3.0 if base(sp[0]) in RING else SPINE + 0.4)
               or c1 + 2 <= sp[2] or c0 - 2 >= sp[3] for sp in spines)


for net in sorted(nets_ch, key=lambda n: (n not in fixed, n)):
    keys = nets_ch[net]
    if len(keys) < 2 and net not in PORTS and net not in fixed:
        continue
    if net in fixed:
        xs_ = fixed[net]
    else:
        cs = [index(*k) for k in keys]
        want = sum(sum(ends[k + (net,)]) / 2 for k in keys) / len(keys)
        grid = [0.4 + 0.8 * k for k in range(-400, 400)]
        xs_ = [min((g for g in grid if free(g, min(cs), max(cs))), key=lambda g: abs(g - want))]
    for x in xs_:
        cs = [index(*k) for k in keys]
        ring = base(net) in RING
        last = max(index(*k[:2]) for k in ends if base(k[2]) in RING) if ring else max(cs)
        spines.append([net, x, -2 if net in TOP or ring else min(cs), last, keys])
        for k in keys:
            e = ends[k + (net,)]
            e[0], e[1] = min(e[0], x), max(e[1], x)

# ---- tracks: nets share a track where they do not overlap
# Ring nodes keep an empty track to every neighbour (the i-ib coupling counts twice). Their
# order from the devices out, by ring channel from the top, was tried on the extracted netlist:
# with these the four nodes extract within 3 %.
slot = {}       # (row, channel, net) -> track
ORDERS = ["q i qb ib", "ib qb i q", "qb ib q i", "q i qb ib", "q i qb ib", "ib q i qb"]
turn = 0
for key in sorted({k[:2] for k in ends}, key=lambda k: index(*k)):
    items = [(k[2], e) for k, e in ends.items() if k[:2] == key]
    first = ORDERS[turn].split() if turn < len(ORDERS) else RING
    turn += any(base(it[0]) in RING for it in items)
    items.sort(key=lambda it: (first.index(base(it[0])) if base(it[0]) in RING else 9, it[1][0], it[0]))
    used = []   # per track: (x0, x1, ring)

    def clash(j, x0, x1, ring, margin):
        return 0 <= j < len(used) and any(a < x1 + margin and b > x0 - margin and (ring or rr)
                                          for a, b, rr in used[j])

    for net, (x0, x1) in items:
        ring = base(net) in RING
        j = 0
        while clash(j, x0, x1, True, 0.8) or clash(j - 1, x0, x1, ring, 0.0) or clash(j + 1, x0, x1, ring, 0.0):
            j += 1
        while len(used) <= j:
            used.append([])
        used[j].append((x0, x1, ring))
        slot[key + (net,)] = j

# ---- pass 2: draw
DRY = False
counts = {}
for (r, ch, net), j in slot.items():
    counts[(r, ch)] = max(counts.get((r, ch), 1), j + 1)
ytop = place(counts)

# ---- guard ring: p-tap around the block, tied to the bottom row's vss track at its taps
gx = span + 2.0
gy0, gy1 = -1.2, ytop + 1.5 + YMIM + 9.5
for x0, y0, x1, y1 in ((-gx, gy0, gx, gy0 + 0.41), (-gx, gy1 - 0.41, gx, gy1),
                       (-gx, gy0, -gx + 0.41, gy1), (gx - 0.41, gy0, gx, gy1)):
    rect(TAP, x0, y0, x1, y1)
    rect(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(LI, x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03)
    horizontal = x1 - x0 > y1 - y0
    for c in column((x1 - x0 if horizontal else y1 - y0) - 1.0, 0.17, 0.34):
        if horizontal:
            square(LICON, x0 + 0.5 + c, (y0 + y1) / 2, 0.17)
        else:
            square(LICON, (x0 + x1) / 2, y0 + 0.5 + c, 0.17)
for r, ch, net, x, yfrom in list(stubs):
    if r == len(ROWS) - 1 and ch == "g" and net == "vss":
        square(MCON, x, gy0 + 0.205, 0.17)
        stubs.append((r, ch, net, x, gy0 + 0.205 - 0.085 - 0.06))

track_y = {}    # (row, channel, net) -> y
for r, ch, net, x, yfrom in stubs:
    y0, n, direction = channels[(r, ch)]
    j = slot[(r, ch, tag(net, x))]
    yt = y0 + 0.3 + (j if direction > 0 else n - 1 - j) * PITCH
    rect(M1, x - STUB / 2, min(yfrom, yt - 0.16), x + STUB / 2, max(yfrom, yt + 0.16))
    square(VIA1, x, yt, 0.15)
for (r, ch, net), (x0, x1) in ends.items():
    y0, n, direction = channels[(r, ch)]
    j = slot[(r, ch, net)]
    yt = y0 + 0.3 + (j if direction > 0 else n - 1 - j) * PITCH
    rect(M2, x0 - 0.2, yt - 0.15, x1 + 0.2, yt + 0.15)
    track_y[(r, ch, net)] = yt
for sp in spines:
    for k in sp[4]:
        square(VIA2, sp[1], track_y[k + (sp[0],)], 0.2)

# ---- MIMs on top
ymim = ytop + 1.5
for name, tnet, bnet, size, xm in MIMS:
    yc = ymim + YMIM
    rect(CAPM, xm - size / 2, yc - size / 2, xm + size / 2, yc + size / 2)
    rect(M3, xm - size / 2 - 0.2, yc - size / 2 - 0.2, xm + size / 2 + 0.2, yc + size / 2 + 0.2)
    vias = column(size - 0.6, 0.2, 0.2)
    for vx in vias:
        for vy in vias:
            square(VIA3, xm - size / 2 + 0.3 + vx, yc - size / 2 + 0.3 + vy, 0.2)
    rect(M4, xm - size / 2 + 0.195, yc - size / 2 + 0.195, xm + size / 2 - 0.195, yc + size / 2 - 0.195)

spine_of = {}
# jumpers inside the lowest ring channel (the pairs' gates), 1.8 um apart: less coupling
low = max((k for k in ends if base(k[2]) in RING), key=lambda k: index(*k[:2]))[:2]
yj = {net: channels[low][0] + 0.3 + 1.8 * k for k, net in enumerate(["qb", "ib", "q", "i"])}
zone = max(abs(x) for c in COLS.values() for x in c)
for net in COLS:
    rect(M4, -zone - 0.3, yj[net] - 0.3, zone + 0.3, yj[net] + 0.3)
on_mim = {(m[2], m[4]) for m in MIMS}
for net, x, c0, c1, att in spines:
    y0 = min(track_y[k + (net,)] for k in att) - 0.3
    y1 = max(track_y[k + (net,)] for k in att) + 0.3
    ring = base(net) in RING
    if ring:
        y0, y1 = min(y0, yj[base(net)] - 0.3), max(y1, yj[base(net)] + 0.3)
        square(VIA3, x, yj[base(net)], 0.2)
    if (base(net), x) in on_mim:
        y1 = ymim + YMIM
    elif net in TOP:
        y1 = ymim - 0.4
    rect(M3, x - SPINE / 2, y0, x + SPINE / 2, y1)
    spine_of.setdefault(base(net), (x, y0, y1))

# ---- MIM top plates: straps to the tank buses and to spines
yi, yn = ymim + YMIM + 7.0, ymim - 2.2
for name, tnet, bnet, size, xm in MIMS:
    yc = ymim + YMIM
    if tnet == "injp":
        rect(M4, xm - 1.0, yc, xm + 1.0, yi)
    elif tnet == "injn":
        rect(M4, xm - 1.0, yn, xm + 1.0, yc)
    else:
        xv = spine_of[tnet][0] if tnet == "tJa" else VSS_MIM[xm > 0]
        yv = ymim - 0.6
        rect(M4, min(xm, xv) - 0.3, yv - 0.3, max(xm, xv) + 0.3, yv + 0.3)
        rect(M4, xm - 0.3, yv - 0.3, xm + 0.3, yc)
        square(VIA3, xv, yv, 0.2)
tank = {net: [m[4] for m in MIMS if m[1] == net] for net in ("injp", "injn")}
rect(M4, min(tank["injp"]) - 1.0, yi - 1.0, max(tank["injp"]) + 1.0, yi + 1.0)
rect(M4, min(tank["injn"]) - 1.0, yn - 1.0, max(tank["injn"]) + 1.0, yn + 1.0)

# ---- ports: pin and label on metal
for net in PORTS:
    if net in ("injp", "injn"):
        x, yp = (sum(tank[net]) / 2, yi if net == "injp" else yn)
        layer = M4
        rect(PIN[layer][0], x - 1.0, yp - 1.0, x + 1.0, yp + 1.0)
    else:
        x, y0, y1 = spine_of[net]
        yp, layer = (y0 + y1) / 2, M3
        rect(PIN[layer][0], x - SPINE / 2, yp - 0.2, x + SPINE / 2, yp + 0.2)
    top.add(gdstk.Label(net, (snap(x), snap(yp)), layer=PIN[layer][1][0], texttype=PIN[layer][1][1]))

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ilfd.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
lib.write_gds(out)
bb = top.bounding_box()
print("ilfd: %.1f x %.1f um -> %s" % (bb[1][0] - bb[0][0], bb[1][1] - bb[0][1], out))

# ------------------------------------------------------------------------------
# ilfd.py   restrobe rail-to-rail divider layout, drawn with gdstk
# ------------------------------------------------------------------------------
# Draws every device of circuits/ilfd.sp (not its Cw_ wire loads) to the floorplan of the
# datasheet's section 6.2. Rows of strips (one diffusion each), mirrored about the centre line:
# a strip is a list of source/drain nets and gates. Below each row a gate channel, above it a
# source/drain channel, both of met2 tracks; met3 columns join a net's tracks across rows.
import os
import sys

import gdstk

# ---- layers (sky130 GDS numbers)
DIFF, TAP, NWELL = (65, 20), (65, 44), (64, 20)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
LI, MCON = (67, 20), (67, 44)
M1, VIA1, M2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
RPM, RPOLY = (86, 20), (66, 13)
PIN = {M3: ((70, 16), (70, 5)), M4: ((71, 16), (71, 5))}

# ---- rules used (um)
SD      = 0.45   # contacted source/drain between gates
PITCH   = 0.6    # met2 track pitch, track 0.3 wide
STUB    = 0.26   # met1 stub: via1 0.15 + 2 x 0.055
SPINE   = 0.4    # met3 column width
PAD     = 0.33   # poly contact pad
ENDGAP  = 0.15   # diff edge to dummy poly
HEAD    = 2.08   # poly resistor head: contacts, the kit's PCell's 2.16 less 0.08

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


# ---- strips: tokens alternate source/drain nets and gates (net, L)
def fingers(d, g, s, n, length, w, kind, vt=""):
    """One device of n fingers, drains and sources alternating (extracted as n devices of
    width w, which LVS merges and the no-mismatch bench folds back into one)."""
    toks = [d]
    for k in range(n):
        toks += [(g, length), s if k % 2 == 0 else d]
    return dict(toks=toks, w=w, kind=kind, vt=vt)


def half_core(out, gin, gkeep, rail, w, kind):
    """A half cell's inverter and keeper, one diffusion: out [in] rail [keeper] out."""
    return dict(toks=[out, (gin, 0.15), rail, (gkeep, 0.15), out], w=w, kind=kind, vt="")


def stacks(a, d, c, n, w, first="a"):
    """Coded units (L 2 on ig) each in series with its switch (L 0.15) at the source: n stacks
    of width w, two stacks sharing vss or the units' drain a between them."""
    toks = [a if first == "a" else "vss"]
    for k in range(n):
        up = (k % 2 == 0) == (first == "a")
        toks += [("ig", 2.0), d, (c, 0.15), "vss"] if up else [(c, 0.15), d, ("ig", 2.0), a]
    return dict(toks=toks, w=w, kind="n", vt="")


def resistor(a, b, length):
    """res_high_po, 0.35 wide, body of length between its heads, laid along x."""
    return dict(res=(a, b), w=0.35, l=length, kind="r", vt="")


def chain(*strips):
    """Strips of one width joined end to end where their end nets agree."""
    toks = list(strips[0]["toks"])
    for st in strips[1:]:
        assert st["w"] == strips[0]["w"]
        nxt = st["toks"] if st["toks"][0] == toks[-1] else st["toks"][::-1]
        assert toks[-1] == nxt[0], (toks[-1], nxt[0])
        toks += nxt[1:]
    return dict(strips[0], toks=toks)


# ---- the four half cells: output, inverter input, keeper input (circuits/ilfd.sp)
HALF = {"Qa": ("q", "ib", "qb"), "Qb": ("qb", "i", "q"), "Ia": ("i", "q", "ib"), "Ib": ("ib", "qb", "i")}
# start devices on each ring node (R35): the one that acts on i and ib, dummies on q and qb
START_P = {"Ia": ("i", "vdd"), "Qa": ("q", "vdd"), "Qb": ("qb", "vdd"), "Ib": ("ib", "stb")}
START_N = {"Ia": ("i", "st"), "Qa": ("q", "vss"), "Qb": ("qb", "vss"), "Ib": ("ib", "vss")}
# injection into each bottom rail: transconductor gate and common-gate source; the I rails
# take the tank through the transconductors, the Q rails through the common gates, each rail
# the other kind as a dummy on a quiet plate
INJ = {"Ia": ("gia", "shia"), "Ib": ("gib", "shib"), "Qa": ("gqa", "shqa"), "Qb": ("gqb", "shqb")}


def p_core(h):
    """Inverter and keeper PMOS (W 4) from the half's top rail, its start device beside."""
    o, gi, gk = HALF[h]
    return [half_core(o, gi, gk, "p" + h, 4.0, "p"),
            fingers(START_P[h][0], START_P[h][1], "vdd", 1, 0.15, 0.42, "p")]


def n_core(h):
    o, gi, gk = HALF[h]
    return [half_core(o, gi, gk, "n" + h, 2.0, "n"),
            fingers(START_N[h][0], START_N[h][1], "vss", 1, 0.15, 0.42, "n")]


def rail(h):
    """The bottom rail's devices, each one finger at the schematic's width (the kit's models
    are binned by finger width: in 2 um fingers the extracted ring ran at 0.80 of the
    schematic with its wiring removed): common gate (W 8), transconductor (W 4), cascode (W 10)."""
    g, sh = INJ[h]
    return [fingers(sh, "vcas", "n" + h, 1, 0.15, 8.0, "n"),
            fingers("n" + h, g, "vss", 1, 0.15, 4.0, "n"),
            fingers("n" + h, "vcas", "a" + h, 1, 0.15, 10.0, "n")]


def top_source(h):
    """lvt W 50 L 2: five fingers of 10 um (the schematic's model bin, W over 7 um)."""
    return [fingers("p" + h, "pd", "vdd", 5, 2.0, 10.0, "p", "lvt")]


def units_hi(h):
    """Floor (24 units) and c6 (64) in one diffusion of 8 um stacks."""
    a, d = "a" + h, "d" + h
    return [chain(stacks(a, d + "f", "vdd", 3, 8.0), stacks(a, d + "6", "c6", 8, 8.0, "vss"))]


def units_lo(h, bias=True):
    """c5, c4, c3 in 8 um stacks, c2, c1, c0 at their own widths, and the common gate's
    bias (10 units) at the end."""
    a, d = "a" + h, "d" + h
    out = [chain(stacks(a, d + "5", "c5", 4, 8.0, "vss"), stacks(a, d + "4", "c4", 2, 8.0, "vss"),
                 stacks(a, d + "3", "c3", 1, 8.0, "vss")),
           stacks(a, d + "2", "c2", 1, 4.0), stacks(a, d + "1", "c1", 1, 2.0),
           stacks(a, d + "0", "c0", 1, 1.0)]
    if bias:
        out.append(fingers(INJ[h][1], "ig", "vss", 1, 2.0, 10.0, "n"))
    return out


def mirror(make, inner, outer):
    """Left and right of the centre line, inner half first: Q inner, I outer (I_a Q_a | Q_b
    I_b), so both cells are centred on the axis and a gradient moves them alike."""
    return make(inner + "a") + make(outer + "a"), make(inner + "b") + make(outer + "b")


def row(kind, pair, left_end=(), right_end=()):
    return (kind, pair[0] + list(left_end), pair[1] + list(right_end))


# ---- floorplan: rows from the top (datasheet section 6.2)
ROWS = [
    # gate bias resistors of the transconductors (~50 kOhm, res_high_po 0.35 x 50)
    ("r", [resistor("vjn", "gqa", 50.0)], [resistor("vjn", "gqb", 50.0)]),
    ("r", [resistor("vjn", "gia", 50.0)], [resistor("vjn", "gib", 50.0)]),
    # vcas divider, ~28 kOhm each
    ("r", [resistor("vcas", "vss", 28.0)], [resistor("vcas", "vdd", 28.0)]),
    # top sources, lvt L 2
    row("p", mirror(top_source, "Q", "I"),
        ),
    # the replica's diode (lvt W 50 L 2) split about the axis (LVS merges it), bias PMOS
    # (lvt L 1) and the start's pull-up, away from the ring
    ("p", [fingers("pd", "pd", "vdd", 2, 2.0, 12.5, "p", "lvt"),
           fingers("ig", "pg", "vdd", 8, 1.0, 8.0, "p", "lvt"), fingers("pg", "pg", "vdd", 1, 1.0, 8.0, "p", "lvt")],
          [fingers("pd", "pd", "vdd", 2, 2.0, 12.5, "p", "lvt"),
           fingers("pjm", "pjm", "vdd", 1, 1.0, 8.0, "p", "lvt"), fingers("vjn", "pjm", "vdd", 1, 1.0, 1.0, "p", "lvt"),
           fingers("st", "vss", "vdd", 1, 4.0, 0.42, "p"), fingers("stb", "st", "vdd", 1, 0.15, 0.84, "p")]),
    # the core: four half cells in ~20 um, ring nets only here
    row("p", mirror(p_core, "Q", "I")),
    row("n", mirror(n_core, "Q", "I"),
        [fingers("stb", "st", "vss", 1, 0.15, 0.42, "n")],
        [fingers("vjn", "vjn", "vss", 1, 0.15, 0.5, "n")]),
    # bottom rails: cascodes and injection; the replica's cascode at the left end
    row("n", mirror(rail, "Q", "I"), [fingers("pd", "vcas", "aR", 1, 0.15, 10.0, "n")]),
    # coded units of the four halves
    row("n", mirror(units_hi, "Q", "I")),
    row("n", mirror(units_lo, "Q", "I")),
    # the replica's units, the units' gate diode and the bias mirrors (L 2)
    ("n", units_hi("R") + [fingers("ig", "ig", "vss", 6, 2.0, 8.0, "n")],
          units_lo("R", bias=False) + [fingers("iring", "iring", "vss", 1, 2.0, 3.0, "n"),
           fingers("pg", "iring", "vss", 1, 2.0, 6.0, "n"), fingers("st", "ig", "vss", 1, 2.0, 4.0, "n"),
           fingers("pjm", "ig", "vss", 1, 2.0, 8.0, "n")]),
]

# MIMs (name, top plate, bottom plate, size, x); top plates on injp, injn or vss. Above each
# half its own pair, mirrored (Ia's transconductor coupling on injp mirrors Ib's on injn, Qa's
# common gate on injn mirrors Qb's on injp); plates 6 um apart.
MIMS = [("XCgqa", "vss", "gqa", 4.0, -10.0), ("XChqa", "injn", "shqa", 3.5, -16.0),
        ("XCgia", "injp", "gia", 4.0, -22.0), ("XChia", "vss", "shia", 3.5, -28.0),
        ("XCgqb", "vss", "gqb", 4.0, 10.0), ("XChqb", "injp", "shqb", 3.5, 16.0),
        ("XCgib", "injn", "gib", 4.0, 22.0), ("XChib", "vss", "shib", 3.5, 28.0)]
YMIM = 6.8      # MIM centres above the row stack's top
PORTS = "vdd vss iring c0 c1 c2 c3 c4 c5 c6 injp injn i ib q qb".split()
RING = ["i", "q", "ib", "qb"]
# ring node columns: mirrored pairs (i, ib) and (q, qb) over the core, 3 um apart
COLS = {"q": -1.6, "qb": 1.6, "i": -4.6, "ib": 4.6}

# ---- drawing
XC = 0.0
stubs = []      # (row, channel, net, x, y_from)
channels = {}   # (row, channel) -> (y, tracks, direction)
nwells = []     # (row, x0, y0, x1, y1)


def xmap(side, u0, u1):
    return (XC - u1, XC - u0) if side < 0 else (XC + u0, XC + u1)


def gate_len(tok):
    return tok[1] if isinstance(tok, tuple) else 0.0


def strip_width(st):
    if st["kind"] == "r":
        return st["l"] + 2 * HEAD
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
            # diode (or a gate on its own source): gate to the next contact in li, no track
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
            if tok in RING:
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
    return x0, x1


def draw_res(st, side, u, yb, row):
    """high_po, 0.35 wide, its body between two contact heads, laid along x."""
    x0, x1 = xmap(side, u, u + strip_width(st))
    yc = yb + 0.175
    rect(POLY, x0, yc - 0.175, x1, yc + 0.175)
    rect(RPOLY, x0 + HEAD, yc - 0.175, x1 - HEAD, yc + 0.175)
    rect(NPC, x0 - 0.095, yc - 0.27, x1 + 0.095, yc + 0.27)
    rect(RPM, x0 - 0.2, yc - 0.635, x1 + 0.2, yc + 0.635)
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


RESGAP = 1.3    # rpm 0.84 apart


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
        u = gap(end_len(strips[0], False), end_len(strips[0], False), False) / 2
        u = (RESGAP + 0.4) / 2 if strips[0]["kind"] == "r" else u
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
        nwells.append((r, min(xa, tx0) - 0.4, ytap - 0.3, max(xb, tx1) + 0.4, yb + wmax + 0.3))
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
    nwells.clear()
    ybase = 0.0
    for r in reversed(range(len(ROWS))):
        kind, left, right = ROWS[r]
        ybase = draw_row(r, kind, left, right, ybase, counts.get((r, "g"), 1), counts.get((r, "sd"), 1))
    # adjacent PMOS rows share one n-well (no well spacing between them)
    groups = []
    for w in sorted(nwells):
        if groups and groups[-1][-1][0] == w[0] - 1:
            groups[-1].append(w)
        else:
            groups.append([w])
    for g in groups:
        rect(NWELL, min(w[1] for w in g), min(w[2] for w in g), max(w[3] for w in g), max(w[4] for w in g))
    return ybase


# ---- pass 1: x of every stub
DRY = True
place({})
ends = {}       # (row, channel, net) -> [x0, x1]
for r, ch, net, x, _ in stubs:
    e = ends.setdefault((r, ch, net), [x, x])
    e[0], e[1] = min(e[0], x), max(e[1], x)


def index(r, ch):
    return 2 * r + (0 if ch == "sd" else 1)


# ---- spines: met3 columns joining a net's tracks
# Fixed: the ring columns over the core, each MIM's bottom plate 1 um inside its centre and
# the vss-plate columns 1 um outside it, vss and vdd at the block's edges and vdd on the axis.
fixed = {net: [x] for net, x in COLS.items()}
for name, tnet, bnet, size, xm in MIMS:
    s = 1 if xm > 0 else -1
    fixed[bnet] = [xm - s * 1.0]
span = max(abs(x) for x0x1 in ends.values() for x in x0x1) + 1.0
VSS_MIM = [m[4] + (1 if m[4] > 0 else -1) * 1.0 for m in MIMS if m[1] == "vss"]
fixed["vss"] = VSS_MIM + [-span, span]
fixed["vdd"] = [-span - 0.8, span + 0.8, 0.0]
TOP = {m[2] for m in MIMS} | {"vss"}
nets_ch = {}
for r, ch, net in ends:
    nets_ch.setdefault(net, []).append((r, ch))
spines = []     # [net, x, first index, last index, attached (row, channel) keys]


def free(x, c0, c1):
    """Other columns keep 3 um from a ring column."""
    return all(abs(x - sp[1]) >= (3.0 if sp[0] in RING else SPINE + 0.4)
               or c1 + 2 <= sp[2] or c0 - 2 >= sp[3] for sp in spines)


for net in sorted(nets_ch, key=lambda n: (n not in fixed, n)):
    keys = nets_ch[net]
    if len(keys) < 2 and net not in PORTS and net not in fixed:
        continue
    cs = [index(*k) for k in keys]
    if net in fixed:
        xs_ = fixed[net]
    else:
        want = sum(sum(ends[k + (net,)]) / 2 for k in keys) / len(keys)
        grid = [0.4 + 0.8 * k for k in range(-400, 400)]
        xs_ = [min((g for g in grid if free(g, min(cs), max(cs))), key=lambda g: abs(g - want))]
    for x in xs_:
        spines.append([net, x, -2 if net in TOP else min(cs), max(cs), keys])
        for k in keys:
            e = ends[k + (net,)]
            e[0], e[1] = min(e[0], x), max(e[1], x)

# ---- tracks: nets share a track where they do not overlap; ring nodes keep an empty track
# to every neighbour. The ring nodes' order from the devices turns by channel, so that over the
# core's four channels each node takes each place once: equal wiring on i, ib, q and qb.
ORDERS = ["i q ib qb", "ib qb i q", "q i qb ib", "qb ib q i"]
slot = {}       # (row, channel, net) -> track
turn = 0
for key in sorted({k[:2] for k in ends}, key=lambda k: index(*k)):
    items = [(k[2], e) for k, e in ends.items() if k[:2] == key]
    first = ORDERS[turn % len(ORDERS)].split()
    turn += any(it[0] in RING for it in items)
    items.sort(key=lambda it: (first.index(it[0]) if it[0] in RING else 9, it[1][0], it[0]))
    used = []   # per track: (x0, x1, ring)

    def clash(j, x0, x1, ring, margin):
        return 0 <= j < len(used) and any(a < x1 + margin and b > x0 - margin and (ring or rr)
                                          for a, b, rr in used[j])

    for net, (x0, x1) in items:
        ring = net in RING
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
    j = slot[(r, ch, net)]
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
bottoms = {m[2]: m for m in MIMS}
for net, x, c0, c1, att in spines:
    y0 = min(track_y[k + (net,)] for k in att) - 0.3
    y1 = max(track_y[k + (net,)] for k in att) + 0.3
    if net in bottoms:
        y1 = ymim + YMIM    # up into its plate
    elif net in TOP:
        y1 = ymim - 0.4
    rect(M3, x - SPINE / 2, y0, x + SPINE / 2, y1)
    spine_of.setdefault(net, (x, y0, y1))

# ---- MIM top plates: tank straps on wide met4 (injp above, injn below), vss plates down to
# their columns
yi, yn = ymim + YMIM + 7.0, ymim - 2.6
for name, tnet, bnet, size, xm in MIMS:
    yc = ymim + YMIM
    if tnet == "injp":
        rect(M4, xm - 1.0, yc, xm + 1.0, yi)
    elif tnet == "injn":
        rect(M4, xm - 1.0, yn, xm + 1.0, yc)
    else:
        xv = xm + (1 if xm > 0 else -1) * 1.0
        yv = ymim - 0.6
        rect(M4, xv - 0.3, yv - 0.3, xv + 0.3, yc)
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

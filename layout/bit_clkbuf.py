import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import Draw, new_layout, ring, shapes, um  # noqa: E402

PAD = 0.15        # half a via landing, 0.3 um square on both metals


# LOCAL HELPERS
def via(d, x, y, lo, hi):
    """Cuts from metal lo to metal hi on 0.3 um landings, the middle ones longer for their area."""
    for m in range(lo, hi):
        d.sq("v%d" % m, x, y, 0.095)
    for m in range(lo, hi + 1):
        if lo < m < hi:
            d.box("m%d" % m, x - PAD, y - 0.25, x + PAD, y + 0.25)  # alone, so 0.15 um2
        else:
            d.sq("m%d" % m, x, y, PAD)


def wire(d, layer, points, width=0.3):
    """Straight segments between points, each running past its ends by half its width."""
    h = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        d.box(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


class Mos:
    """One transistor with its fingers strapped. face=+1 puts the gate pad and drain bar above the
    active, the sources below; face=-1 mirrors it. rail: y of the supply that the sources run to,
    else the sources are joined by a bar of their own beyond the active."""

    def __init__(self, d, kind, x, y, w, l, ng=1, face=1, rail=None):
        pc = d.pcell(kind + "mos", {"w": um(w), "l": um(l), "ng": str(ng)}, x, y, face < 0)
        strips = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes(pc, "m1")})
        poly = shapes(pc, "poly")
        ha = max(b.top for b in shapes(pc, "activ"))
        s = face

        def Y(v):
            return y + s * v

        # gate
        d.box("poly", x, Y(ha + 0.10), x + max(b.right for b in poly), Y(ha + 0.55))
        gx = x + (strips[0][0] + strips[0][1]) / 2
        d.sq("cont", gx, Y(ha + 0.40), 0.08)
        d.sq("m1", gx, Y(ha + 0.40), 0.155)
        self.g = (gx, Y(ha + 0.40))

        # drains
        dr = strips[1::2]
        for a, b in dr:
            d.box("m1", x + a, Y(ha - 0.1), x + b, Y(ha + 1.04))
        dx = x + (dr[0][0] + dr[0][1]) / 2
        d.box("m1", min(x + dr[0][0], dx - 0.155), Y(ha + 0.76), max(x + dr[-1][1], dx + 0.155), Y(ha + 1.04))
        self.d = (dx, Y(ha + 0.90))
        self.dbar = (min(x + dr[0][0], dx - 0.155), max(x + dr[-1][1], dx + 0.155), Y(ha + 0.90))

        # sources
        src = strips[0::2]
        if rail is not None:
            for a, b in src:
                d.box("m1", x + a, Y(0.1), x + b, rail)
            self.s = None
        else:
            for a, b in src:
                d.box("m1", x + a, Y(0.1), x + b, Y(-0.46))
            d.box("m1", x - 0.545, Y(-0.18), x + src[-1][1], Y(-0.46))
            self.s = (x - 0.40, Y(-0.32))
            self.sbar = (x - 0.545, x + src[-1][1], Y(-0.32))


class Load:
    """An NMOS gate capacitor with source and drain on one node: every strip runs up to a bar
    above the active, the gate bar runs below it from x1 to x2."""

    def __init__(self, d, x, y, w, l, ng, x1, x2):
        pc = d.pcell("nmos", {"w": um(w), "l": um(l), "ng": str(ng)}, x, y)
        strips = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes(pc, "m1")})
        ha = max(b.top for b in shapes(pc, "activ"))
        for a, b in strips:
            d.box("m1", x + a, y + 0.05, x + b, y + ha + 0.5)
        d.box("m1", x + strips[0][0], y + ha + 0.2, x + strips[-1][1], y + ha + 0.5)
        d.box("poly", x1, y - 0.62, x2, y - 0.10)
        self.bar = y + ha + 0.35
        self.first = x + (strips[0][0] + strips[0][1]) / 2
        self.last = x + (strips[-1][0] + strips[-1][1]) / 2
        self.gy = y - 0.39
        self.width = strips[-1][1] + 0.07


def gate_contact(d, x, y):
    d.sq("cont", x, y, 0.08)
    d.sq("m1", x, y, 0.155)
    via(d, x, y, 1, 2)


def resistor_h(d, x, y, w, l):
    """rppd turned on its side: body from x to x + l, y to y + w. Returns the M1 ends (left, right)."""
    d.pcell("rppd", {"w": um(w), "l": um(l), "b": "0"}, x + l, y, False, 1)
    return (x - 0.28, y + w / 2), (x + l + 0.28, y + w / 2)


def resistor_v(d, x, y, w, l):
    d.pcell("rppd", {"w": um(w), "l": um(l), "b": "0"}, x, y)
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


def mim(d, x, y, w, l):
    d.pcell("cmim", {"w": um(w), "l": um(l)}, x, y)


def top_plate(d, x, y, xs, ys, lo=3):
    """A MIM's top plate out on TopMetal1 to a pad at (xs, ys), down to metal lo there."""
    d.box("tm1", min(xs, x) - 0.82, min(ys, y) - 0.82, max(xs, x) + 0.82, max(ys, y) + 0.82)
    d.sq("tv1", xs, ys, 0.21)
    d.sq("m5", xs, ys, 0.31)
    via(d, xs, ys, lo, 5)


def draw(ly):
    d = Draw(ly, "bit_clkbuf")

    # CODE DECODE
    # NMOS row from y 0, PMOS row above it, gates and drains facing each other. The code lines
    # run on Metal3 between the rows, each gate on a Metal2 column from its NMOS to its PMOS.
    ring(d, 0.03, 0.03, 28.0, 4.3, "n")  # the implant reaches the cell edge
    ring(d, 0.4, 5.3, 27.6, 10.9, "p")
    d.box("psd", 1.3, 7.0, 22.4, 9.8)  # one implant over the row, no notches between widths
    YN, YP = 1.4, 9.5
    K = {"k0": 3.0, "k1": 3.6, "k2": 4.2, "k3": 5.4, "k4": 6.0}
    JOG = 4.8         # Metal1 from one stage's output to the next one's input

    def gate_column(n, p):
        via(d, *n.g, 1, 2)
        via(d, *p.g, 1, 2)
        wire(d, "m2", [n.g, p.g])

    def inverter(x, wn, wp):
        n = Mos(d, "n", x, YN, wn, 0.13, 1, 1, 0.6)
        p = Mos(d, "p", x, YP, wp, 0.13, 1, -1, 10.3)
        gate_column(n, p)
        via(d, *n.d, 1, 2)
        via(d, *p.d, 1, 2)
        wire(d, "m2", [n.d, p.d])
        return n, p

    def code_in(x, net):
        via(d, x, K[net], 2, 3)

    def link(a, b):
        """Output column a to input column b on Metal1 at the jog height."""
        via(d, a, JOG, 1, 2)
        via(d, b, JOG, 1, 2)
        wire(d, "m1", [(a, JOG), (b, JOG)], 0.3)

    # k0 to s0, k1 to s1, k2 to s2
    outputs = {}
    for x, net, out in ((1.6, "k0", "s0"), (4.6, "k1", "s1"), (7.6, "k2", "s2")):
        first, _ = inverter(x, 0.5, 1.0)
        driver, _ = inverter(x + 1.4, 1.0, 2.0)
        code_in(first.g[0], net)
        link(first.d[0], driver.g[0])
        outputs[out] = driver.d

    # NOR: t1b = not (k3 or k4), PMOS in series
    x3, x4 = 10.6, 12.1
    nor_n3 = Mos(d, "n", x3, YN, 0.5, 0.13, 1, 1, 0.6)
    nor_n4 = Mos(d, "n", x4, YN, 0.5, 0.13, 1, 1, 0.6)
    nor_p3 = Mos(d, "p", x3, YP, 2.0, 0.13, 1, -1, 10.3)
    nor_p4 = Mos(d, "p", x4, YP, 2.0, 0.13, 1, -1)
    gate_column(nor_n3, nor_p3)
    gate_column(nor_n4, nor_p4)
    code_in(nor_n3.g[0], "k3")
    code_in(nor_n4.g[0], "k4")
    via(d, *nor_p3.d, 1, 2)
    via(d, *nor_p4.s, 1, 2)
    wire(d, "m2", [nor_p3.d, (nor_p3.d[0], nor_p4.s[1]), nor_p4.s])
    for dev in (nor_n3, nor_n4, nor_p4):
        via(d, *dev.d, 1, 2)
    wire(d, "m2", [nor_n3.d, (nor_n3.d[0], JOG)])
    wire(d, "m2", [nor_n4.d, nor_p4.d])
    driver, _ = inverter(x3 + 3.0, 1.0, 2.0)
    link(nor_n3.d[0], driver.g[0])
    via(d, nor_n4.d[0], JOG, 1, 2)
    outputs["t1"] = driver.d

    # NAND: t3b = not (k3 and k4), NMOS in series
    x3, x4 = 15.2, 16.7
    nand_n3 = Mos(d, "n", x3, YN, 1.0, 0.13, 1, 1)
    nand_n4 = Mos(d, "n", x4, YN, 1.0, 0.13, 1, 1, 0.6)
    nand_p3 = Mos(d, "p", x3, YP, 1.0, 0.13, 1, -1, 10.3)
    nand_p4 = Mos(d, "p", x4, YP, 1.0, 0.13, 1, -1, 10.3)
    gate_column(nand_n3, nand_p3)
    gate_column(nand_n4, nand_p4)
    code_in(nand_n3.g[0], "k3")
    code_in(nand_n4.g[0], "k4")
    via(d, *nand_n4.d, 1, 2)
    via(d, *nand_n3.s, 1, 2)
    wire(d, "m2", [nand_n4.d, (nand_n4.d[0], nand_n3.s[1]), nand_n3.s])
    for dev in (nand_n3, nand_p3, nand_p4):
        via(d, *dev.d, 1, 2)
    wire(d, "m2", [nand_n3.d, nand_p3.d])
    wire(d, "m2", [nand_p4.d, (nand_p4.d[0], JOG)])
    driver, _ = inverter(x3 + 3.0, 1.0, 2.0)
    link(nand_n3.d[0], driver.g[0])
    via(d, nand_p4.d[0], JOG, 1, 2)
    outputs["t3"] = driver.d

    # k4 to t2
    first, _ = inverter(19.8, 0.5, 1.0)
    driver, _ = inverter(21.2, 1.0, 2.0)
    code_in(first.g[0], "k4")
    link(first.d[0], driver.g[0])
    outputs["t2"] = driver.d

    for net, y in K.items():
        end = {"k0": 1.75, "k1": 4.75, "k2": 7.75, "k3": 17.2, "k4": 19.95}[net]
        wire(d, "m3", [(0.15, y), (end, y)])
        d.pin("m3", 0.0, y - 0.1, 0.6, y + 0.1, net)

    # DESKEW LOADS
    # Stage A's loads under the input stage, stage B's beside them, one row for each gate line:
    # the p load from the left edge of its block, the m load to the right edge, one poly gate bar
    # under both. ap, am, cp and cm are Metal2 rails on the blocks' outer edges. t3 has a contact
    # in each block (t3 and t3b).
    ring(d, 0.03, 12.0, 28.0, 26.3, "n")
    a_left, a_right = 1.6, 12.22
    b_left, b_right = 15.0, 25.62
    rows_a = [("s0", 0.24, 1, 13.4), ("s1", 0.53, 1, 15.0), ("s2", 1.06, 1, 16.83),
              ("t1", 2.13, 2, 19.19), ("t3", 1.54, 2, 21.555)]
    rows_b = [("t3", 0.64, 1, 13.4), ("t2", 2.34, 2, 15.34)]
    contact = {"s0": outputs["s0"][0], "s1": outputs["s1"][0], "s2": outputs["s2"][0],
               "t1": 5.2, "t3": 8.2, "t3b": 17.5, "t2": 23.0}
    gates = {}
    rails = {"ap": [], "am": [], "cp": [], "cm": []}
    for rows, left, right, p, m, suffix in ((rows_a, a_left, a_right, "ap", "am", ""),
                                             (rows_b, b_left, b_right, "cp", "cm", "b")):
        for net, w, ng, y in rows:
            lp = Load(d, left, y, w, 2.0, ng, left, right)
            lm = Load(d, right - lp.width, y, w, 2.0, ng, left, right)
            rails[p].append((lp.first, lp.bar))
            rails[m].append((lm.last, lm.bar))
            key = net + suffix if net == "t3" else net
            gate_contact(d, contact[key], lp.gy)
            gates[key] = (contact[key], lp.gy)

    # decode outputs up to their gate lines, two Metal3 jog levels under the loads
    LEVEL = (11.45, 12.15)
    for net in ("s0", "s1", "s2"):
        wire(d, "m2", [outputs[net], gates[net]])
    for net, dest, level in (("t1", ["t1"], 0), ("t2", ["t2"], 0), ("t3", ["t3", "t3b"], 1)):
        x0, y0 = outputs[net]
        yl = LEVEL[level]
        wire(d, "m2", [(x0, y0), (x0, yl)])
        via(d, x0, yl, 2, 3)
        xs = [gates[k][0] for k in dest]
        wire(d, "m3", [(min(xs + [x0]), yl), (max(xs + [x0]), yl)])
        for k in dest:
            via(d, gates[k][0], yl, 2, 3)
            wire(d, "m2", [(gates[k][0], yl), gates[k]])

    # LOAD RESISTORS
    # On their sides above the loads, the signal end on the block's rail, the other end up to
    # the ring.
    YR = 23.4
    for net, x_sig, side in (("ap", 1.75, "l"), ("am", 12.07, "r"), ("cp", 15.15, "l"), ("cm", 25.47, "r")):
        x = x_sig + 0.28 if side == "l" else x_sig - 0.28 - 3.6
        left_end, right_end = resistor_h(d, x, YR, 1.0, 3.6)
        sig, gnd = (left_end, right_end) if side == "l" else (right_end, left_end)
        d.box("m1", gnd[0] - 0.15, gnd[1] - 0.45, gnd[0] + 0.15, 25.8)
        via(d, sig[0], sig[1], 1, 2)
    for net in rails:
        for x, y in rails[net]:
            via(d, x, y, 1, 2)
        rails[net] = (rails[net][0][0], min(y for _, y in rails[net]))

    # BIAS
    # XMbn between the load blocks, its drain straight up to pb on the tails' gate line, and vbn
    # in on Metal3 from the left edge.
    bn = Mos(d, "n", 12.7, 13.4, 8.0, 1.0, 1, 1, 12.6)
    via(d, *bn.g, 1, 3)
    wire(d, "m3", [(0.15, bn.g[1]), bn.g])
    d.pin("m3", 0.0, bn.g[1] - 0.15, 0.6, bn.g[1] + 0.15, "vbn")
    via(d, *bn.d, 1, 2)

    # CML STAGES
    # Input pair at the left edge, its tail, the local diode, stage B's tail and pair. The tails
    # face up, with pb on Metal2 along their gates; the pairs face down, their sources joined to
    # the tail's drain bar beyond the active.
    ring(d, 0.4, 28.2, 27.6, 39.6, "p")
    YT, YPAIR = 29.6, 38.18
    in_b = Mos(d, "p", 1.8, YPAIR, 8.0, 0.13, 2, -1)
    in_a = Mos(d, "p", 3.9, YPAIR, 8.0, 0.13, 2, -1)
    in_t = Mos(d, "p", 6.2, YT, 32.0, 0.5, 4, 1, 28.8)
    bp = Mos(d, "p", 11.0, YT, 8.0, 0.5, 1, 1, 28.8)
    sb_t = Mos(d, "p", 12.9, YT, 64.0, 0.5, 8, 1, 28.8)
    sb_b = Mos(d, "p", 21.8, YPAIR, 12.0, 0.13, 2, -1)
    sb_a = Mos(d, "p", 23.9, YPAIR, 12.0, 0.13, 2, -1)
    ys = in_t.dbar[2]
    d.box("m1", in_b.sbar[0], ys - 0.14, in_t.dbar[0] + 0.1, ys + 0.14)
    d.box("m1", sb_t.dbar[1] - 0.1, ys - 0.14, sb_a.sbar[1], ys + 0.14)
    d.box("m1", bp.g[0] - 0.155, bp.g[1] - 0.155, bp.dbar[1], ys + 0.14)
    for dev in (in_t, bp, sb_t):
        via(d, *dev.g, 1, 2)
    wire(d, "m2", [in_t.g, (bn.d[0], sb_t.g[1])])
    wire(d, "m2", [bn.d, (bn.d[0], sb_t.g[1])])

    # inputs from the left edge
    via(d, *in_b.g, 1, 2)
    wire(d, "m2", [(0.15, in_b.g[1]), in_b.g])
    d.pin("m2", 0.0, in_b.g[1] - 0.15, 0.6, in_b.g[1] + 0.15, "an")
    via(d, *in_a.g, 1, 2)
    wire(d, "m2", [in_a.g, (in_a.g[0], 34.7)])
    via(d, in_a.g[0], 34.7, 2, 3)
    wire(d, "m3", [(0.15, 34.7), (in_a.g[0], 34.7)])
    d.pin("m3", 0.0, 34.55, 0.6, 34.85, "ip")

    # ap and am across the channel, cp and cm out to the coupling capacitor pads
    Y = {"ap": 26.9, "am": 27.6, "cp": 23.5, "cm": 24.3}
    pads = {"cp": (40.0, 23.5), "cm": (55.0, 24.3)}
    for net, drain, gate in (("ap", in_b, sb_a), ("am", in_a, sb_b), ("cp", sb_b, None), ("cm", sb_a, None)):
        y = Y[net]
        xr, lo = rails[net]
        wire(d, "m2", [(xr, lo), (xr, max(y, YR + 0.5))])
        via(d, xr, y, 2, 3)
        via(d, *drain.d, 1, 2)
        wire(d, "m2", [drain.d, (drain.d[0], y)])
        via(d, drain.d[0], y, 2, 3)
        xs = [xr, drain.d[0]]
        if gate is not None:
            via(d, *gate.g, 1, 2)
            wire(d, "m2", [gate.g, (gate.g[0], y)])
            via(d, gate.g[0], y, 2, 3)
            xs.append(gate.g[0])
        else:
            xs.append(pads[net][0])
        wire(d, "m3", [(min(xs), y), (max(xs), y)])

    # CMOS CONVERSION
    # Output inverters next to the clock columns at x = 31, the hold latch and the replica; xp,
    # xm, vm, ck and ckb on Metal3 between the rows.
    ring(d, 32.0, 0.03, 58.4, 8.0, "n")
    ring(d, 32.4, 9.0, 58.0, 22.6, "p")
    d.box("psd", 33.1, 11.8, 43.0, 21.5)
    T = {"ck": 7.6, "ckb": 8.3, "vm": 9.0, "xm": 9.7, "xp": 10.4}
    stages = [(33.4, 9.0, 18.0, 2, "xp", "ckb"), (35.6, 9.0, 18.0, 2, "xm", "ck"),
              (37.8, 0.3, 0.6, 1, "ck", "ckb"), (39.5, 0.3, 0.6, 1, "ckb", "ck"),
              (41.2, 3.0, 5.5, 1, "vm", "vm")]
    ends = {k: [] for k in T}
    for x, wn, wp, ng, a, y in stages:
        n = Mos(d, "n", x, 1.4, wn, 0.13, ng, 1, 0.6)
        p = Mos(d, "p", x, 21.2, wp, 0.13, ng, -1, 22.0)
        for u, v in ((n.g, p.g), (n.d, p.d)):
            via(d, *u, 1, 2)
            via(d, *v, 1, 2)
            wire(d, "m2", [u, v])
        via(d, n.g[0], T[a], 2, 3)
        via(d, n.d[0], T[y], 2, 3)
        ends[a].append(n.g[0])
        ends[y].append(n.d[0])

    # vm capacitor and bias resistors
    mim(d, 51.8, 0.8, 6.0, 6.0)
    via(d, 58.1, 3.0, 1, 5)
    top_plate(d, 55.0, 6.0, 55.0, T["vm"])
    ends["vm"].append(55.0)
    xp_end, vm_p = resistor_v(d, 59.4, 1.0, 0.5, 20.0)[::-1]
    xm_end, vm_m = resistor_v(d, 60.8, 1.0, 0.5, 20.0)[::-1]
    d.box("m1", vm_p[0] - 0.23, vm_p[1] - 0.15, vm_m[0] + 0.23, vm_p[1] + 0.15)
    via(d, 60.35, vm_p[1], 1, 2)
    wire(d, "m2", [(60.35, vm_p[1]), (60.35, T["vm"])])
    via(d, 60.35, T["vm"], 2, 3)
    ends["vm"].append(60.35)

    # coupling capacitors over the conversion, top plates to the pads below them
    mim(d, 33.0, 26.4, 13.0, 13.0)
    mim(d, 48.4, 26.4, 13.0, 13.0)
    top_plate(d, 40.0, 27.0, *pads["cp"])
    top_plate(d, 55.0, 27.0, *pads["cm"])

    # xp and xm: bottom plates down to the inverters and out to the bias resistors
    for x in (34.0, 45.5, 49.0, 61.05):
        via(d, x, 26.1, 4, 5)
    wire(d, "m4", [(34.0, 26.1), (34.0, T["xp"])])
    via(d, 34.0, T["xp"], 3, 4)
    ends["xp"].append(34.0)
    wire(d, "m4", [(49.0, 26.1), (49.0, T["xm"])])
    via(d, 49.0, T["xm"], 3, 4)
    ends["xm"].append(49.0)
    wire(d, "m4", [(45.5, 26.1), (45.5, 23.0)])
    via(d, 45.5, 23.0, 3, 4)
    wire(d, "m3", [(45.5, 23.0), (xp_end[0], 23.0)])
    via(d, xp_end[0], 23.0, 2, 3)
    wire(d, "m2", [(xp_end[0], 23.0), xp_end])
    via(d, *xp_end, 1, 2)
    wire(d, "m4", [(61.05, 26.1), xm_end])
    via(d, *xm_end, 1, 4)

    # clock outputs: ck up to the top edge, ckb down to the bottom edge, both at x = 31
    ends["ck"].append(31.8)
    ends["ckb"].append(31.0)
    for net, xs in ends.items():
        wire(d, "m3", [(min(xs), T[net]), (max(xs), T[net])])
    via(d, 31.8, T["ck"], 3, 4)
    wire(d, "m4", [(31.8, T["ck"]), (31.0, T["ck"]), (31.0, 39.1)])
    via(d, 31.0, 39.1, 3, 4)
    d.pin("m3", 30.7, 38.8, 31.3, 40.0, "ck")
    wire(d, "m3", [(31.0, T["ckb"]), (31.0, 1.2)])
    d.pin("m3", 30.7, 0.0, 31.3, 1.2, "ckb")

    # tail bias capacitor over stage B's tail, bottom plate on the ring's top edge
    mim(d, 13.0, 31.0, 8.0, 8.0)
    via(d, 17.0, 39.3, 1, 5)
    top_plate(d, 17.0, 35.0, 9.5, 34.4, 2)
    wire(d, "m2", [(9.5, 34.4), (9.5, sb_t.g[1])])

    # SUPPLIES
    for y in (2.0, 19.0):
        via(d, 0.3, y, 1, 2)
    d.pin("m2", 0.0, 0.0, 0.6, 26.3, "vss")
    d.box("m1", 28.0, 0.0, 32.0, 0.6)
    for y in (8.0, 29.5):
        via(d, 27.3, y, 1, 2)
    d.box("m2", 27.0, 5.3, 27.6, 39.6)
    for y in (29.0, 31.0):
        via(d, 0.7, y, 1, 2)
    d.box("m2", 0.0, 28.5, 0.85, 33.0)
    d.pin("m2", 0.0, 28.5, 0.6, 33.0, "vdd")
    via(d, 32.7, 22.3, 1, 2)
    wire(d, "m2", [(27.3, 28.5), (32.7, 28.5), (32.7, 22.3)], 0.6)
    return d


def main():
    ly = new_layout()
    d = draw(ly)
    out = os.path.join(os.getcwd(), "build", "layout")
    os.makedirs(out, exist_ok=True)
    d.cell.write(os.path.join(out, "bit_clkbuf.gds"))
    box = d.cell.dbbox()
    print("bit_clkbuf: %.2f x %.2f um, %.0f um2" % (box.width(), box.height(), box.width() * box.height()))


if __name__ == "__main__":
    main()

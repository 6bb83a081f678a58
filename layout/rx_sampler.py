import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import RING, Draw, new_layout, ring, shapes, um  # noqa: E402

XC = 31.0          # axis of the pre-amp and latch, and the ck pin
PAD = 0.15         # half a via landing
TOP_PITCH = 0.55   # trim channel tracks
LEG_L = 0.40       # trim legs

# RINGS AND ROWS (y)
Y_LT = 1.5         # latch tail and the small NMOS, bottom of the active
Y_NA = 6.6         # cross pair, bottom of the active
Y_B1 = 11.0        # NMOS ring, top edge
TRACKS = (11.5, 12.2, 12.75, 13.3, 13.85, 14.4, 14.95, 15.6)   # latch channel, 0.2 wide
Y_B2 = 15.05       # PMOS ring, bottom edge
Y_P = 17.15        # PMOS row, gate side of the active
Y_B3 = 23.25       # edge shared by the two PMOS rings
Y_LEG = 24.75      # trim legs, source side of the active
Y_XBAR = 26.03     # trim legs, bottom of the drain bar
Y_B3T = 27.25      # trim ring, top edge
TOP0 = 28.35       # first track of the trim channel
Y_TIE = 19.35      # the tail device's gate to vss, on Metal5


class Cell(Draw):
    def via(self, n, x, y):
        """One cut from metal n to metal n + 1, with a landing on both."""
        self.sq("v%d" % n, x, y, 0.095)
        self.sq("m%d" % n, x, y, PAD)
        self.sq("m%d" % (n + 1), x, y, PAD)

    def cut(self, n, x, y):
        """A cut where a vertical wire ends on a track: both wires are its landings."""
        self.sq("v%d" % n, x, y, 0.095)

    def stack(self, x, y, lo, hi):
        for n in range(lo, hi):
            self.via(n, x, y)
            if n > lo:
                self.box("m%d" % n, x - PAD, y - 0.25, x + PAD, y + 0.25)

    def hwire(self, metal, y, x1, x2):
        self.box(metal, min(x1, x2) - PAD, y - 0.1, max(x1, x2) + PAD, y + 0.1)

    def vwire(self, metal, x, y1, y2):
        self.box(metal, x - 0.1, min(y1, y2) - PAD, x + 0.1, max(y1, y2) + PAD)


class Mos:
    """One PCell with its own straps: a poly bar and gate landing on the gate side, the drains
    to a bar beyond it, the sources the other way. up: the gate side faces +y."""

    def __init__(self, d, kind, w, l, ng, x, y, up=True):
        self.d, self.s = d, (1 if up else -1)
        pc = d.pcell(kind, {"w": um(w), "l": um(l), "ng": str(ng)}, x, y, not up)
        s = self.s
        self.x, self.y, self.ng = x, y, ng
        height = max(b.top for b in shapes(pc, "activ"))
        self.top = y + s * height
        self.cx = sorted({round(x + (b.left + b.right) / 2, 3) for b in shapes(pc, "m1")})
        poly = shapes(pc, "poly")
        self.right = x + max(b.right for b in shapes(pc, "activ"))
        d.box("poly", x, self.top + s * 0.08, x + max(b.right for b in poly), self.top + s * 0.60)
        self.gate = (self.cx[0], self.top + s * 0.35)
        d.sq("cont", self.gate[0], self.gate[1], 0.08)
        d.sq("m1", self.gate[0], self.gate[1], PAD)
        drains = self.cx[1::2]
        for c in drains:
            d.box("m1", c - 0.08, self.top - s * 0.1, c + 0.08, self.top + s * 0.99)
        d.box("m1", drains[0] - PAD, self.top + s * 0.70, drains[-1] + PAD, self.top + s * 0.99)
        self.drain = (drains[0], self.top + s * 0.845)
        self.sources = self.cx[0::2]

    def source_to(self, y, strips=None):
        """Source strips out to y (a rail, a ring or a bar)."""
        for c in strips if strips is not None else self.sources:
            self.d.box("m1", c - 0.08, self.y + self.s * 0.1, c + 0.08, y)


def track(i):
    return TRACKS[i]


def top_track(i):
    return TOP0 + i * TOP_PITCH


def draw(ly):
    d = Cell(ly, "rx_sampler")
    nets = {}

    def pin(net, point, layer):
        """A terminal on the device's Metal1 landing, taken up to the metal of its wiring."""
        x, y = point
        if net == "oa" and layer == "m4":
            layer = "m3"    # oa has the top track, so nothing lies between
        d.stack(x, y, 1, {"m2": 2, "m3": 3, "m4": 4}[layer])
        nets.setdefault(net, []).append((x, y, layer))

    # SELECTS
    # Bit k: inverter a (t -> sela) at x0, inverter b (sela -> selb) at x0 + 1.6, NMOS in the
    # latch ring and PMOS in the pre-amp ring, both facing the latch channel. Each select line
    # rises on Metal4 beside its inverter to the trim channel.
    select_up = {}
    for k in range(6):
        x0 = 1.4 + 3.2 * k
        for dx, gate, out in ((0.0, "t%d" % k, "sela%d" % k), (1.6, "sela%d" % k, "selb%d" % k)):
            n = Mos(d, "nmos", 0.3, 0.13, 1, x0 + dx, Y_NA + 2.7)
            n.source_to(0.4)
            p = Mos(d, "pmos", 0.6, 0.13, 1, x0 + dx, Y_P + 0.6, up=False)
            p.source_to(Y_B3 + 0.05)
            pin(gate, n.gate, "m2")
            pin(out, n.drain, "m2")
            pin(gate, p.gate, "m4")
            pin(out, p.drain, "m4")
        select_up["sela%d" % k] = x0 + 1.2
        select_up["selb%d" % k] = x0 + 2.8
    d.box("psd", 1.4 - 0.18, Y_P - 0.3, 1.4 + 3.2 * 5 + 2.41 + 0.18, Y_P + 0.9)

    # LATCH TAIL
    # Gate on the ring side so that ck arrives from the pin below; the outer strips are lt and
    # meet the cross pair's sources on one bar.
    x = XC - 0.66
    d.pcell("nmos", {"w": "8u", "l": "0.13u", "ng": "2"}, x, Y_LT)
    d.box("poly", x, Y_LT - 0.08, x + 0.98, Y_LT - 0.60)
    ck_gate = (x + 0.15, Y_LT - 0.34)
    d.sq("cont", ck_gate[0], ck_gate[1], 0.08)
    d.sq("m1", ck_gate[0], ck_gate[1], PAD)
    d.box("m1", XC - 0.08, Y_LT + 0.1, XC + 0.08, 0.4)
    for c in (x + 0.15, x + 1.17):
        d.box("m1", c - 0.08, Y_LT + 3.9, c + 0.08, Y_NA - 0.55)

    # CROSS PAIR
    # na nb nb na, one finger each, so that oa and ob have the same drain area
    cross = []
    for i, name in enumerate("abba"):
        m = Mos(d, "nmos", 3.0, 0.2, 1, XC - 2.24 + 1.2 * i, Y_NA)
        m.source_to(Y_NA - 0.55)
        own, other = ("oa", "ob") if name == "a" else ("ob", "oa")
        if i != 2:
            pin(own, m.drain, "m2")
        if i == 0:
            pin(other, m.gate, "m2")
        cross.append(m)

    # na's drain on the left and nb's drain on the right each meet the gate beside them on
    # Metal1. The two nb gates share a poly bar and the two nb drains meet over the middle, so
    # oa and ob each come up twice.
    for drain, gate in ((cross[0], cross[1]), (cross[2], cross[3])):
        d.box("m1", drain.drain[0] - PAD, drain.top + 0.70, gate.gate[0] + PAD, drain.top + 0.99)
        d.box("m1", gate.gate[0] - PAD, gate.gate[1] - PAD, gate.gate[0] + PAD, drain.top + 0.99)
    d.box("m1", cross[1].drain[0] - PAD, cross[1].top + 0.70, cross[2].drain[0] + PAD,
          cross[1].top + 0.99)
    d.box("poly", cross[1].x, cross[1].top + 0.08, cross[2].right, cross[1].top + 0.60)
    d.box("m1", cross[0].sources[0] - 0.08, Y_NA - 0.70, cross[-1].sources[0] + 0.08, Y_NA - 0.41)

    # LATCH ROW, NMOS
    # Outward from the axis: reset device, keeper, the SR latch's inverter and its pull-down.
    # Their tops line up with the cross pair's, so that every stub to the channel is short.
    def nmos_row(x, step, specs):
        for w, gate, drain in specs:
            m = Mos(d, "nmos", w, 0.13, 1, x, Y_NA + 3.0 - w)
            m.source_to(0.4)
            if gate:
                pin(gate, m.gate, "m2")
            pin(drain, m.drain, "m2")
            x += step * (0.81 + 0.4)
            yield m

    list(nmos_row(XC - 2.24 - 0.4 - 0.81, -1, [(2.4, "ckb", "xa"), (0.3, "qb", "q"),
                                             (0.8, "oa", "sa"), (2.0, "sa", "q")]))
    *_, ckn = nmos_row(XC + 2.24 + 0.4, 1, [(2.4, "ckb", "xb"), (0.3, "q", "qb"), (0.8, "ob", "sb"),
                                           (2.0, "sb", "qb"), (1.5, None, "ckb")])

    # INPUT PAIR
    # A B B A, 5 um fingers, sources up to the tail bar, gates out on Metal5 to the right edge.
    pair = []
    x = XC - 2.055
    for name in "abba":
        m = Mos(d, "pmos", 5.0, 0.13, 1, x, Y_P + 5.0, up=False)
        m.source_to(Y_B3 - 0.70)
        pin("xa" if name == "a" else "xb", m.drain, "m4")
        d.stack(m.gate[0], m.gate[1], 1, 4)
        d.box("m4", m.gate[0] - PAD, m.gate[1] - 0.25, m.gate[0] + PAD, m.gate[1] + 0.25)
        pair.append(m)
        x += 1.1
    d.box("m1", pair[0].sources[0] - 0.08, Y_B3 - 0.705, pair[-1].sources[0] + 0.08, Y_B3 - 0.405)

    # LATCH ROW, PMOS
    # Outward from the pair: the cross-coupled restore device, the load, a free column for
    # xa or xb, then the SR latch devices that the same side's latch node drives.
    def pmos_row(x, step, specs):
        for w, ng, gate, drain, gap in specs:
            width = 0.3 + 0.51 * ng
            if step < 0:
                x -= width
            m = Mos(d, "pmos", w, 0.13, ng, x, Y_P + w / ng, up=False)
            if gate == "vss":
                m.source_to(Y_B3 - 0.40, m.cx[:1])
                m.source_to(Y_B3 + 0.05, m.cx[1:])
                d.stack(m.gate[0], m.gate[1], 1, 4)
            else:
                m.source_to(Y_B3 + 0.05)
                if gate:
                    pin(gate, m.gate, "m4")
                if drain:
                    pin(drain, m.drain, "m4")
            x += step * gap + (width if step > 0 else 0)
            yield m

    left = list(pmos_row(XC - 2.055 - 0.4, -1, [
        (0.6, 1, "ob", None, 0.4), (6.0, 2, "xa", "oa", 0.9), (0.3, 1, "qb", "q", 0.4),
        (3.0, 1, "oa", "qb", 0.4), (2.4, 1, None, "sa", 0.4)]))
    right = list(pmos_row(XC + 2.055 + 0.4, 1, [
        (0.6, 1, "oa", None, 0.4), (6.0, 2, "xb", "ob", 0.9), (3.0, 1, "ob", "q", 0.4),
        (2.4, 1, None, "sb", 0.4), (0.3, 1, "q", "qb", 0.4), (3.5, 1, "vss", "tail", 0.4),
        (3.0, 1, "ck", "ckb", 0.4)]))
    ckp, tail = right[-1], right[5]

    # The restore device's drain meets the load's on Metal1, and the two SR latch devices on
    # one latch node share a poly bar, so each latch node comes down from this row three times.
    for restore, load in ((left[0], left[1]), (right[0], right[1])):
        xs = (restore.drain[0], load.drain[0])
        d.box("m1", min(xs) - 0.08, Y_P - 0.99, max(xs) + 0.08, Y_P - 0.70)
    for a, b in ((left[4], left[3]), (right[2], right[3])):
        d.box("poly", a.x, Y_P - 0.60, b.right, Y_P - 0.08)
    x_xa = left[1].x - 0.45
    x_xb = right[1].right + 0.45
    # one implant over the row, as the PCells' own leave slivers between devices
    d.box("psd", left[-1].x - 0.18, Y_P - 0.3, ckp.right + 0.18, Y_P + 5.3)

    # TAIL
    # The tail device joins the pair's tail bar on Metal2, over the restore device and the load.
    y_bar = Y_B3 - 0.555
    d.via(1, tail.cx[0], y_bar)
    d.via(1, pair[-1].sources[0], y_bar)
    d.hwire("m2", y_bar, pair[-1].sources[0], tail.cx[0])
    d.via(1, XC, y_bar)
    d.via(1, XC, Y_LEG - 0.355)
    d.vwire("m2", XC, y_bar, Y_LEG - 0.355)

    # TRIM LEGS
    # One row, the xa legs left of the axis and the xb legs right of it, the large bits
    # outermost. Bits 2 to 5 are 0.6 um units (pairs of them for bits 3 to 5), so that they
    # stay in ratio. Sources down to the tail bar; drains up to one Metal1 bar a side, which
    # Metal4 from the latch channel meets.
    legs = [("gad", 0.15, 1), ("0", 0.15, 1), ("1", 0.3, 1), ("2", 0.6, 1), ("3", 1.2, 2),
            ("4", 1.2, 2), ("4", 1.2, 2), ("5", 1.2, 2), ("5", 1.2, 2), ("5", 1.2, 2),
            ("5", 1.2, 2)]
    leg_sources = []
    for side, step, x_up in (("a", -1, x_xa), ("b", 1, x_xb)):
        x = XC + step * 0.3
        drains = []
        for bit, w, ng in legs:
            width = 0.3 + 0.83 * ng + (0.06 if w < 0.3 else 0)
            if step < 0:
                x -= width
            m = Mos(d, "pmos", w, LEG_L, ng, x, Y_LEG)
            m.source_to(Y_LEG - 0.5)
            leg_sources += m.sources
            drains.append(m.drain[0])
            d.box("m1", m.drain[0] - 0.08, m.drain[1], m.drain[0] + 0.08, Y_XBAR + 0.31)
            if bit == "gad" and side == "a":
                d.stack(m.gate[0], m.gate[1], 1, 2)
                d.vwire("m2", m.gate[0], m.gate[1], Y_B3T + 0.3)
                d.via(1, m.gate[0], Y_B3T + 0.3)
            elif bit == "gad":
                pin("vss", m.gate, "m2")
            else:
                pin("sel%s%s" % (side, bit), m.gate, "m2")
            x += step * 0.5 + (width if step > 0 else 0)
        d.box("m1", min(drains) - 0.08, Y_XBAR, max(drains) + 0.08, Y_XBAR + 0.31)
        # Metal4 from the latch channel steps across to the nearest drain strip to land
        x_land = min(drains, key=lambda c: abs(c - x_up))
        d.stack(x_land, Y_XBAR + 0.155, 1, 4)
        d.hwire("m4", Y_XBAR + 0.155, x_up, x_land)
    d.box("m1", min(leg_sources) - 0.08, Y_LEG - 0.505, max(leg_sources) + 0.08, Y_LEG - 0.205)
    d.box("psd", min(leg_sources) - 0.33, Y_LEG - 0.3, max(leg_sources) + 0.33, Y_LEG + 0.9)
    width = max(leg_sources) + 0.08 + 0.6 + RING + 0.5

    # RINGS
    ring(d, 0.5, 0.03, width - 0.5, Y_B1 + RING, "n", Y_B1)
    ring(d, 0.5, Y_B2, width - 0.5, Y_B3 + RING, "p", Y_B2)
    ring(d, 0.5, Y_B3, width - 0.5, Y_B3T + RING, "p")
    d.box("m1pin", 1.0, 0.03, 3.0, 0.63)
    d.label("m1pin", 2.0, 0.33, "vss")
    d.box("m1pin", 1.0, Y_B3T, 3.0, Y_B3T + 0.6)
    d.label("m1pin", 2.0, Y_B3T + 0.3, "vdd")

    # VSS UP THE LEFT EDGE
    # for the fixed leg's gate and the tail device's gate
    x_vss = 0.8
    y_vss = top_track(12)
    d.stack(x_vss, 6.0, 1, 4)
    d.vwire("m4", x_vss, 6.0, y_vss)
    d.cut(3, x_vss, y_vss)
    d.vwire("m4", tail.gate[0], tail.gate[1], Y_TIE)
    d.via(4, tail.gate[0], Y_TIE)
    d.via(4, x_vss, Y_TIE)
    d.hwire("m5", Y_TIE, x_vss, tail.gate[0])

    # CLOCK
    # ck comes up from its pin to the latch tail, then on Metal4 and Metal5 to the ckb
    # inverter, clear of every channel track.
    d.pin("m3", XC - 0.3, 0.0, XC + 0.3, 1.3, "ck")
    d.stack(ck_gate[0], ck_gate[1], 1, 3)
    d.box("m3", ck_gate[0] - PAD, ck_gate[1] - PAD, XC + 0.3, ck_gate[1] + PAD)
    d.via(3, XC, ck_gate[1])
    y_ck = Y_B1
    d.vwire("m4", XC, ck_gate[1], y_ck)
    d.via(4, XC, y_ck)
    d.hwire("m5", y_ck, XC, ckp.gate[0])
    for g in (ckn.gate, ckp.gate):
        d.stack(g[0], g[1], 1, 4)
        d.vwire("m4", g[0], g[1], y_ck)
        d.via(4, g[0], y_ck)

    # INPUTS
    # inp on Metal5 at the gates, inn one step above, both to the right edge
    y_inp, y_inn = pair[0].gate[1], pair[0].gate[1] + 0.8
    for m, net in zip(pair, "abba"):
        if net == "a":
            d.via(4, m.gate[0], y_inp)
        else:
            d.vwire("m4", m.gate[0], m.gate[1], y_inn)
            d.via(4, m.gate[0], y_inn)
    for net, y, x in (("inp", y_inp, pair[0].gate[0]), ("inn", y_inn, pair[1].gate[0])):
        d.hwire("m5", y, x, width - 0.3)
        d.stack(width - 0.3, y, 3, 5)
        d.pin("m3", width - 0.6, y - 0.1, width, y + 0.1, net)

    # LATCH CHANNEL
    # Code lines on the left. oa and ob take the outer tracks, each beside a net that overlaps
    # it little, and q and qb are three tracks apart.
    tracks = {"ob": 0, "sa": 1, "sb": 1, "q": 2, "xa": 3, "ckb": 4, "qb": 5, "xb": 6, "oa": 7}
    for k in range(6):
        tracks["t%d" % k] = k
        tracks["sela%d" % k] = 6
        tracks["selb%d" % k] = 7
    edge_left = {"t%d" % k for k in range(6)}
    edge_right = {"q", "qb"}
    spans = {}
    for net, points in nets.items():
        low = [(x, y, layer) for x, y, layer in points if y < Y_B3 and net in tracks]
        if not low:
            continue
        y_t = track(tracks[net])
        for x, y, layer in low:
            d.vwire(layer, x, y, y_t)
            if layer != "m3":
                d.cut(2 if layer == "m2" else 3, x, y_t)
        spans[net] = [x for x, _, _ in low]
    for net, x in list(select_up.items()) + [("xa", x_xa), ("xb", x_xb)]:
        spans[net].append(x)
    for net, xs in spans.items():
        y_t = track(tracks[net])
        lo, hi = min(xs), max(xs)
        if net in edge_left:
            d.pin("m3", 0.0, y_t - 0.1, 1.0, y_t + 0.1, net)
            lo = 0.5
        if net in edge_right:
            d.pin("m3", width - 1.0, y_t - 0.1, width, y_t + 0.1, net)
            hi = width - 0.5
        d.hwire("m3", y_t, lo, hi)
    for net, x, y in (("xa", x_xa, Y_XBAR + 0.155), ("xb", x_xb, Y_XBAR + 0.155)):
        d.cut(3, x, track(tracks[net]))
        d.vwire("m4", x, track(tracks[net]), y)

    # TRIM CHANNEL
    # sela0 to sela5, selb0 to selb5, then vss for the fixed leg
    upper = {"vss": 12}
    for k in range(6):
        upper["sela%d" % k] = k
        upper["selb%d" % k] = 6 + k
    spans = {"vss": [x_vss]}
    for net, points in nets.items():
        for x, y, layer in points:
            if y > Y_B3:
                y_t = top_track(upper[net])
                d.vwire("m2", x, y, y_t)
                d.cut(2, x, y_t)
                spans.setdefault(net, []).append(x)
    for net, x in select_up.items():
        y_lo, y_hi = track(tracks[net]), top_track(upper[net])
        d.cut(3, x, y_lo)
        d.vwire("m4", x, y_lo, y_hi)
        d.cut(3, x, y_hi)
        spans[net].append(x)
    for net, xs in spans.items():
        d.hwire("m3", top_track(upper[net]), min(xs), max(xs))
    return d


if __name__ == "__main__":
    out = os.path.join(os.getcwd(), "build", "layout")
    os.makedirs(out, exist_ok=True)
    layout = new_layout()
    cell = draw(layout)
    cell.cell.write(os.path.join(out, "rx_sampler.gds"))
    box = cell.cell.dbbox()
    print("rx_sampler: %.2f x %.2f um, %.0f um2"
          % (box.width(), box.height(), box.width() * box.height()))

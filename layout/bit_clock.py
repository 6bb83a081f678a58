import os
import re

import pya

ROOT = os.getcwd()
OUT = os.path.join(ROOT, "build", "layout")
LIB = pya.Library.library_by_name("SG13_dev")
if LIB is None:
    raise SystemExit("SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")

# GDS layers (layer, datatype)
L = {"activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
     "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
     "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
     "m2pin": (10, 2), "m3pin": (30, 2)}

TRACK = 0.44      # Metal3 track pitch: 0.2 wide, 0.24 apart (M3.b 0.21)
GAP = 0.8        # from one device's active edge to the next device's origin
RING = 0.6        # guard ring: active, contacts and Metal1, 0.6 wide
SUPPLY = 1.0      # Metal3 supply trunks at the right edge


# SCHEMATIC
def parse(path):
    """Subcircuits of a SPICE file: name -> (ports, params, lines)."""
    subs, cur = {}, None
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            plain = [w for w in words[2:] if "=" not in w]
            params = dict(w.split("=") for w in words[2:] if "=" in w)
            cur = subs[words[1]] = (plain, params, [])
        elif words[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            cur[2].append(words)
    return subs


def value(text, params):
    text = text.strip("{}")
    text = params.get(text, text)
    scale = {"u": 1.0, "n": 1e-3, "f": 1.0}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def flatten(subs, name, nets, params, prefix, out):
    """Devices of subcircuit name as (flat name, model, nets, sizes); wire loads (C) are dropped."""
    ports, defaults, lines = subs[name]
    local = dict(zip(ports, nets))
    par = dict(defaults)
    par.update(params)

    def net(n):
        return local.get(n, prefix + n)

    for w in lines:
        if w[0][0] in "Cc":
            continue
        plain = [x for x in w[1:] if "=" not in x]
        kw = {k: v for k, v in (x.split("=") for x in w[1:] if "=" in x)}
        if plain[-1] in subs:
            inner = {k: str(value(v, par)) + "u" if k.startswith("w") else v for k, v in kw.items()}
            flatten(subs, plain[-1], [net(n) for n in plain[:-1]], inner, prefix + w[0] + ".", out)
        else:
            sizes = {k: value(v, par) for k, v in kw.items()}
            out[prefix + w[0]] = (plain[-1], [net(n) for n in plain[:-1]], sizes)
    return out


# DRAWING
class Draw:
    """A cell of the layout, with the kit's PCells placed by parameters."""
    variants = {}

    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.idx = {k: layout.layer(*v) for k, v in L.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.idx[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def sq(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.idx[layer]).insert(pya.DText(text, x, y))

    def place(self, child, x, y, mirror=False):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(0, mirror, x, y)))

    def pcell(self, name, params, x, y, mirror=False):
        key = (name, tuple(sorted(params.items())))
        if key not in Draw.variants:
            decl = LIB.layout().pcell_declaration(name)
            Draw.variants[key] = self.ly.add_pcell_variant(LIB, decl.id(), params)
        child = self.ly.cell(Draw.variants[key])
        self.place(child, x, y, mirror)
        return child

    def via_stack(self, x, y, lo, hi):
        """Cuts from metal lo to metal hi at (x, y), with 0.2 x 0.75 landings between them."""
        for m in range(lo, hi):
            self.sq("v%d" % m, x, y, 0.095)
            if m > lo:
                self.box("m%d" % m, x - 0.1, y - 0.375, x + 0.1, y + 0.375)


def um(x):
    return "%gu" % round(x, 4)


def shapes_x(cell, layer):
    """Distinct x ranges of a PCell's shapes on one layer, in um."""
    return sorted({(round(sh.bbox().left * 1e-3, 3), round(sh.bbox().right * 1e-3, 3))
                   for sh in cell.each_shape(cell.layout().layer(*L[layer]))})


def mos_height(sz):
    return max(sz["w"] / sz.get("ng", 1), 0.3) + 1.04


class Row:
    """Devices side by side from x = 0 in a cell of their own, the source edge at y = 0; up: the
    gates and drains face +y (the NMOS row), else -y (the PMOS row, mirrored)."""

    def __init__(self, ly, name, kind, devices, entries):
        self.d = Draw(ly, name)
        self.kind, self.s = kind, (1 if kind == "n" else -1)
        self.supply = "vss" if kind == "n" else "vdd"
        self.pins = []
        self.items = [self.entry(devices, e) for e in entries]
        self.height = max([mos_height(sz) if m != "rppd" else sz["l"] + 0.43
                           for m, _, sz in self.items] or [0.0])
        x = 0.0
        for model, nets, sz in self.items:
            x += (self.mos(x, nets, sz) if model != "rppd" else self.rppd(x, nets, sz)) + GAP
        self.width = max(x - GAP, 0.0)

    def entry(self, devices, text):
        """A device's flat name; 'name/n' for one of n equal parts; 'name*k' for the device
        folded into k fingers; 'dummy:w:l' for a dummy
        of the row's type with every terminal on the row's supply."""
        if text.startswith("dummy"):
            _, w, l = text.split(":")
            return ("sg13_lv_" + ("nmos" if self.kind == "n" else "pmos"), [self.supply] * 4,
                    {"w": float(w), "l": float(l), "ng": 1})
        fold = text.split("*")
        parts = fold[0].split("/")
        model, nets, sz = devices[parts[0]]
        sz = dict(sz)
        if len(fold) == 2:
            sz["ng"] = int(fold[1])
        if "m" in sz:
            sz["w"], sz["ng"] = sz["w"] * sz["m"], sz.get("ng", 1) * sz["m"]
            del sz["m"]
        if len(parts) == 2:
            n = int(parts[1])
            sz["w"], sz["ng"] = sz["w"] / n, sz.get("ng", 1) / n
        want = "sg13_lv_" + ("nmos" if self.kind == "n" else "pmos")
        if model not in (want, "rppd"):
            raise ValueError("%s (%s) drawn in the %s row" % (text, model, self.kind))
        return model, nets, sz

    def pin(self, net, x, y):
        self.pins.append((net, x, y))
        if self.kind == "n":
            self.d.sq("v1", x, y, 0.095)
        else:
            self.d.via_stack(x, y, 1, 4)

    def mos(self, x, nets, sz):
        d, s = self.d, self.s
        drain, gate, src = nets[0], nets[1], nets[2]
        ng = int(round(sz.get("ng", 1)))
        w, l = sz["w"], sz["l"]
        pc = d.pcell(self.kind + "mos", {"w": um(w), "l": um(l), "ng": str(ng)}, x, 0, s < 0)
        strips = shapes_x(pc, "m1")
        gates = shapes_x(pc, "poly")
        # ha: the active's top (a narrow finger's contacts sit in a 0.3 um dog-bone)
        ha = max(sh.bbox().top for sh in pc.each_shape(pc.layout().layer(*L["activ"]))) * 1e-3
        # gate: a poly bar beyond the active joins the fingers, contacted over strip 0
        d.box("poly", x, s * (ha + 0.10), x + gates[-1][1], s * (ha + 0.55))
        gx = x + (strips[0][0] + strips[0][1]) / 2
        d.sq("cont", gx, s * (ha + 0.40), 0.08)
        d.sq("m1", gx, s * (ha + 0.40), 0.155)
        self.pin(gate, gx, s * (ha + 0.40))
        # drains: odd strips run past the gate bar to a bar of their own
        dr = strips[1::2]
        for a, b in dr:
            d.box("m1", x + a, s * (ha - 0.1), x + b, s * (ha + 1.04))
        dx = x + (dr[0][0] + dr[0][1]) / 2
        d.box("m1", min(x + dr[0][0], dx - 0.155), s * (ha + 0.76),
              max(x + dr[-1][1], dx + 0.155), s * (ha + 1.04))
        self.pin(drain, dx, s * (ha + 0.90))
        # sources: even strips run down to the guard ring, or to a bar with its own stub column
        for a, b in strips[0::2]:
            d.box("m1", x + a, s * 0.1, x + b, -s * (1.0 if src == self.supply else 0.46))
        if src != self.supply:
            d.box("m1", x - 0.545, -s * 0.18, x + strips[0::2][-1][1], -s * 0.46)
            self.pin(src, x - 0.40, -s * 0.32)
        return strips[-1][1] + 0.07

    def rppd(self, x, nets, sz):
        d, s = self.d, self.s
        w, l = sz["w"], sz["l"]
        x += 0.05            # salicide blocks of two resistors side by side stay 0.42 apart
        d.pcell("rppd", {"w": um(w), "l": um(l), "b": "0"}, x, 0, s < 0)
        self.pin(nets[0], x + w / 2, s * (l + 0.28))
        if nets[1] == self.supply:
            d.box("m1", x + 0.02, -s * 0.13, x + w - 0.02, -s * 1.0)
        else:
            d.box("m1", x - 0.545, -s * 0.15, x + w - 0.02, -s * 0.43)
            self.pin(nets[1], x - 0.40, -s * 0.29)
        return w + 0.1


def ring(d, x1, y1, x2, y2, kind):
    """Guard ring of taps on the box's edge: p+ in the substrate (vss) or n+ in the well (vdd)."""
    for (a, b, c, e) in [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
                         (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]:
        d.box("activ", a, b, c, e)
        d.box("m1", a, b, c, e)
        if kind == "n":
            d.box("psd", a - 0.03, b - 0.03, c + 0.03, e + 0.03)
        horizontal = c - a > e - b
        n = int((max(c - a, e - b) - 0.6) / 0.4) + 1
        for i in range(n):
            if horizontal:
                d.sq("cont", a + 0.3 + i * 0.4, (b + e) / 2, 0.08)
            elif 0.9 < 0.3 + i * 0.4 < e - b - 0.9:
                d.sq("cont", (a + c) / 2, b + 0.3 + i * 0.4, 0.08)
    if kind == "p":
        d.box("nwell", x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)


def pack(spans, first):
    """Left-edge packing of net spans (net, x1, x2) onto tracks: net -> track index. The nets
    of first take the lowest tracks in that order, one each."""
    track = {n: i for i, n in enumerate(first)}
    ends = [1e9] * len(first)
    for net, a, b in sorted(spans, key=lambda t: t[1]):
        if net in track:
            continue
        for i, e in enumerate(ends):
            if e + 0.5 < a:
                ends[i], track[net] = b, i
                break
        else:
            track[net] = len(ends)
            ends.append(b)
    return track, len(ends)


def free_x(lo, hi, taken):
    """The lowest x in [lo, hi] on a 0.05 um grid at least 0.45 um from every x taken."""
    x = lo
    while x <= hi:
        if all(abs(x - t) >= 0.45 for t in taken):
            return x
        x = round(x + 0.05, 3)
    raise ValueError("no free column in %.2f..%.2f" % (lo, hi))


def build(ly, name, devices, ports, units, left=(), right=()):
    """A cell from units (dicts of n, p and caps lists, and tracks: nets to take the lowest
    tracks in that order), stacked from the bottom up. A net used in more than one unit has a
    Metal4 trunk at the left edge, or at the right edge where right lists it. left and right
    give each edge's trunks from the ring outwards; an empty name leaves a slot free."""
    top = Draw(ly, name)
    rows = [(Row(ly, "%s_u%d_n" % (name, k), "n", devices, u["n"]),
             Row(ly, "%s_u%d_p" % (name, k), "p", devices, u["p"]), u.get("caps", []))
            for k, u in enumerate(units)]
    width = max(max(nr.width, pr.width, sum(devices[c][2]["w"] + 7.5 for c in caps))
                for nr, pr, caps in rows)
    xl, xr, xtie = -1.2 - RING, width + 1.2 + RING, width + 0.6
    used = [{n for n, _, _ in nr.pins + pr.pins} | {n for c in caps for n in devices[c][1]}
            for nr, pr, caps in rows]
    cross = sorted(n for n in set().union(*used)
                   if n not in ("vdd", "vss") and sum(n in u for u in used) > 1)
    lefts = list(left) + [n for n in cross if n not in left and n not in right]
    rights = list(right)
    trunk = {}
    for i, n in enumerate(lefts):
        if n:
            trunk.setdefault(n, []).append(xl - 0.6 - i * 0.45)
    for i, n in enumerate(rights):
        if n:
            trunk.setdefault(n, []).append(xr + 0.6 + i * 0.45)
    if os.environ.get("LAYOUT_VERBOSE"):
        print(name, "rows", [(round(nr.width, 1), round(pr.width, 1)) for nr, pr, _ in rows],
              "left", lefts, "right", rights)
    x_vss = xr + 0.6 + len(rights) * 0.45 + 0.45 + SUPPLY / 2
    x_vdd = x_vss + SUPPLY + 0.6
    trunk_y = {n: [] for n in trunk}
    labelled = set()
    y = 0.0
    for (nr, pr, caps), unit in zip(rows, units):
        yn = y + RING + 1.0
        ytop_n = yn + nr.height + 0.7
        # CAPACITOR COLUMNS: clear of every PMOS stub
        taken = [x for _, x, _ in pr.pins] + [xtie]
        points, cursor = [], 0.5
        for cname in caps:
            _, (plus, minus), sz = devices[cname]
            xb = free_x(cursor + 1.0, cursor + sz["w"], taken)
            xt = free_x(cursor + sz["w"] + 3.0, xr, taken + [xb])
            points.append((cname, cursor, xb, xt))
            taken += [xb, xt]
            cursor = xt + 0.82 + 2.0
        # TRACKS: one segment a net, packed left to right
        xs = {}
        for n, x, _ in nr.pins + pr.pins:
            xs.setdefault(n, []).append(x)
        for cname, _, xb, xt in points:
            plus, minus = devices[cname][1]
            xs.setdefault(minus, []).append(xb)
            xs.setdefault(plus, []).append(xt)
        if "vss" in trunk:
            xs.setdefault("vss", [])
        for n in ("vss", "vdd"):
            if n in xs:
                xs[n].append(xtie)
        for n in xs:
            if n in trunk:
                xs[n] += trunk[n]
        first = [n for n in unit.get("tracks", []) if n in xs]
        track, count = pack([(n, min(v) - 0.2, max(v) + 0.2) for n, v in xs.items()], first)
        yc0 = ytop_n + RING + 0.7
        # the first tracks are twice as far apart, to halve their coupling
        ty = {n: yc0 + (track[n] + min(track[n], len(first))) * TRACK for n in xs}
        ypb = yc0 + (max(count - 1, 0) + len(first)) * TRACK + 0.7
        yp = ypb + RING + 0.5 + pr.height
        ytop = yp + 1.0 + RING
        # ROWS, RINGS AND RAILS
        top.place(nr.d.cell, 0, yn)
        top.place(pr.d.cell, 0, yp)
        ring(top, xl, y, xr, ytop_n + RING, "n")
        ring(top, xl, ypb, xr, ytop, "p")
        for (ry, x2, net_x) in [(y, x_vss + SUPPLY / 2, x_vss), (ytop - RING, x_vdd + SUPPLY / 2, x_vdd)]:
            top.box("m2", xl, ry, x2, ry + RING)
            for i in range(int((xr - xl - 0.6) / 1.0) + 1):
                top.sq("v1", xl + 0.3 + i * 1.0, ry + RING / 2, 0.095)
            for dx in (-0.21, 0.21):
                top.sq("v2", net_x + dx, ry + RING / 2, 0.095)
        # TRACKS AND STUBS
        for n, v in xs.items():
            top.box("m3", min(v) - 0.2, ty[n] - 0.1, max(max(v) + 0.2, min(v) + 0.55), ty[n] + 0.1)
            if n in ports and n not in ("vdd", "vss") and n not in labelled:
                labelled.add(n)
                top.box("m3pin", min(v) - 0.2, ty[n] - 0.1, min(v) + 0.2, ty[n] + 0.1)
                top.label("m3pin", min(v), ty[n], n)
        for n, x, py in nr.pins:
            top.box("m2", x - 0.1, yn + py - 0.145, x + 0.1, ty[n] + 0.145)
            top.sq("v2", x, ty[n], 0.095)
        for n, x, py in pr.pins:
            top.box("m4", x - 0.1, ty[n] - 0.145, x + 0.1, yp + py + 0.145)
            top.sq("v3", x, ty[n], 0.095)
        if "vss" in xs:
            ry = ytop_n + RING / 2
            top.sq("v1", xtie, ry, 0.095)
            top.box("m2", xtie - 0.1, ry - 0.145, xtie + 0.1, ty["vss"] + 0.145)
            top.sq("v2", xtie, ty["vss"], 0.095)
        if "vdd" in xs:
            ry = ypb + RING / 2
            top.via_stack(xtie, ry, 1, 4)
            top.box("m4", xtie - 0.1, ty["vdd"] - 0.145, xtie + 0.1, ry + 0.145)
            top.sq("v3", xtie, ty["vdd"], 0.095)
        for n in xs:
            if n in trunk:
                for x in trunk[n]:
                    top.sq("v3", x, ty[n], 0.095)
                trunk_y[n].append(ty[n])
        # MIM CAPACITORS: bottom plate (second node) on Metal5 over its net's track, top plate
        # (first node) out on TopMetal1 to a pad beside it
        for cname, cx, xb, xt in points:
            _, (plus, minus), sz = devices[cname]
            w, l = sz["w"], sz["l"]
            yc = ty[minus]
            top.pcell("cmim", {"w": um(w), "l": um(l)}, cx + 0.6, yc - l / 2)
            top.via_stack(xb, yc, 3, 5)
            yt = ty[plus]
            top.via_stack(xt, yt, 3, 5)
            top.sq("m5", xt, yt, 0.31)
            top.sq("tv1", xt, yt, 0.21)
            top.box("tm1", cx + 0.6 + w - 1.5, min(yt, yc) - 0.82, xt + 0.82, max(yt, yc) + 0.82)
        y = ytop + 1.5
    # TRUNKS
    for n, ys in trunk_y.items():
        for x in trunk[n]:
            top.box("m4", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)
    for n, x in (("vss", x_vss), ("vdd", x_vdd)):
        top.box("m3", x - SUPPLY / 2, 0, x + SUPPLY / 2, y - 1.5)
        top.box("m3pin", x - SUPPLY / 2, 0, x + SUPPLY / 2, 1.0)
        top.label("m3pin", x, 0.5, n)
    return top


def interleave(a, b, n, pattern, dummy):
    """n equal parts of a and of b in the order of pattern (A and B), dummies at both ends."""
    return [dummy] + ["%s/%d" % (a if ch == "A" else b, n) for ch in pattern] + [dummy]


# PLACEMENT
# bit_clkbuf: the input stage's loads on ap and am side by side, p and m alternating, under both
# CML pairs, so that ap and am stay inside one unit; stage B's loads, p and m alternating, and the
# CMOS conversion under the coupling capacitors; the decode logic. Each CML pair is interdigitated
# ABBAABBA between dummies, with its tail split on both sides. cp and cm, the only pair that
# leaves its unit, have a free trunk slot between them and the next wire. The bias lines keep
# clear of the code lines, pb by two free slots and vm by the other edge: a code line's edge
# coupled into either moved the delay for several nanoseconds after a code change.
BIT_CLKBUF = [
    {"n": ["Xin.XRp", "Xin.XRn", "XMa4p", "XMa4m", "XMa3p", "XMa3m", "XMa2p", "XMa2m",
           "XMa1p", "XMa1m", "XMa0p", "XMa0m"],
     "p": ["Xin.XMt/2"] + interleave("Xin.XMa", "Xin.XMb", 4, "ABBAABBA", "dummy:2:0.13")
          + ["Xin.XMt/2"] + interleave("Xsb.XMa", "Xsb.XMb", 4, "ABBAABBA", "dummy:2:0.13")
          + ["XMbp"],
     "caps": ["XCpb", "XCvm"],
     "tracks": ["ap", "Xin.tail", "am", "vss", "cp", "Xsb.tail", "cm", "vdd", "pb"]},
    {"n": ["XMbn/2", "Xsb.XRp", "Xsb.XRn", "XMb1p", "XMb1m", "XMb2p", "XMb2m", "XMbn/2",
           "XRbp", "XRbm", "Xsm.XMn*3", "Xsp.XMn*3", "Xlp.XMn", "Xlm.XMn", "Xrep.XMn*2"],
     "p": ["Xsb.XMt/2", "Xsb.XMt/2", "Xsm.XMp*4", "Xsp.XMp*4", "Xlp.XMp", "Xlm.XMp", "Xrep.XMp*2"],
     "caps": ["XCcp", "XCcm"],
     "tracks": ["cp", "Xsb.tail", "cm", "vss", "xp", "vm", "xm", "vdd", "pb", "vbn"]},
    {"n": ["Xi0.XMn", "Xd0.XMn", "Xi1.XMn", "Xd1.XMn", "Xi2.XMn", "Xd2.XMn", "Xo1.XMna",
           "Xo1.XMnb", "Xd3.XMn", "Xi4.XMn", "Xd4.XMn", "Xa3.XMna", "Xa3.XMnb", "Xd5.XMn"],
     "p": ["Xi0.XMp", "Xd0.XMp", "Xi1.XMp", "Xd1.XMp", "Xi2.XMp", "Xd2.XMp", "Xo1.XMpa",
           "Xo1.XMpb", "Xd3.XMp", "Xi4.XMp", "Xd4.XMp", "Xa3.XMpa", "Xa3.XMpb", "Xd5.XMp"]},
]
BIT_CLKBUF_LEFT = ["cp", "", "cm", "", "Xsb.tail", "pb", "", "", "s0", "s1", "s2", "t1", "t2", "t3"]
BIT_CLKBUF_RIGHT = ["vm"]

# rx_sampler: the input pair ABBAABBAAB and the latch's cross pair ABBAABBA, each between dummies,
# with the latch's other devices and the SR latch mirrored on both sides, so oa and ob stay inside
# one unit; the trim selects, the xa side's on the left; the trim legs in four rows, each mirrored
# about its middle, xa's legs on the left and xb's on the right. xa and xb take the tracks on
# either side of tail, between vss and vdd, and oa and ob those on either side of lt. The xa
# side's wires leave by the left edge and the xb side's by the right, tail by both, with two free
# trunk slots between xa or xb and tail.
RX_SAMPLER = [
    {"n": ["XMsan", "XMq2", "XMkn", "XMrxa", "XMlt/2"]
          + interleave("XMna", "XMnb", 2, "ABBA", "dummy:3:0.2")
          + ["XMlt/2", "XMrxb", "XMknb", "XMqb2", "XMsbn", "XMckn"],
     "p": ["XMckp", "XMsap", "XMq1", "XMkp", "XMtail/2", "XMpa", "XMha"]
          + interleave("XMia", "XMib", 5, "ABBAABBAAB", "dummy:2:0.13")
          + ["XMhb", "XMpb", "XMtail/2", "XMkpb", "XMqb1", "XMsbp"],
     "tracks": ["vss", "xa", "tail", "xb", "vdd", "oa", "lt", "ob"]},
    {"n": ["XMn%s%d" % (s, i) for i in range(6) for s in "ab"][::2]
          + ["XMn%s%d" % (s, i) for i in range(6) for s in "ab"][1::2],
     "p": ["XMp%s%d" % (s, i) for i in range(6) for s in "ab"][::2]
          + ["XMp%s%d" % (s, i) for i in range(6) for s in "ab"][1::2]},
    {"n": [],
     "p": ["XMgad", "XMga3", "XMga2", "XMga1", "XMga0", "XMgb0", "XMgb1", "XMgb2", "XMgb3", "XMgbf"],
     "tracks": ["vss", "xa", "tail", "xb", "vdd"]},
    {"n": [], "p": ["XMga5/4", "XMga4/2", "XMgb4/2", "XMgb5/4"], "tracks": ["vss", "xa", "tail", "xb"]},
    {"n": [], "p": ["XMga5/4", "XMga5/4", "XMgb5/4", "XMgb5/4"], "tracks": ["vss", "xa", "tail", "xb"]},
    {"n": [], "p": ["XMga5/4", "XMga4/2", "XMgb4/2", "XMgb5/4"], "tracks": ["vss", "xa", "tail", "xb"]},
]
RX_SAMPLER_LEFT = ["xa", "", "", "tail"] + ["sela%d" % i for i in range(6)]
RX_SAMPLER_RIGHT = ["xb", "", "", "tail"] + ["selb%d" % i for i in range(6)]


def cell(ly, name, units, left=(), right=()):
    subs = parse(os.path.join(ROOT, "cells", name + ".sp"))
    ports = subs[name][0]
    devices = flatten(subs, name, ports, {}, "", {})
    drawn = []
    for u in units:
        for row in ("n", "p"):
            drawn += [e.split("/")[0].split("*")[0] for e in u[row] if not e.startswith("dummy")]
        drawn += u.get("caps", [])
    missing = set(devices) - set(drawn)
    if missing:
        raise SystemExit("%s: not placed: %s" % (name, " ".join(sorted(missing))))
    return build(ly, name, devices, ports, units, left, right)


def main():
    os.makedirs(OUT, exist_ok=True)
    ly = pya.Layout()
    ly.dbu = 0.001
    clkbuf = cell(ly, "bit_clkbuf", BIT_CLKBUF, BIT_CLKBUF_LEFT, BIT_CLKBUF_RIGHT)
    sampler = cell(ly, "rx_sampler", RX_SAMPLER, RX_SAMPLER_LEFT, RX_SAMPLER_RIGHT)
    for c in (clkbuf, sampler):
        c.cell.write(os.path.join(OUT, c.cell.name + ".gds"))
    # THE BIT: bit_clkbuf between the even sampler (above) and the odd one, mirrored below
    bit = Draw(ly, "bit_clock")
    cb, sb = clkbuf.cell.dbbox(), sampler.cell.dbbox()
    bit.place(clkbuf.cell, -cb.left, 0)
    bit.place(sampler.cell, -sb.left, cb.top + 2.0 - sb.bottom)
    bit.place(sampler.cell, -sb.left, cb.bottom - 2.0 + sb.bottom, True)
    bit.cell.write(os.path.join(OUT, "bit_clock.gds"))
    for c in (clkbuf.cell, sampler.cell, bit.cell):
        box = c.dbbox()
        print("%s: %.2f x %.2f um" % (c.name, box.width(), box.height()))


main()

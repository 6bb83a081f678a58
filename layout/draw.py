import pya

LIB = pya.Library.library_by_name("SG13_dev")
if LIB is None:
    raise SystemExit("SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")

# GDS layers (layer, datatype)
L = {"activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
     "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
     "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
     "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2), "m4pin": (50, 2)}

RING = 0.6        # guard ring: active, contacts and Metal1


def um(x):
    return "%gu" % round(x, 4)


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

    def pin(self, metal, x1, y1, x2, y2, net):
        """A port: the metal, its pin shape and the label at its centre."""
        self.box(metal, x1, y1, x2, y2)
        self.box(metal + "pin", x1, y1, x2, y2)
        self.label(metal + "pin", (x1 + x2) / 2, (y1 + y2) / 2, net)

    def place(self, child, x, y, mirror=False, rot=0):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rot, mirror, x, y)))

    def pcell(self, name, params, x, y, mirror=False, rot=0):
        key = (name, tuple(sorted(params.items())))
        if key not in Draw.variants:
            decl = LIB.layout().pcell_declaration(name)
            Draw.variants[key] = self.ly.add_pcell_variant(LIB, decl.id(), params)
        child = self.ly.cell(Draw.variants[key])
        self.place(child, x, y, mirror, rot)
        return child

    def via_stack(self, x, y, lo, hi):
        """Cuts from metal lo to metal hi at (x, y), with 0.2 x 0.75 landings between them."""
        for m in range(lo, hi):
            self.sq("v%d" % m, x, y, 0.095)
            if m > lo:
                self.box("m%d" % m, x - 0.1, y - 0.375, x + 0.1, y + 0.375)


def shapes(cell, layer):
    """Boxes of a PCell's shapes on one layer, in um."""
    return sorted(sh.dbbox() for sh in cell.each_shape(cell.layout().layer(*L[layer])))


def ring(d, x1, y1, x2, y2, kind, band=None):
    """Guard ring of taps on the box's edge: p+ in the substrate (vss) or n+ in the well (vdd).
    band: y of a horizontal edge drawn as a 0.3 um band from there up, clear of a channel."""
    for (a, b, c, e) in [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
                         (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]:
        horizontal = c - a > e - b
        if band is not None and horizontal and b <= band < e:
            b, e = band, band + 0.3
        d.box("activ", a, b, c, e)
        d.box("m1", a, b, c, e)
        if kind == "n":
            d.box("psd", a - 0.03, b - 0.03, c + 0.03, e + 0.03)
        n = int((max(c - a, e - b) - 0.6) / 0.4) + 1
        for i in range(n):
            if horizontal:
                d.sq("cont", a + 0.3 + i * 0.4, (b + e) / 2, 0.08)
            elif 0.9 < 0.3 + i * 0.4 < e - b - 0.9:
                d.sq("cont", (a + c) / 2, b + 0.3 + i * 0.4, 0.08)
    if kind == "p":
        d.box("nwell", x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)


def new_layout():
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    return ly

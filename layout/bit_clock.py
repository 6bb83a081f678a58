import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bit_clkbuf  # noqa: E402
import rx_sampler  # noqa: E402
from draw import Draw, new_layout  # noqa: E402

OUT = os.path.join(os.getcwd(), "build", "layout")
PITCH = 62.5      # spine tap pitch
GAP = 2.0         # between bit_clkbuf and each sampler
CK_X = 31.0       # clock pins of both cells


def pin(drawn, net):
    """Where a cell's Metal3 pin of net is labelled."""
    layer = drawn.idx["m3pin"]
    for shape in drawn.cell.shapes(layer).each():
        if shape.is_text() and shape.text_string == net:
            return shape.dtext.trans.disp
    raise SystemExit("%s has no Metal3 pin %s" % (drawn.cell.name, net))


def main():
    os.makedirs(OUT, exist_ok=True)
    ly = new_layout()
    clkbuf = bit_clkbuf.draw(ly)
    sampler = rx_sampler.draw(ly)
    for c in (clkbuf, sampler):
        c.cell.write(os.path.join(OUT, c.cell.name + ".gds"))

    # THE BIT
    # bit_clkbuf between the even sampler (above) and the odd one, mirrored below, so that ck and
    # ckb leave bit_clkbuf at the same x and cross equal gaps to the samplers' ck pins.
    bit = Draw(ly, "bit_clock")
    cb, sb = clkbuf.cell.dbbox(), sampler.cell.dbbox()
    if max(cb.width(), sb.width()) > PITCH:
        raise SystemExit("the bit is wider than the %.1f um pitch" % PITCH)
    bit.place(clkbuf.cell, 0, 0)
    bit.place(sampler.cell, 0, cb.top + GAP - sb.bottom)
    bit.place(sampler.cell, 0, cb.bottom - GAP + sb.bottom, True)
    ck, ckb, sck = pin(clkbuf, "ck"), pin(clkbuf, "ckb"), pin(sampler, "ck")
    if max(abs(ck.x - sck.x), abs(ckb.x - sck.x)) > 0.01:
        raise SystemExit("the clock pins of bit_clkbuf and rx_sampler are not at one x")
    bit.box("m3", ck.x - 0.3, ck.y, ck.x + 0.3, cb.top + GAP + sck.y - sb.bottom)
    bit.box("m3", ckb.x - 0.3, cb.bottom - GAP - sck.y + sb.bottom, ckb.x + 0.3, ckb.y)
    bit.cell.write(os.path.join(OUT, "bit_clock.gds"))
    for c in (clkbuf.cell, sampler.cell, bit.cell):
        box = c.dbbox()
        print("%s: %.2f x %.2f um, %.0f um2" % (c.name, box.width(), box.height(), box.width() * box.height()))


main()

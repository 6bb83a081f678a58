import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bit_clkbuf  # noqa: E402
import rx_sampler  # noqa: E402
from draw import Draw, new_layout  # noqa: E402

OUT = os.path.join(os.getcwd(), "build", "layout")


def main():
    os.makedirs(OUT, exist_ok=True)
    ly = new_layout()
    clkbuf = bit_clkbuf.draw(ly)
    sampler = rx_sampler.draw(ly)
    for c in (clkbuf, sampler):
        c.cell.write(os.path.join(OUT, c.cell.name + ".gds"))

    # THE BIT
    # bit_clkbuf between the even sampler (above) and the odd one, mirrored below
    bit = Draw(ly, "bit_clock")
    cb, sb = clkbuf.cell.dbbox(), sampler.cell.dbbox()
    bit.place(clkbuf.cell, -cb.left, 0)
    bit.place(sampler.cell, -sb.left, cb.top + 2.0 - sb.bottom)
    bit.place(sampler.cell, -sb.left, cb.bottom - 2.0 + sb.bottom, True)
    bit.cell.write(os.path.join(OUT, "bit_clock.gds"))
    for c in (clkbuf.cell, sampler.cell, bit.cell):
        box = c.dbbox()
        print("%s: %.2f x %.2f um, %.0f um2" % (c.name, box.width(), box.height(), box.width() * box.height()))


main()

"""SKY130 poly resistor"""

import gdstk

from primitives import box, cuts, snap

# Resistor markers that the primitives' layer table leaves out
MARKER = {"polyres": (66, 13), "rpm": (86, 20)}


def marker(cell, layer, x0, y0, x1, y1):
    number, datatype = MARKER[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))


def res_high_po(cell, x, y, length, width=0.35):
    """Draw a horizontal res_high_po whose body runs from x to x + length, poly bottom at y.

    The body is the 66/13 marker, which Magic extracts as the resistor's length. Each
    head carries one 0.19 um licon slot 2 um long, as the kit draws the 0.35 um width,
    so no other width is drawn. Returns the two met1 heads, left then right.
    """
    if abs(width - 0.35) > 1e-9:
        raise ValueError(f"res_high_po width {width} has no drawn head here; use 0.35")
    head = 2.08
    middle = y + width / 2
    left, right = x, x + length

    # Draw the body, implants and markers
    box(cell, "poly", left - head, y, right + head, y + width)
    marker(cell, "polyres", left, y, right, y + width)
    marker(cell, "rpm", left - head - 0.2, y - 0.46, right + head + 0.2, y + width + 0.46)
    box(cell, "npc", left - head - 0.095, y - 0.095, right + head + 0.095, y + width + 0.095)
    box(cell, "psdm", left - head - 0.775, y - 0.775, right + head + 0.775, y + width + 0.775)

    # Contact each head through one slot
    heads = []
    for inner, outward in ((left, -1), (right, 1)):
        outer = inner + outward * 2.0
        box(cell, "licon", inner, middle - 0.095, outer, middle + 0.095)
        li = box(cell, "li", inner - outward * 0.08, middle - width / 2,
                 inner + outward * head, middle + width / 2)
        cuts(cell, "mcon", li[0], li[1], li[2], li[3], 0.0, 0.09)
        heads.append(box(cell, "met1", inner - outward * 0.055, middle - 0.125,
                         inner + outward * 2.05, middle + 0.125))
    return heads

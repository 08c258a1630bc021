"""SKY130 drawing primitives"""

import math
from dataclasses import dataclass, field

import gdstk

LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005

# Metal stack from li up, with the cut above each level
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

# Cut size and spacing
CUT_SIZE = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2}
CUT_SPACE = {"licon": 0.17, "mcon": 0.19, "via": 0.17, "via2": 0.2, "via3": 0.2}

# Enclosure of a cut by the level below and above, least and on one pair of sides
BELOW = {"mcon": (0.0, 0.0), "via": (0.055, 0.085), "via2": (0.04, 0.085), "via3": (0.06, 0.09)}
ABOVE = {"mcon": (0.03, 0.06), "via": (0.055, 0.085), "via2": (0.065, 0.065), "via3": (0.065, 0.065)}

# Least width and area of each level
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

# Device rules
POLY_OVERHANG = 0.13
CONTACT_TO_GATE = 0.055
DIFF_END = 0.06
DIFF_SIDE = 0.04
IMPLANT = 0.125
WELL = 0.18
POLY_CONTACT_TO_DIFF = 0.235


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    """Add a rectangle on a named layer and return its corners, snapped and ordered."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise ValueError(f"empty {layer} rectangle ({x0}, {y0}) to ({x1}, {y1})")
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    number, datatype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def cut_count(length, size, space, margin):
    return max(1, int(math.floor((length - 2 * margin + space) / (size + space) + 1e-9)))


def cuts(cell, layer, x0, y0, x1, y1, margin_x, margin_y):
    """Fill a region with a centred grid of cuts, each kept margin_x and margin_y inside it."""
    size, space = CUT_SIZE[layer], CUT_SPACE[layer]
    columns = cut_count(x1 - x0, size, space, margin_x)
    rows = cut_count(y1 - y0, size, space, margin_y)
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    if span_x + 2 * margin_x > x1 - x0 + 1e-9 or span_y + 2 * margin_y > y1 - y0 + 1e-9:
        raise ValueError(f"no room for {layer} in ({x0}, {y0}) to ({x1}, {y1})")
    left = snap((x0 + x1 - span_x) / 2)
    bottom = snap((y0 + y1 - span_y) / 2)
    placed = []
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            placed.append(box(cell, layer, x, y, x + size, y + size))
    return placed


def pad(cell, layer, x, y, width, height, horizontal=True):
    """Draw a pad centred on (x, y), grown along one axis to the level's least area."""
    area = AREA.get(layer, 0.0)
    if width * height < area:
        if horizontal:
            width = area / height
        else:
            height = area / width
    width = math.ceil(width / (2 * GRID) - 1e-9) * 2 * GRID
    height = math.ceil(height / (2 * GRID) - 1e-9) * 2 * GRID
    return box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via_stack(cell, x, y, bottom, top, horizontal=True):
    """Stack one cut of each level from bottom to top, centred on (x, y), with its landing pads.

    The wider enclosure of each cut lies along x when horizontal, else along y.
    """
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    if len(levels) < 2:
        raise ValueError(f"no cut between {bottom} and {top}")
    pads = {}
    for index, level in enumerate(levels):
        need = [(WIDTH[level] / 2, WIDTH[level] / 2)]
        if index > 0:
            cut = CUT[levels[index - 1]]
            least, side = ABOVE[cut]
            need.append((CUT_SIZE[cut] / 2 + side, CUT_SIZE[cut] / 2 + least))
        if index < len(levels) - 1:
            cut = CUT[level]
            least, side = BELOW[cut]
            if level == "li":
                side = 0.08 if index == 0 else side
            need.append((CUT_SIZE[cut] / 2 + side, CUT_SIZE[cut] / 2 + least))
        along = max(n[0] for n in need)
        across = max(n[1] for n in need)
        width, height = (2 * along, 2 * across) if horizontal else (2 * across, 2 * along)
        pads[level] = pad(cell, level, x, y, width, height, horizontal)
    for level in levels[:-1]:
        size = CUT_SIZE[CUT[level]]
        box(cell, CUT[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return pads


def poly_contact(cell, x, y, horizontal=False):
    """Contact poly to li at (x, y) and return the li pad.

    The poly pad, npc and li pad take their wider enclosure along y unless horizontal.
    """
    half = CUT_SIZE["licon"] / 2
    along, across = (half + 0.08, half + 0.05)
    if horizontal:
        poly = box(cell, "poly", x - along, y - across, x + along, y + across)
        li = box(cell, "li", x - along, y - half, x + along, y + half)
    else:
        poly = box(cell, "poly", x - across, y - along, x + across, y + along)
        li = box(cell, "li", x - half, y - along, x + half, y + along)
    box(cell, "licon", x - half, y - half, x + half, y + half)
    box(cell, "npc", x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
    return {"poly": poly, "li": li}


@dataclass
class Mos:
    """A drawn transistor: fingers side by side along x, gates vertical."""
    kind: str
    w: float
    l: float
    fingers: int
    x: float
    y: float
    sd_length: float
    gates: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    diffusion: tuple = ()
    li: dict = field(default_factory=dict)
    met1: dict = field(default_factory=dict)

    @property
    def top(self):
        return self.y + self.w

    @property
    def right(self):
        return self.diffusion[2]

    def column_x(self, index):
        x0, x1 = self.columns[index]
        return snap((x0 + x1) / 2)

    def gate_x(self, index):
        x0, x1 = self.gates[index]
        return snap((x0 + x1) / 2)


def end_length():
    return DIFF_END + CUT_SIZE["licon"] + CONTACT_TO_GATE


def mos(cell, kind, w, l, fingers=1, x=0.0, y=0.0, sd_length=None, contacts=None,
        implant=True, well=True, met1=False, poly_below=POLY_OVERHANG, poly_above=POLY_OVERHANG):
    """Draw an nfet ('n') or pfet ('p') of fingers gates, each w wide, with its diffusion's
    lower left corner at (x, y).

    Source and drain columns are numbered 0 to fingers from the left; contacts lists
    those to contact (default all), each with a vertical li strip and, with met1, an
    mcon column and a met1 strip wide enough for a via.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"device kind {kind!r} is neither 'n' nor 'p'")
    w, l = snap(w), snap(l)
    if w < 0.42 and (contacts is None or contacts):
        if w < CUT_SIZE["licon"] + 2 * DIFF_SIDE:
            raise ValueError(f"w = {w} has no room for a contact")
    inner = sd_length if sd_length is not None else 2 * CONTACT_TO_GATE + CUT_SIZE["licon"]
    outer = end_length()
    device = Mos(kind, w, l, fingers, snap(x), snap(y), inner)
    contacts = range(fingers + 1) if contacts is None else contacts

    # Lay out columns and gates along x
    position = device.x
    for index in range(fingers + 1):
        length = outer if index in (0, fingers) else inner
        device.columns.append((snap(position), snap(position + length)))
        position += length
        if index < fingers:
            device.gates.append((snap(position), snap(position + l)))
            position += l
    device.diffusion = box(cell, "diff", device.x, device.y, position, device.y + w)

    # Draw the gates
    for x0, x1 in device.gates:
        box(cell, "poly", x0, device.y - poly_below, x1, device.top + poly_above)

    # Draw implant and well
    if implant:
        box(cell, "nsdm" if kind == "n" else "psdm", device.x - IMPLANT, device.y - IMPLANT,
            position + IMPLANT, device.top + IMPLANT)
    if well and kind == "p":
        box(cell, "nwell", device.x - WELL, device.y - WELL, position + WELL, device.top + WELL)

    # Contact sources and drains
    half = CUT_SIZE["licon"] / 2
    for index in contacts:
        x0, x1 = device.columns[index]
        if index == 0:
            centre = x0 + DIFF_END + half
        elif index == fingers:
            centre = x1 - DIFF_END - half
        else:
            centre = (x0 + x1) / 2
        placed = cuts(cell, "licon", centre - half, device.y, centre + half, device.top, 0, DIFF_SIDE)
        bottom = min(c[1] for c in placed)
        top = max(c[3] for c in placed)
        strip = box(cell, "li", centre - half, bottom - 0.08, centre + half, top + 0.08)
        device.li[index] = strip
        if met1:
            mcons = cuts(cell, "mcon", centre - half, strip[1], centre + half, strip[3], 0, 0)
            low = min(c[1] for c in mcons) - 0.06
            high = max(c[3] for c in mcons) + 0.06
            if (high - low) * 0.26 < AREA["met1"]:
                grow = (AREA["met1"] / 0.26 - (high - low)) / 2
                low, high = low - grow, high + grow
            device.met1[index] = box(cell, "met1", centre - 0.13, low, centre + 0.13, high)
    return device


def gate_strap(cell, device, side="above", gap=None, contacts=None):
    """Join every gate of a device with a poly bar beyond its diffusion and contact the bar.

    Returns the li bar over the contacts. The bar keeps the poly contacts 0.235 um from
    the diffusion, which holds for pdiff as well as ndiff.
    """
    half = CUT_SIZE["licon"] / 2
    gap = POLY_CONTACT_TO_DIFF - 0.08 if gap is None else gap
    height = CUT_SIZE["licon"] + 0.16
    if side == "above":
        y0 = device.top + gap
    elif side == "below":
        y0 = device.y - gap - height
    else:
        raise ValueError(f"gate strap side {side!r} is neither above nor below")
    x_left = device.gates[0][0]
    x_right = device.gates[-1][1]
    bar = box(cell, "poly", x_left, y0, x_right, y0 + height)
    for x0, x1 in device.gates:
        if side == "above":
            box(cell, "poly", x0, device.top, x1, y0 + height)
        else:
            box(cell, "poly", x0, y0, x1, device.y)
    centres = [device.gate_x(i) for i in range(device.fingers)] if contacts is None else contacts
    if len(centres) > 1 and centres[1] - centres[0] < CUT_SIZE["licon"] * 2:
        raise ValueError("gate contacts closer than their spacing")
    if min(centres) - half - 0.05 < x_left or max(centres) + half + 0.05 > x_right:
        # Widen the bar to enclose the outer contacts
        bar = box(cell, "poly", min(x_left, min(centres) - half - 0.05), y0,
                  max(x_right, max(centres) + half + 0.05), y0 + height)
    cy = y0 + height / 2
    for centre in centres:
        box(cell, "licon", centre - half, cy - half, centre + half, cy + half)
    box(cell, "npc", min(centres) - half - 0.1, cy - half - 0.1, max(centres) + half + 0.1, cy + half + 0.1)
    li = box(cell, "li", min(centres) - half - 0.08, cy - half, max(centres) + half + 0.08, cy + half)
    return {"poly": bar, "li": li}


def tap(cell, kind, x0, y0, x1, y1, met1=False):
    """Draw a contacted tap: 'p' is a p+ tap for the substrate, 'n' an n+ tap for a well.

    The caller draws the well around an n tap, 0.18 um clear of the tap.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"tap kind {kind!r} is neither 'n' nor 'p'")
    region = box(cell, "tap", x0, y0, x1, y1)
    x0, y0, x1, y1 = region
    box(cell, "psdm" if kind == "p" else "nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    wide = (x1 - x0) >= (y1 - y0)
    margin_x, margin_y = (0.12, DIFF_SIDE) if wide else (DIFF_SIDE, 0.12)
    placed = cuts(cell, "licon", x0, y0, x1, y1, margin_x, margin_y)
    lx0 = min(c[0] for c in placed)
    ly0 = min(c[1] for c in placed)
    lx1 = max(c[2] for c in placed)
    ly1 = max(c[3] for c in placed)
    if wide:
        li = box(cell, "li", lx0 - 0.08, ly0, lx1 + 0.08, ly1)
    else:
        li = box(cell, "li", lx0, ly0 - 0.08, lx1, ly1 + 0.08)
    result = {"tap": region, "li": li}
    if met1:
        mcons = cuts(cell, "mcon", li[0], li[1], li[2], li[3], 0.0, 0.0)
        mx0 = min(c[0] for c in mcons)
        my0 = min(c[1] for c in mcons)
        mx1 = max(c[2] for c in mcons)
        my1 = max(c[3] for c in mcons)
        if wide:
            result["met1"] = box(cell, "met1", mx0 - 0.06, my0 - 0.03, mx1 + 0.06, my1 + 0.03)
        else:
            result["met1"] = box(cell, "met1", mx0 - 0.03, my0 - 0.06, mx1 + 0.03, my1 + 0.06)
    return result


def mim(cell, x, y, width, length):
    """Draw a MIM capacitor of capm width by length with its lower left corner at (x, y).

    met3 is the bottom plate, 1 um around capm; the top plate is met4 over a via3 grid
    kept 0.2 um inside capm. Returns both plates.
    """
    capm = box(cell, "capm", x, y, x + width, y + length)
    bottom = box(cell, "met3", x - 1.0, y - 1.0, x + width + 1.0, y + length + 1.0)
    cuts(cell, "via3", capm[0], capm[1], capm[2], capm[3], 0.2, 0.2)
    top = box(cell, "met4", x, y, x + width, y + length)
    return {"capm": capm, "bottom": bottom, "top": top}


def new_library():
    return gdstk.Library(unit=1e-6, precision=1e-9)

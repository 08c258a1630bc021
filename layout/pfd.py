"""PFD half of the pfdcp cell"""

import math
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import primitives as pr  # noqa: E402

GATE_LENGTH = 0.15

# Column lengths along the row
# A column whose li strip enters the channel is 0.53 um long, so the strip clears the li pads of
# the poly contacts beside it by 0.17 um.
RAIL_SLOT = 0.34
CHANNEL_SLOT = 0.53
ISLAND_GAP = 0.27
EDGE = 0.2

# Heights across the row, from the top of the nfet diffusion
# The first and last tracks keep 0.4 um from the diffusion, so the poly contacts' li pads clear
# the li over the diffusion contacts.
N_MAX = 1.5
P_MAX = 3.0
TRACKS = 6
TRACK_PITCH = 0.40
TRACK_HEIGHT = 0.26
TRACK0 = 0.40
CHANNEL = TRACK0 + (TRACKS - 1) * TRACK_PITCH + 0.40
N_JUMPER = -N_MAX - 0.40
P_JUMPER = CHANNEL + P_MAX + 0.40
VSS_RAIL = -N_MAX - 0.95
VDD_RAIL = CHANNEL + P_MAX + 0.95
TAP_HEIGHT = 0.29
RAIL_HEIGHT = 0.34
BOTTOM = VSS_RAIL - TAP_HEIGHT / 2 - pr.IMPLANT
TOP = VDD_RAIL + TAP_HEIGHT / 2 + pr.WELL

# Nets of one gate that stay on its own side, joined by a jumper beyond the diffusion
LOCAL = {"mid", "top"}
RAILS = {"n": "vss", "p": "vdd"}


def track_y(track):
    return TRACK0 + track * TRACK_PITCH


# Gates as nfet and pfet chains: source or drain, (input, w), source or drain, ...
# A source or drain is a net, "" for shared diffusion with no contact, None for none,
# or "net|net" where the diffusion breaks between two contacts.
def inverter(wn, wp, fingers=1):
    chain_n, chain_p = ["vss"], ["vdd"]
    for finger in range(fingers):
        far = "y" if finger % 2 == 0 else "vss"
        chain_n += [("a", wn / fingers), far]
        chain_p += [("a", wp / fingers), far if far == "y" else "vdd"]
    return chain_n, chain_p


def nand2():
    return (["y", ("a", 1.0), "", ("b", 1.0), "vss"],
            ["vdd", ("a", 1.0), "y", ("b", 1.0), "vdd"])


def nand2_x3():
    return (["vss", ("b", 1.5), "mid", ("a", 1.5), "y", ("a", 1.5), "mid", ("b", 1.5), "vss"],
            ["vdd", ("b", 1.5), "y", ("a", 1.5), "vdd", ("a", 1.5), "y", ("b", 1.5), "vdd"])


def nor2_x2_p3():
    return (["y", ("a", 0.5), "vss", ("b", 0.5), "y", ("b", 0.5), "vss", ("a", 0.5), "y"],
            ["y", ("a", 3.0), "mid", ("b", 3.0), "vdd", ("b", 3.0), "mid", ("a", 3.0), "y"])


def aoi21():
    return (["vss", ("a2", 1.0), "", ("a1", 1.0), "y|y", ("b", 0.5), "vss"],
            ["top", ("a2", 2.0), "vdd", ("a1", 2.0), "top", ("b", 2.0), "y"])


def aoi21_x2():
    return (["vss", ("a2", 1.0), "mid", ("a1", 1.0), "y|y", ("b", 0.5), "vss",
             ("b", 0.5), "y|y", ("a1", 1.0), "mid", ("a2", 1.0), "vss"],
            ["top", ("a2", 2.0), "vdd", ("a1", 2.0), "top", ("b", 2.0), "y",
             ("b", 2.0), "top", ("a1", 2.0), "vdd", ("a2", 2.0), "top"])


def pass_gate():
    # Tie the nfet gate to vdd and the pfet gate to vss, each through the other row's empty slot
    return (["q", ("vdd", 0.75), "n2", None, None],
            [None, None, "n2", ("vss", 1.5), "q"])


class Row:
    """One stretch of the PFD row: gates side by side over a shared channel of met1 tracks."""

    def __init__(self, cell, tracks, x=0.0):
        self.cell = cell
        self.tracks = tracks
        self.x0 = x
        self.x = x + EDGE
        self.points = defaultdict(set)
        self.count = 0

    def track(self, net):
        if net not in self.tracks:
            raise KeyError(f"net {net} has no track in this row")
        return self.tracks[net]

    def side_need(self, entry, side):
        if entry is None or entry == "":
            return RAIL_SLOT
        if "|" in entry:
            return 2 * CHANNEL_SLOT + ISLAND_GAP
        if entry in LOCAL or entry == RAILS[side]:
            return RAIL_SLOT
        return CHANNEL_SLOT

    def gate(self, chains, pins):
        """Draw one gate at the row's cursor; pins maps its inputs and output to nets."""
        chain_n, chain_p = chains
        if len(chain_n) != len(chain_p) or len(chain_n) % 2 == 0:
            raise ValueError("nfet and pfet chains differ in length")
        self.count += 1
        local = {name: f"{name}{self.count}" for name in LOCAL}

        def net(name):
            if name in ("vdd", "vss"):
                return name
            if name in LOCAL:
                return local[name]
            if name not in pins:
                raise KeyError(f"gate pin {name} is not connected")
            return pins[name]

        # Lay out columns and gates along x
        columns, gates = [], []
        x = self.x
        for index, (entry_n, entry_p) in enumerate(zip(chain_n, chain_p)):
            if index % 2 == 0:
                length = max(self.side_need(entry_n, "n"), self.side_need(entry_p, "p"))
                columns.append((x, x + length))
                x += length
            else:
                gates.append((x, x + GATE_LENGTH))
                x += GATE_LENGTH
        self.x = x + ISLAND_GAP

        jumpers = {"n": defaultdict(list), "p": defaultdict(list)}
        for side, chain in (("n", chain_n), ("p", chain_p)):
            self.islands(side, chain, columns)
            for index in range(0, len(chain), 2):
                entry = chain[index]
                if entry is None or entry == "":
                    continue
                x0, x1 = columns[index // 2]
                if "|" in entry:
                    left, right = entry.split("|")
                    contacts = [(x0 + CHANNEL_SLOT / 2, left, self.width_at(chain, index, -1)),
                                (x1 - CHANNEL_SLOT / 2, right, self.width_at(chain, index, 1))]
                else:
                    contacts = [((x0 + x1) / 2, entry, self.width_at(chain, index))]
                for centre, name, w in contacts:
                    self.contact(side, pr.snap(centre), net(name), name in LOCAL, w, jumpers)

        for index in range(1, len(chain_n), 2):
            self.poly(gates[index // 2], chain_n[index], chain_p[index], net)

        # Join one-sided nets beyond the diffusion
        for side, level in (("n", N_JUMPER), ("p", P_JUMPER)):
            for name, xs in jumpers[side].items():
                if len(xs) < 2:
                    continue
                for centre in xs:
                    pr.box(self.cell, "mcon", centre - 0.085, level - 0.085, centre + 0.085, level + 0.085)
                pr.box(self.cell, "met1", min(xs) - 0.145, level - TRACK_HEIGHT / 2,
                       max(xs) + 0.145, level + TRACK_HEIGHT / 2)

    @staticmethod
    def width_at(chain, index, direction=0):
        """Width of the diffusion at a source or drain, from the gates beside it."""
        widths = []
        for step in ((-1, 1) if direction == 0 else (direction,)):
            neighbour = index + step
            if 0 <= neighbour < len(chain) and chain[neighbour] is not None:
                widths.append(chain[neighbour][1])
        if not widths:
            raise ValueError("a contact with no gate beside it")
        if len(set(widths)) > 1:
            raise ValueError(f"diffusion widths {widths} differ across one contact")
        return widths[0]

    def islands(self, side, chain, columns):
        """Draw the diffusion islands of one chain, broken at None and at 'a|b' contacts."""
        start = width = None
        for index, entry in enumerate(list(chain) + [None]):
            if entry is None:
                if start is not None:
                    if index % 2 == 0:
                        raise ValueError("a diffusion island ends on a gate")
                    self.diffusion(side, start, columns[(index - 1) // 2][1], width)
                start = width = None
            elif index % 2:
                if width is not None and abs(width - entry[1]) > 1e-9:
                    raise ValueError(f"an island with widths {width} and {entry[1]}")
                width = entry[1]
            else:
                x0, x1 = columns[index // 2]
                if "|" in entry:
                    if start is not None:
                        self.diffusion(side, start, x0 + CHANNEL_SLOT, width)
                    start, width = x1 - CHANNEL_SLOT, None
                elif start is None:
                    start = x0

    def diffusion(self, side, x0, x1, width):
        if side == "n":
            pr.box(self.cell, "diff", x0, -width, x1, 0.0)
        else:
            pr.box(self.cell, "diff", x0, CHANNEL, x1, CHANNEL + width)

    def contact(self, side, centre, name, local, width, jumpers):
        """Contact a source or drain and run its li strip to its rail, jumper or track."""
        if side == "n":
            y0, y1 = -width, 0.0
        else:
            y0, y1 = CHANNEL, CHANNEL + width
        placed = pr.cuts(self.cell, "licon", centre - 0.085, y0, centre + 0.085, y1, 0.0, pr.DIFF_SIDE)
        low = min(c[1] for c in placed) - 0.08
        high = max(c[3] for c in placed) + 0.08
        if name == RAILS[side]:
            target = VSS_RAIL if side == "n" else VDD_RAIL
        elif local:
            target = N_JUMPER if side == "n" else P_JUMPER
            jumpers[side][name].append(centre)
        elif name in ("vdd", "vss"):
            raise ValueError(f"{name} on the {side} side")
        else:
            target = track_y(self.track(name))
            self.points[name].add(centre)
        low, high = min(low, target - 0.085), max(high, target + 0.085)
        pr.box(self.cell, "li", centre - 0.085, low, centre + 0.085, high)

    def poly(self, gate, entry_n, entry_p, net):
        x0, x1 = gate
        centre = pr.snap((x0 + x1) / 2)
        if entry_n is not None and entry_p is not None:
            if entry_n[0] != entry_p[0]:
                raise ValueError(f"one poly column for inputs {entry_n[0]} and {entry_p[0]}")
            pr.box(self.cell, "poly", x0, -entry_n[1] - pr.POLY_OVERHANG, x1,
                   CHANNEL + entry_p[1] + pr.POLY_OVERHANG)
            name = net(entry_n[0])
            y = track_y(self.track(name))
            pr.poly_contact(self.cell, centre, y)
            self.points[name].add(centre)
        elif entry_n is not None:
            if entry_n[0] != "vdd":
                raise ValueError("an nfet-only gate must be tied to vdd")
            y = track_y(0)
            pr.box(self.cell, "poly", x0, -entry_n[1] - pr.POLY_OVERHANG, x1, y)
            pr.poly_contact(self.cell, centre, y)
            pr.box(self.cell, "li", centre - 0.085, y, centre + 0.085, VDD_RAIL)
        elif entry_p is not None:
            if entry_p[0] != "vss":
                raise ValueError("a pfet-only gate must be tied to vss")
            y = track_y(TRACKS - 1)
            pr.box(self.cell, "poly", x0, y, x1, CHANNEL + entry_p[1] + pr.POLY_OVERHANG)
            pr.poly_contact(self.cell, centre, y)
            pr.box(self.cell, "li", centre - 0.085, VSS_RAIL, centre + 0.085, y)

    def finish(self, exits=(), right=None):
        """Close the stretch: implants, well, rails, npc and the met1 tracks.

        Nets in exits run to the stretch's left or right edge, given as (net, 'left'|'right').
        Returns the stretch's x extent.
        """
        x0 = self.x0
        x1 = pr.snap(self.x - ISLAND_GAP + EDGE) if right is None else right
        cell = self.cell
        pr.box(cell, "nsdm", x0, -N_MAX - pr.IMPLANT, x1, pr.IMPLANT)
        pr.box(cell, "psdm", x0, CHANNEL - pr.IMPLANT, x1, CHANNEL + P_MAX + pr.IMPLANT)
        pr.box(cell, "nwell", x0, CHANNEL - pr.WELL, x1, TOP)
        pr.box(cell, "npc", x0, track_y(0) - 0.185, x1, track_y(TRACKS - 1) + 0.185)

        # Draw the rails over their taps
        # The taps stop 0.18 um short of the ends, so the n+ tap stays inside the well at the row's ends.
        for kind, y in (("p", VSS_RAIL), ("n", VDD_RAIL)):
            pr.box(cell, "tap", x0 + pr.WELL, y - TAP_HEIGHT / 2, x1 - pr.WELL, y + TAP_HEIGHT / 2)
            pr.box(cell, "psdm" if kind == "p" else "nsdm", x0, y - TAP_HEIGHT / 2 - pr.IMPLANT,
                   x1, y + TAP_HEIGHT / 2 + pr.IMPLANT)
            pr.cuts(cell, "licon", x0 + pr.WELL, y - 0.085, x1 - pr.WELL, y + 0.085, 0.12, 0.0)
            pr.box(cell, "li", x0, y - 0.085, x1, y + 0.085)
            pr.cuts(cell, "mcon", x0, y - 0.085, x1, y + 0.085, 0.1, 0.0)
            pr.box(cell, "met1", x0, y - RAIL_HEIGHT / 2, x1, y + RAIL_HEIGHT / 2)

        # Draw the tracks and check that no two nets meet
        spans = defaultdict(list)
        sides = defaultdict(set)
        for name, side in exits:
            sides[name].add(side)
        for name, xs in self.points.items():
            y = track_y(self.track(name))
            for centre in xs:
                pr.box(cell, "mcon", centre - 0.085, y - 0.085, centre + 0.085, y + 0.085)
            left, right_end = min(xs) - 0.145, max(xs) + 0.145
            if "left" in sides[name]:
                left = x0
            if "right" in sides[name]:
                right_end = x1
            if right_end - left < 0.37:
                middle = (left + right_end) / 2
                left, right_end = middle - 0.185, middle + 0.185
            spans[self.track(name)].append((left, right_end, name))
            pr.box(cell, "met1", left, y - TRACK_HEIGHT / 2, right_end, y + TRACK_HEIGHT / 2)
        for track, pieces in spans.items():
            pieces.sort()
            for (_, end, first), (start, _, second) in zip(pieces, pieces[1:]):
                if start - end < 0.14:
                    raise ValueError(f"nets {first} and {second} meet on track {track}")
        for name in list(sides):
            if name not in self.points:
                raise KeyError(f"exit {name} has no track here")
        self.x1 = x1
        return x0, x1

    def riser(self, name, x, top=TOP):
        """Take a net from its track up on met2 to the stretch's top edge and return the pin's centre."""
        y = track_y(self.track(name))
        xs = self.points[name]
        if not xs:
            raise KeyError(f"net {name} has no track here")
        pr.via_stack(self.cell, x, y, "met1", "met2")
        pr.box(self.cell, "met2", x - 0.13, y, x + 0.13, top)
        return (x, top - 0.2)


# Tracks of the flip-flop and driver, and of the reset logic between the two paths
PATH_TRACKS = {"clk": 0, "q": 1, "rst": 2, "m": 3, "mb": 4, "qb": 5,
               "n1": 2, "n2": 3, "out": 4, "outb": 5}
RESET_TRACKS = {"d2": 0, "qup": 1, "qdn": 1, "rst": 2, "en": 3, "both": 4, "d1": 5}


def draw_path(lib):
    """One flip-flop and its output driver, from the reset logic's side outwards."""
    cell = lib.new_cell("pfd_path")
    row = Row(cell, PATH_TRACKS)
    row.gate(nor2_x2_p3(), {"a": "rst", "b": "qb", "y": "q"})
    row.gate(aoi21_x2(), {"a1": "clk", "a2": "m", "b": "q", "y": "qb"})
    row.gate(inverter(0.5, 1.0), {"a": "m", "y": "mb"})
    row.gate(aoi21(), {"a1": "clk", "a2": "mb", "b": "rst", "y": "m"})
    row.gate(inverter(1.0, 2.0), {"a": "q", "y": "n1"})
    row.gate(inverter(2.0, 4.0, 2), {"a": "n1", "y": "out"})
    row.gate(pass_gate(), {"q": "q", "n2": "n2"})
    row.gate(inverter(2.0, 4.0, 2), {"a": "n2", "y": "outb"})
    x0, x1 = row.finish(exits=[("q", "left"), ("rst", "left"), ("clk", "right")], right=pr.snap(row.x + 1.0))

    # Bring the clock and both outputs up to the top edge
    pins = {}
    pins["clk"] = row.riser("clk", x1 - 0.4)
    out_x = sorted(row.points["out"])
    outb_x = sorted(row.points["outb"])
    pins["out"] = row.riser("out", out_x[-1])
    pins["outb"] = row.riser("outb", outb_x[-1])
    return cell, pins, (x0, x1)


def reset_row(cell, pad):
    row = Row(cell, RESET_TRACKS)
    row.x += pad
    row.gate(nand2_x3(), {"a": "d2", "b": "en", "y": "rst"})
    row.gate(nand2(), {"a": "qup", "b": "qdn", "y": "both"})
    row.gate(inverter(2.0, 4.0, 2), {"a": "both", "y": "d1"})
    row.gate(inverter(1.5, 3.0), {"a": "d1", "y": "d2"})
    return row


def draw_reset(lib):
    """Both-high detector, the MIM delay and the reset NAND.

    The both-high NAND sits where qup and qdn reach it over equal lengths from the two edges,
    and the tracks beside theirs (d2 and rst) run the whole width.
    """
    trial = reset_row(gdstk.Cell("trial"), 0.0)
    left = min(trial.points["qup"]) - trial.x0
    right = trial.x - ISLAND_GAP + EDGE - max(trial.points["qdn"])
    pad = pr.snap(max(0.0, right - left))
    cell = lib.new_cell("pfd_reset")
    row = reset_row(cell, pad)
    right_edge = pr.snap(max(row.points["qdn"]) + left + pad)
    x0, x1 = row.finish(exits=[("qup", "left"), ("qdn", "right"), ("rst", "left"), ("rst", "right"),
                               ("d2", "left"), ("d2", "right")], right=right_edge)
    return cell, row, (x0, x1)


def build(lib):
    """Draw the PFD half and return its cell and the centres of its pins on met2, by net."""
    path, path_pins, (path_x0, path_x1) = draw_path(lib)
    reset_cell, reset, (reset_x0, reset_x1) = draw_reset(lib)
    cell = lib.new_cell("pfd_half")

    # Mirror the paths about the reset logic
    width = path_x1 - path_x0
    cell.add(gdstk.Reference(path, (reset_x0, 0), rotation=math.pi, x_reflection=True))
    cell.add(gdstk.Reference(path, (reset_x1, 0)))
    cell.add(gdstk.Reference(reset_cell, (0, 0)))

    pins = {}
    for name, (x, y) in path_pins.items():
        mirrored = {"clk": "ref", "out": "up", "outb": "upb"}[name]
        direct = {"clk": "fb", "out": "dn", "outb": "dnb"}[name]
        pins[mirrored] = (pr.snap(reset_x0 - (x - path_x0)), y)
        pins[direct] = (pr.snap(reset_x1 + (x - path_x0)), y)

    # Place the delay capacitor under the reset logic
    # Its top plate joins d1 on met4 and its bottom plate is kept 1.25 um clear of d1's met3 pad.
    capm = 2.0
    d1_x = sorted(reset.points["d1"])
    stack_x = pr.snap((d1_x[0] + d1_x[-1]) / 2)
    stack_y = track_y(RESET_TRACKS["d1"])
    pads = pr.via_stack(reset_cell, stack_x, stack_y, "met1", "met4", horizontal=False)
    plate_top = pads["met3"][1] - 1.25
    centre = (min(reset.points["qup"]) + max(reset.points["qdn"])) / 2
    cap_x = pr.snap(centre - capm / 2)
    cap_y = pr.snap(plate_top - 1.0 - capm)
    plates = pr.mim(reset_cell, cap_x, cap_y, capm, capm)
    strap_x0 = min(plates["top"][0], pads["met4"][0])
    strap_x1 = max(plates["top"][2], pads["met4"][2])
    pr.box(reset_cell, "met4", plates["top"][0], plates["top"][3] - 0.4, plates["top"][2], pads["met4"][1] + 0.4)
    pr.box(reset_cell, "met4", strap_x0, pads["met4"][1], strap_x1, pads["met4"][1] + 0.4)
    for x in (plates["bottom"][0] + 0.5, plates["bottom"][2] - 0.5):
        pr.via_stack(reset_cell, x, VSS_RAIL, "met1", "met3", horizontal=False)

    # Bring the enable down from the top edge
    en_x = sorted(reset.points["en"])
    pins["en"] = reset.riser("en", en_x[0])
    bounds = (reset_x0 - width, reset_x1 + width)
    return cell, pins, bounds


def main():
    lib = pr.new_library()
    half, pins, bounds = build(lib)
    top = lib.new_cell("pfd")
    top.add(gdstk.Reference(half))
    for name, (x, y) in pins.items():
        pr.label(top, "met2", name, x, y)
    pr.label(top, "met1", "vdd", bounds[0] + 0.5, VDD_RAIL)
    pr.label(top, "met1", "vss", bounds[0] + 0.5, VSS_RAIL)
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pfd.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()

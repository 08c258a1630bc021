"""PFD and charge pump cell"""

import argparse
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cp  # noqa: E402
import pfd  # noqa: E402
import primitives as pr  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Channel between the PFD's top edge and the pump's bottom edge, on met4
FIRST_TRACK = 0.7
TRACK_PITCH = 1.3
CHANNEL = FIRST_TRACK + 2 * TRACK_PITCH + 0.7
# en takes the track nearest the PFD, so the up and dn spines' met3 passes no riser's via.
TRACK_OF = {"en": 0, "up": 1, "dn": 1, "upb": 2, "dnb": 2}


def subckt_ports(path, name):
    """Read the ports of one .subckt from a SPICE file."""
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt[ \t]+{re.escape(name)}(?![^ \t\n])([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"no .subckt {name} in {path}")
    ports = [word for word in match.group(1).split() if "=" not in word]
    if not ports:
        raise ValueError(f".subckt {name} in {path} has no ports")
    return ports


def label_ports(cell, ports, places):
    """Label each port at its place, given as (layer, x, y); fail on a port with no place."""
    missing = [port for port in ports if port not in places]
    if missing:
        raise KeyError(f"no drawn place for port {', '.join(missing)}")
    for port in ports:
        layer, x, y = places[port]
        pr.label(cell, layer, port, x, y)


def build(lib):
    """Place the PFD half under the pump and wire the two; return the top cell and its port places."""
    half, pfd_pins, (pfd_left, pfd_right) = pfd.build(lib)
    pump = cp.draw(lib, labels=False)
    top = lib.new_cell("pfdcp")

    # Centre the PFD under the pump's up and dn spines
    # Both paths then see equal wires to the pump, at the cost of a wider cell.
    spine_centre = (pump.ports["up"][1] + pump.ports["dn"][1]) / 2
    pfd_centre = (pfd_pins["up"][0] + pfd_pins["dn"][0]) / 2
    dx = pr.snap(spine_centre - pfd_centre)
    dy = pr.snap(-pfd.TOP - CHANNEL)
    top.add(gdstk.Reference(half, (dx, dy)))
    top.add(gdstk.Reference(pump.cell, (0, 0)))

    # Join the PFD's met2 risers to the pump's met3 spines across the channel on met4
    for net, track in TRACK_OF.items():
        layer, spine_x, spine_y = pump.ports[net]
        if layer != "met3":
            raise ValueError(f"pump port {net} is on {layer}, not met3")
        riser_x = pfd_pins[net][0] + dx
        y = pr.snap(dy + pfd.TOP + FIRST_TRACK + track * TRACK_PITCH)
        pr.box(top, "met2", riser_x - 0.13, dy + pfd.TOP - 0.4, riser_x + 0.13, y)
        pr.via_stack(top, riser_x, y, "met2", "met4", horizontal=False)
        pr.box(top, "met3", spine_x - cp.SPINE_WIDTH / 2, y, spine_x + cp.SPINE_WIDTH / 2, 0.5)
        pr.via_stack(top, spine_x, y, "met3", "met4", horizontal=False)
        pr.box(top, "met4", min(riser_x, spine_x) - 0.2, y - 0.2, max(riser_x, spine_x) + 0.2, y + 0.2)

    # Run the pump's supply spines down onto the PFD's rails
    for net, rail in (("vdd", pfd.VDD_RAIL), ("vss", pfd.VSS_RAIL)):
        layer, x, _ = pump.ports[net]
        if not dx + pfd_left + 1.0 < x < dx + pfd_right - 1.0:
            raise ValueError(f"pump {net} spine at x = {x} misses the PFD's rails")
        y = pr.snap(dy + rail)
        pr.box(top, "met3", x - cp.SPINE_WIDTH / 2, y, x + cp.SPINE_WIDTH / 2, 0.5)
        pr.via_stack(top, x, y, "met1", "met3", horizontal=False)

    places = {name: pump.ports[name] for name in ("vdd", "vss", "iref", "out", "en")}
    for name in ("ref", "fb"):
        x, y = pfd_pins[name]
        places[name] = ("met2", x + dx, y + dy)
    return top, places


def draw_png(gds, png, title):
    """Plot the GDS's top cell, flattened, layer by layer: the whole cell and the PFD half enlarged."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = [("nwell", "#d8d8a0"), ("diff", "#40b040"), ("tap", "#208020"), ("poly", "#d03030"),
               ("li", "#8080ff"), ("met1", "#3060c0"), ("met2", "#c060c0"), ("met3", "#d09030"),
               ("capm", "#606060"), ("met4", "#40a0a0")]
    library = gdstk.read_gds(str(gds))
    cell = library.top_level()[0]
    polygons = cell.get_polygons()
    half = [reference for reference in cell.references if reference.cell.name == "pfd_half"]
    if len(half) != 1:
        raise ValueError(f"{gds} has {len(half)} PFD halves in its top cell")
    (hx0, hy0), (hx1, hy1) = half[0].bounding_box()
    (x0, y0), (x1, y1) = cell.bounding_box()

    figure, (whole, detail) = plt.subplots(2, 1, figsize=(9, 14), dpi=150, height_ratios=[3, 1])
    for axes in (whole, detail):
        for name, colour in colours:
            layer, datatype = pr.LAYER[name]
            points = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
            if points:
                axes.add_collection(PolyCollection(points, facecolors=colour, edgecolors="none",
                                                   alpha=0.45, label=name))
        for text in cell.get_labels():
            axes.annotate(text.text, text.origin, fontsize=7, color="black")
        axes.set_aspect("equal")
        axes.set_xlabel("um")
        axes.set_ylabel("um")
    whole.set_xlim(x0 - 1, x1 + 1)
    whole.set_ylim(y0 - 1, y1 + 1)
    whole.set_title(f"{title}: whole cell, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    whole.legend(loc="upper right", fontsize=6, ncol=2)
    detail.set_xlim(hx0 - 0.5, hx1 + 0.5)
    detail.set_ylim(hy0 - 0.5, hy1 + 4.0)
    detail.set_title("PFD half and the channel to the pump", fontsize=9)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/gds/pfdcp.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc/img/pfdcp_layout.png"))
    parser.add_argument("--no-png", action="store_true", help="write the GDS alone")
    args = parser.parse_args()

    lib = pr.new_library()
    print("drawing the PFD half and the pump")
    top, places = build(lib)
    ports = subckt_ports(ROOT / "spice/pfdcp.sp", "pfdcp")
    label_ports(top, ports, places)
    gds = Path(args.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(gds))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {gds}: {x1 - x0:.2f} x {y1 - y0:.2f} um, ports {' '.join(ports)}")
    if not args.no_png:
        draw_png(gds, Path(args.png), "pfdcp, drawn by layout/pfdcp.py")
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()

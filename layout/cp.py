"""Charge pump half of the PFD and pump cell"""

import argparse
from dataclasses import dataclass, field

from passives import res_high_po
from primitives import box, cuts, gate_strap, label, mim, mos, new_library, snap, tap, via_stack

# Routing pitches and widths
TRACK = 0.5
TRACK_WIDTH = 0.32
SPINE = 0.8
SPINE_WIDTH = 0.4
STUB_WIDTH = 0.26

# Row geometry
FINGER_GAP = 0.35
STRAP_GAP = 0.4
TAP_HEIGHT = 0.41
TAP_CLEAR = 0.4
TAP_OVERHANG = 1.0
ROW_LEFT = 2.0

# Capacitors along the top
CAP_SIDE = 16.0
CAP_PITCH = 19.5
CAP_LANDING = 1.0

# Farthest that a supply spine may lie from the centre of up and dn
SUPPLY_REACH = 20.0

PORTS = ["vdd", "vss", "up", "upb", "dn", "dnb", "en", "iref", "out"]
EDGE_PORTS = ["vdd", "vss", "up", "upb", "dn", "dnb", "en", "iref"]


@dataclass(frozen=True)
class Finger:
    kind: str
    w: float
    l: float
    source: str
    gate: str
    drain: str


@dataclass(frozen=True)
class Resistor:
    length: float
    ends: tuple


@dataclass
class Row:
    kind: str
    items: list
    bottom: float = 0.0
    top: float = 0.0


@dataclass
class Stub:
    x: float
    y: float
    net: str
    channel: int
    side: str


@dataclass
class Drawn:
    """The drawn pump: its cell, and each port's metal as (layer, x, y) in the cell's um."""
    cell: object
    ports: dict = field(default_factory=dict)
    width: float = 0.0
    height: float = 0.0


def dummy(kind, w, l):
    rail = "vss" if kind == "n" else "vdd"
    return Finger(kind, w, l, rail, rail, rail)


def guarded(items):
    """Put a dummy of the end device's size at each end of a row of fingers."""
    first, last = items[0], items[-1]
    return [dummy(first.kind, first.w, first.l)] + list(items) + [dummy(last.kind, last.w, last.l)]


def centroid(half, centre=()):
    """Mirror a half row about its centre, so that each device's fingers share one centroid."""
    return list(half) + list(centre) + list(reversed(half))


# Switch gates: kind, inputs, output and size, as in the pump's netlist
# Each pair is cross-coupled, so the gate that turns one switch off waits for the gate that turns
# the other on. Every gate has the same size, the NMOS and PMOS scale, and its inputs run from
# the output down the stack.
GATES = [("nor", ("up", "sw_up_dump"), "sw_up_out", (3, 3)),
         ("nor", ("upb", "sw_up_out", "enb"), "sw_up_dump", (3, 3)),
         ("inv", ("en",), "enb", (1, 1)),
         ("nand", ("dn", "sw_dn_out", "en"), "sw_dn_dump", (3, 3)),
         ("nand", ("dnb", "sw_dn_dump"), "sw_dn_out", (3, 3))]
GATE_FINGER = 3.0


def logic(kind):
    """Fingers of one polarity for the switch gates: series where the gate stacks, else parallel."""
    rail = "vss" if kind == "n" else "vdd"
    fingers = []
    for gate, inputs, output, size in GATES:
        if gate == "inv":
            fingers.append(Finger(kind, 0.5 if kind == "n" else 1.0, 0.15, rail, inputs[0], output))
            continue
        series = (gate == "nand") == (kind == "n")
        scale = size[0] if kind == "n" else size[1]
        w = scale * (1.0 if gate == "nand" else (0.5 if kind == "n" else 2.0))

        # Split wide devices into equal fingers
        count = -int(-round(w / GATE_FINGER, 6) // 1)
        w = snap(w / count)
        if series:
            nodes = [output] + [f"{output}_mid{index}" for index in range(1, len(inputs))] + [rail]
            fingers += [Finger(kind, w, 0.15, nodes[index + 1], net, nodes[index])
                        for index, net in enumerate(inputs)] * count
        else:
            fingers += [Finger(kind, w, 0.15, rail, net, output) for net in inputs] * count
    return fingers


def interleaved(first, second, count):
    """Fingers of two matched devices, count of each, in ABBA order where count is even."""
    if count == 1:
        return [first, second]
    return centroid([first], [second] * 2) * (count // 2)


def amplifier(kind, prefix, inp, output, pair, load):
    """Input pair between dummies, then load, of one polarity of a pump transconductor.

    pair and load give each device's finger width and finger count.
    """
    rail = "vss" if kind == "n" else "vdd"
    near, far = (prefix + "_a", prefix + "_c") if kind == "n" else (prefix + "_c", prefix + "_a")
    pair_l, load_l = (0.5, 1) if kind == "n" else (0.3, 0.3)
    tail = f"{prefix}_t{kind}"
    first = Finger(kind, pair[0], pair_l, tail, inp, near)
    second = Finger(kind, pair[0], pair_l, tail, "out", output)
    diode = Finger(kind, load[0], load_l, rail, far, far)
    mirror = Finger(kind, load[0], load_l, rail, far, output)
    return guarded(interleaved(first, second, pair[1])) + interleaved(diode, mirror, load[1])


def floorplan():
    """Rows from the bottom up, each a list of single fingers or resistors."""
    n, p = "n", "p"

    # Interleave the sink units about the NMOS bias mirror, two fingers a unit
    sink = Finger(n, 1.5, 1, "vss", "vg", "xs")
    sink_rep = Finger(n, 1.5, 1, "vss", "vg", "xr")
    bias_n1 = Finger(n, 1.5, 1, "vss", "nb", "x1")
    bias_n3 = Finger(n, 1.5, 1, "vss", "nb", "pbc")
    tails = [Finger(n, 0.75, 1, "vss", "nb", "rep_tn"), Finger(n, 0.75, 1, "vss", "nb", "dmp_tn")]
    sinks = guarded(centroid([sink, sink_rep] * 5, [bias_n1, bias_n3, bias_n3, bias_n1])) + guarded(tails)

    # Mirror the sink cascodes likewise
    casc = Finger(n, 2, 0.5, "xs", "nbc", "ns")
    casc_rep = Finger(n, 2, 0.5, "xr", "nbc", "nr")
    casc_n1 = Finger(n, 2, 0.5, "x1", "nbc", "nb")
    sink_cascodes = guarded(centroid([casc, casc_rep] * 5, [casc_n1, casc_n1]))

    # Line up the down switches, their gates, amplifier NMOS and dump sink
    # The gates sit beside the switches to keep the switch gate lines short.
    switches_n = [Finger(n, 1, 0.15, "ns", "sw_dn_out", "out"),
                  Finger(n, 1, 0.15, "ns", "sw_dn_dump", "dump")]
    replica_n = [Finger(n, 1, 0.15, "nr", "vdd", "rep")]
    dump_sink = [Finger(n, 3.5, 0.5, "vss", "gd", "dump")] * 2
    amplifiers_n = (switches_n + logic(n) + replica_n + amplifier(n, "rep", "rep", "vg", (0.5, 2), (0.5, 1))
                    + amplifier(n, "dmp", "dump", "gd", (2, 2), (1, 2)) + dump_sink)

    # Add the bias resistors
    resistors = [Resistor(23, ("nbc", "nb")), Resistor(23, ("pb", "pbc"))]

    # Line up the up switches, their gates and amplifier PMOS
    switches_p = [Finger(p, 2, 0.15, "pu", "sw_up_out", "out"),
                  Finger(p, 2, 0.15, "pu", "sw_up_dump", "dump")]
    replica_p = [Finger(p, 2, 0.15, "pr", "vss", "rep")]
    amplifiers_p = (switches_p + logic(p) + replica_p + amplifier(p, "rep", "rep", "vg", (2.5, 2), (1, 1))
                    + amplifier(p, "dmp", "dump", "gd", (5, 4), (2, 2)))

    # Interleave the source cascodes about the diode's cascode
    up_casc = Finger(p, 4.5, 0.5, "yu", "pbc", "pu")
    rep_casc = Finger(p, 4.5, 0.5, "yr", "pbc", "pr")
    diode_casc = Finger(p, 4.5, 0.5, "yd", "pbc", "iref")
    bias_casc = Finger(p, 4.5, 0.5, "y3", "pbc", "pb")
    source_cascodes = guarded([bias_casc] + centroid([up_casc, rep_casc] * 5, [diode_casc] * 2) + [bias_casc])

    # Interleave the source units about the reference diode
    up_unit = Finger(p, 5, 1, "vdd", "iref", "yu")
    rep_unit = Finger(p, 5, 1, "vdd", "iref", "yr")
    diode = Finger(p, 5, 1, "vdd", "iref", "yd")
    bias_p3 = Finger(p, 5, 1, "vdd", "pb", "y3")
    sources = guarded([bias_p3] + centroid([up_unit, rep_unit] * 5, [diode] * 2) + [bias_p3])

    # Group the dump load, NMOS bias feed and amplifier tails
    dump_load = Finger(p, 5, 1, "vdd", "iref", "dump")
    feed = Finger(p, 5, 1, "vdd", "iref", "nbc")
    tails_p = [Finger(p, 2.5, 1, "vdd", "iref", "rep_tp"), Finger(p, 2.5, 1, "vdd", "iref", "dmp_tp")]
    loads = guarded([dump_load] * 6 + [feed] + tails_p + [feed] + [dump_load] * 6)

    return [Row("n", sinks), Row("n", sink_cascodes), Row("n", amplifiers_n), Row("p", amplifiers_p),
            Row("p", source_cascodes), Row("p", sources), Row("p", loads), Row("res", resistors)]


def finger_width(finger):
    return 2 * 0.285 + finger.l


def row_height(row):
    if row.kind == "res":
        return 0.8 + 0.35 + 0.8
    return TAP_HEIGHT + TAP_CLEAR + max(f.w for f in row.items) + STRAP_GAP + 0.4


def cap_plan():
    """Capacitors from the left along the top: (top plate, bottom plate) and each plate's stub."""
    plates = [("vg", "rep"), ("gd", "dump"), ("dump", "vss")]
    stubs = []
    for index, (top, bottom) in enumerate(plates):
        x = ROW_LEFT + 1.0 + index * CAP_PITCH
        stubs.append((x + 3.0, "bottom", bottom))
        stubs.append((x + CAP_SIDE - 3.0, "top", top))
    return plates, stubs


def draw_finger(cell, finger, x, y, channel):
    """Draw one finger with its gate bar above; return its stubs."""
    device = mos(cell, finger.kind, finger.w, finger.l, 1, x, y, implant=False, well=False, met1=True)
    strap = gate_strap(cell, device, "above", gap=STRAP_GAP)
    gate_x = device.gate_x(0)
    gate_y = snap((strap["li"][1] + strap["li"][3]) / 2)
    via_stack(cell, gate_x, gate_y, "li", "met1", horizontal=False)
    stubs = [Stub(gate_x, gate_y, finger.gate, channel + 1, "below")]
    for column, net in ((0, finger.source), (1, finger.drain)):
        strip = device.met1[column]
        stubs.append(Stub(device.column_x(column), strip[3], net, channel, "above"))
    return stubs


def draw_row(cell, row, channel):
    stubs = []
    if row.kind == "res":
        x = ROW_LEFT + 3.0
        for resistor in row.items:
            heads = res_high_po(cell, x, row.bottom + 0.8, resistor.length)
            for head, net in zip(heads, resistor.ends):
                stubs.append(Stub(snap((head[0] + head[2]) / 2), head[1], net, channel + 1, "below"))
            x += resistor.length + 2 * 2.08 + 4.0
        return stubs, x

    # Draw the fingers
    y = row.bottom + TAP_HEIGHT + TAP_CLEAR
    x = ROW_LEFT + TAP_OVERHANG
    for finger in row.items:
        stubs += draw_finger(cell, finger, x, y, channel)
        x += finger_width(finger) + FINGER_GAP
    right = x - FINGER_GAP

    # Add the implant and the tap
    implant = "nsdm" if row.kind == "n" else "psdm"
    box(cell, implant, ROW_LEFT + TAP_OVERHANG - 0.125, y - 0.125, right + 0.125,
        y + max(f.w for f in row.items) + 0.125)
    rail = "vss" if row.kind == "n" else "vdd"
    strip = tap(cell, "p" if row.kind == "n" else "n", ROW_LEFT, row.bottom, right + TAP_OVERHANG,
                row.bottom + TAP_HEIGHT)
    middle = snap((strip["li"][1] + strip["li"][3]) / 2)
    for tap_x in (ROW_LEFT + 0.3, right + TAP_OVERHANG - 0.3):
        pads = via_stack(cell, tap_x, middle, "li", "met1", horizontal=False)
        stubs.append(Stub(tap_x, pads["met1"][3], rail, channel, "above"))
    return stubs, right + TAP_OVERHANG


def allocate_spines(nets, wanted, reserved, width, alone=(), first=()):
    """Give each net a met3 spine on the pitch grid, nearest its wanted x and clear of reserved x.

    Nets in alone are placed first and keep the slots beside them empty, then nets in first.
    """
    slots = [snap(0.6 + index * SPINE) for index in range(int((width - 1.2) / SPINE) + 1)]
    free = [x for x in slots if all(abs(x - r) >= SPINE + 0.2 for r in reserved)]
    placed = {}
    for net in sorted(nets, key=lambda n: (n not in alone, n not in first, wanted[n])):
        if not free:
            raise ValueError("no spine slot left for " + net)
        best = min(free, key=lambda x: abs(x - wanted[net]))
        placed[net] = best
        free = [x for x in free if abs(x - best) > (1.5 * SPINE if net in alone else 0.0)]
    return placed


def switching(net):
    return net in ("up", "upb", "dn", "dnb", "en", "enb") or net.startswith("sw_")


def pack(spans, side):
    """Share tracks between nets whose spans leave room for a via between them.

    Returns each net's track number counted from the channel's bottom. The output gets
    a track of its own on the channel's middle side, the switching nets the far side and
    the quiet nets the tracks between, to keep the output's neighbours quiet.
    """
    classes = [[net for net in spans if switching(net)],
               [net for net in spans if not switching(net) and net != "out"],
               [net for net in spans if net == "out"]]
    if side == "above":
        classes.reverse()
    number = {}
    count = 0
    for nets in classes:
        ends = []
        for net in sorted(nets, key=lambda n: spans[n][0]):
            left, right = spans[net]
            for index, end in enumerate(ends):
                if end + 1.0 <= left:
                    ends[index] = right
                    number[net] = count + index
                    break
            else:
                number[net] = count + len(ends)
                ends.append(right)
        count += len(ends)
    return number, count


def draw(library, labels=True):
    """Draw the pump as its own cell 'cp' and return it with its port positions.

    Ports vdd, vss, up, upb, dn, dnb, en and iref are met3 spines that end on the cell's
    bottom edge (y = 0), where the level above joins them; out is a met3 spine near the
    left edge. Drawn.ports gives each as (layer, x, y), a point on that metal.
    """
    cell = library.new_cell("cp")
    rows = floorplan()
    plates, cap_stubs = cap_plan()
    top_channel = len(rows)

    # Find the stubs along x from a trial drawing, as x does not depend on height
    trial = new_library().new_cell("trial")
    stubs = []
    right = 0.0
    for index, row in enumerate(rows):
        row_stubs, row_right = draw_row(trial, row, index)
        stubs += row_stubs
        right = max(right, row_right)
    width = snap(max(right, ROW_LEFT + 1.0 + len(plates) * CAP_PITCH) + 1.0)
    reach = {}
    for stub in stubs:
        reach.setdefault((stub.channel, stub.side, stub.net), []).append(stub.x)
    for x, _, net in cap_stubs:
        reach.setdefault((top_channel, "above", net), []).append(x)

    # Choose spines for nets on several tracks, ports and capacitors
    keys_of = {}
    for key in reach:
        keys_of.setdefault(key[2], []).append(key)
    spun = [net for net, keys in keys_of.items() if len(keys) > 1 or net in PORTS]
    wanted = {net: sum(x for key in keys_of[net] for x in reach[key])
              / sum(len(reach[key]) for key in keys_of[net]) for net in spun}
    wanted["out"] = 0.0

    # Keep the supply spines within reach of the PFD's rails, which are centred under up and dn
    centre = (wanted["up"] + wanted["dn"]) / 2
    for net in ("vdd", "vss"):
        wanted[net] = min(max(wanted[net], centre - SUPPLY_REACH), centre + SUPPLY_REACH)
    spines = allocate_spines(spun, wanted, [x for x, _, _ in cap_stubs], width, alone=["out"],
                             first=["vdd", "vss"])
    for key in reach:
        if key[2] in spines:
            reach[key].append(spines[key[2]])

    # Pack each channel's tracks
    number = {}
    counts = {}
    for channel in range(top_channel + 1):
        for side in ("below", "above"):
            spans = {key[2]: (min(xs) - 0.3, max(xs) + 0.3) for key, xs in reach.items()
                     if key[:2] == (channel, side)}
            numbers, counts[(channel, side)] = pack(spans, side)
            for net, index in numbers.items():
                number[(channel, side, net)] = index

    # Stack the channels and rows from the bottom up
    track_y = {}
    y = 0.0
    for channel in range(top_channel + 1):
        y += 0.6
        for side in ("below", "above"):
            # Keep one output track where both sides reach it
            if side == "above" and (channel, "below", "out") in number and (channel, "above", "out") in number:
                y -= TRACK
            for key, index in number.items():
                if key[:2] == (channel, side):
                    track_y[key] = snap(y + index * TRACK)
            y += counts[(channel, side)] * TRACK
        y += 0.2
        if channel == top_channel:
            break
        rows[channel].bottom = snap(y)
        rows[channel].top = snap(y + row_height(rows[channel]))
        y = rows[channel].top

    stubs = []
    for index, row in enumerate(rows):
        stubs += draw_row(cell, row, index)[0]

    # Draw the capacitors, each plate with a met3 stub down to the top channel
    cap_bottom = snap(y + 2.0 + CAP_LANDING + 0.5)
    for index, (top, bottom) in enumerate(plates):
        x = ROW_LEFT + 1.0 + index * CAP_PITCH
        mim(cell, x + 1.0, cap_bottom + 1.0, CAP_SIDE, CAP_SIDE)
    for x, plate, net in cap_stubs:
        track = track_y[(top_channel, "above", net)]
        if plate == "bottom":
            box(cell, "met3", x - SPINE_WIDTH / 2, track - 0.2, x + SPINE_WIDTH / 2, cap_bottom + 0.5)
        else:
            landing = cap_bottom - 0.5 - CAP_LANDING
            box(cell, "met4", x - 0.5, landing, x + 0.5, cap_bottom + 1.5)
            box(cell, "met3", x - 0.5, landing, x + 0.5, landing + CAP_LANDING)
            cuts(cell, "via3", x - 0.5, landing, x + 0.5, landing + CAP_LANDING, 0.09, 0.09)
            box(cell, "met3", x - SPINE_WIDTH / 2, track - 0.2, x + SPINE_WIDTH / 2, landing + 0.5)
        via_stack(cell, x, track, "met2", "met3", horizontal=False)
    height = snap(cap_bottom + CAP_SIDE + 2.0)

    # Draw the tracks
    for key, xs in reach.items():
        ty = track_y[key]
        box(cell, "met2", min(xs) - 0.3, ty - TRACK_WIDTH / 2, max(xs) + 0.3, ty + TRACK_WIDTH / 2)

    # Run each stub to its track
    for stub in stubs:
        ty = track_y[(stub.channel, stub.side, stub.net)]
        low, high = sorted((stub.y, ty))
        box(cell, "met1", stub.x - STUB_WIDTH / 2, low - 0.16 * (low == ty),
            stub.x + STUB_WIDTH / 2, high + 0.16 * (high == ty))
        via_stack(cell, stub.x, ty, "met1", "met2", horizontal=False)

    # Draw the spines, with a via at each track
    ports = {}
    for net, x in spines.items():
        ys = sorted({track_y[key] for key in keys_of[net]})
        low, high = min(ys) - 0.4, max(ys) + 0.4
        if net in EDGE_PORTS:
            low = 0.0
        box(cell, "met3", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
        for ty in ys:
            via_stack(cell, x, ty, "met2", "met3", horizontal=False)
        if net in PORTS:
            ports[net] = ("met3", x, snap(low + 0.2))
    for net in PORTS:
        if net not in ports:
            raise ValueError(f"port {net} has no spine")
        if labels:
            layer, x, py = ports[net]
            label(cell, layer, net, x, py)

    # Cover the PMOS rows with one well
    pmos = [row for row in rows if row.kind == "p"]
    well_right = max(ROW_LEFT + TAP_OVERHANG + sum(finger_width(f) + FINGER_GAP for f in row.items)
                     for row in pmos) - FINGER_GAP + TAP_OVERHANG
    box(cell, "nwell", ROW_LEFT - 0.4, pmos[0].bottom - 0.4, well_right + 0.4, pmos[-1].top - 0.2)
    return Drawn(cell, ports, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS file to write")
    args = parser.parse_args()
    library = new_library()
    drawn = draw(library)
    library.write_gds(args.gds)
    print(f"cp: {drawn.width:.2f} x {drawn.height:.2f} um, ports "
          + ", ".join(f"{net} {x:.2f},{y:.2f}" for net, (_, x, y) in drawn.ports.items()))


if __name__ == "__main__":
    main()

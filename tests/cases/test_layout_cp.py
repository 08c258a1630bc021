"""Pump half of the layout"""

import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
import cp  # noqa: E402
import passives  # noqa: E402
import primitives as pr  # noqa: E402


def shapes(cell, layer, datatype):
    return [p.bounding_box() for p in cell.get_polygons() if p.layer == layer and p.datatype == datatype]


def test_resistor_body_is_the_marker_length():
    cell = gdstk.Cell("res")
    heads = passives.res_high_po(cell, 10.0, 2.0, 23.0)
    (body,) = shapes(cell, 66, 13)
    print("body", body, "heads", heads)
    (x0, y0), (x1, y1) = body
    assert x1 - x0 == pytest.approx(23.0)
    assert y1 - y0 == pytest.approx(0.35)

    # Heads lie outside the body, left then right
    assert heads[0][2] < 10.1 and heads[0][0] < 8.0
    assert heads[1][0] > 32.9 and heads[1][2] > 35.0


def test_resistor_refuses_an_undrawn_width():
    with pytest.raises(ValueError, match="width"):
        passives.res_high_po(gdstk.Cell("res"), 0.0, 0.0, 10.0, width=0.69)


def test_pack_shares_tracks_only_between_spans_apart():
    spans = {"vg": (0.0, 5.0), "gd": (5.5, 9.0), "rep": (6.5, 12.0), "nb": (13.0, 20.0)}
    number, count = cp.pack(spans, "below")
    print(number, count)
    assert count == 2
    assert number == {"vg": 0, "gd": 1, "rep": 0, "nb": 0}


@pytest.mark.parametrize("side, middle", [("below", "top"), ("above", "bottom")])
def test_pack_puts_the_output_in_the_middle_and_switching_far(side, middle):
    spans = {"out": (0.0, 3.0), "en": (31.0, 33.0), "vg": (20.0, 22.0), "sw_up_out": (0.0, 30.0)}
    number, count = cp.pack(spans, side)
    print(side, number, count)
    assert count == 3
    out_end, far_end = (count - 1, 0) if middle == "top" else (0, count - 1)
    assert number["out"] == out_end
    assert number["vg"] == 1
    assert number["sw_up_out"] == far_end
    assert number["en"] == far_end


def test_spines_keep_the_output_alone_and_run_out():
    wanted = {"out": 0.0, "vg": 1.0, "gd": 1.5}
    spines = cp.allocate_spines(list(wanted), wanted, [], 10.0, alone=["out"])
    print(spines)
    assert spines["out"] == pytest.approx(0.6)
    assert min(abs(spines[net] - spines["out"]) for net in ("vg", "gd")) > 1.5 * cp.SPINE
    with pytest.raises(ValueError, match="no spine slot"):
        cp.allocate_spines(list(wanted), wanted, [1.0], 2.4)


def test_drawn_pump_has_every_port_on_met3_at_its_place():
    library = pr.new_library()
    print("drawing the pump")
    drawn = cp.draw(library)
    labels = {label.text: tuple(label.origin) for label in drawn.cell.labels}
    print(drawn.width, drawn.height, drawn.ports)
    assert set(drawn.ports) == set(cp.PORTS) == set(labels)
    for net, (layer, x, y) in drawn.ports.items():
        assert layer == "met3"
        assert labels[net] == pytest.approx((x, y))
        if net in cp.EDGE_PORTS:
            assert y == pytest.approx(0.2)
    assert drawn.ports["out"][1] < 1.0

    # Three 16 x 16 um capacitors and two 23 um resistors, as in the netlist
    capacitors = shapes(drawn.cell, 89, 44)
    bodies = shapes(drawn.cell, 66, 13)
    assert [round((b[1][0] - b[0][0]) * (b[1][1] - b[0][1]), 3) for b in capacitors] == [256.0] * 3
    assert sorted(round(b[1][0] - b[0][0], 3) for b in bodies) == [23.0, 23.0]


def test_switch_gate_fingers_add_up_to_the_netlist_sizes():
    widths = {}
    for finger in cp.logic("n") + cp.logic("p"):
        assert finger.w <= cp.GATE_FINGER
        key = (finger.kind, finger.gate, finger.drain)
        widths[key] = widths.get(key, 0.0) + finger.w
    print(widths)

    # Check the stacks of the cross-coupled pairs, every gate at three units
    assert widths[("n", "up", "sw_up_out")] == pytest.approx(1.5)
    assert widths[("p", "up", "sw_up_out")] == pytest.approx(6.0)
    assert widths[("p", "sw_up_dump", "sw_up_out_mid1")] == pytest.approx(6.0)
    assert widths[("p", "upb", "sw_up_dump")] == pytest.approx(6.0)
    assert widths[("p", "sw_up_out", "sw_up_dump_mid1")] == pytest.approx(6.0)
    assert widths[("p", "enb", "sw_up_dump_mid2")] == pytest.approx(6.0)
    assert widths[("n", "dn", "sw_dn_dump")] == pytest.approx(3.0)
    assert widths[("n", "sw_dn_out", "sw_dn_dump_mid1")] == pytest.approx(3.0)
    assert widths[("n", "en", "sw_dn_dump_mid2")] == pytest.approx(3.0)
    assert widths[("p", "dnb", "sw_dn_out")] == pytest.approx(3.0)
    assert widths[("n", "sw_dn_dump", "sw_dn_out_mid1")] == pytest.approx(3.0)
    assert widths[("n", "dnb", "sw_dn_out")] == pytest.approx(3.0)


def test_stacked_gate_runs_from_output_to_rail():
    fingers = [finger for finger in cp.logic("p") if finger.drain.startswith("sw_up_dump")]
    print(fingers)
    chain = [(finger.drain, finger.gate, finger.source) for finger in fingers[:3]]
    assert chain == [("sw_up_dump", "upb", "sw_up_dump_mid1"), ("sw_up_dump_mid1", "sw_up_out", "sw_up_dump_mid2"),
                     ("sw_up_dump_mid2", "enb", "vdd")]

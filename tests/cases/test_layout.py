"""PFD and pump layout scripts"""

import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
import pfd  # noqa: E402
import pfdcp  # noqa: E402
import primitives as pr  # noqa: E402


def polygons(cell, name):
    layer, datatype = pr.LAYER[name]
    return [p for p in cell.get_polygons() if p.layer == layer and p.datatype == datatype]


def area(shapes):
    return sum(p.area() for p in gdstk.boolean(shapes, [], "or"))


def test_subckt_ports_reads_the_cell(tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text("* title\n.subckt other a b\n.ends\n.subckt pfdcp vdd vss ref fb en iref out x=1\n.ends\n")
    ports = pfdcp.subckt_ports(netlist, "pfdcp")
    print(ports)
    assert ports == ["vdd", "vss", "ref", "fb", "en", "iref", "out"]
    assert pfdcp.subckt_ports(netlist, "other") == ["a", "b"]


@pytest.mark.parametrize("text", ["* no cell here\n", ".subckt pfdcp\n.ends\n", ".subckt pfdcpx a b\n.ends\n"])
def test_subckt_ports_refuses_a_missing_or_empty_cell(tmp_path, text):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(text)
    with pytest.raises(ValueError):
        pfdcp.subckt_ports(netlist, "pfdcp")


def test_label_ports_labels_each_port_on_its_metal():
    cell = gdstk.Cell("top")
    places = {"a": ("met2", 1.0, 2.0), "b": ("met3", 3.0, 4.0), "unused": ("met1", 0.0, 0.0)}
    pfdcp.label_ports(cell, ["b", "a"], places)
    labels = {label.text: (label.layer, label.texttype, tuple(label.origin)) for label in cell.labels}
    print(labels)
    assert labels == {"a": (69, 5, (1.0, 2.0)), "b": (70, 5, (3.0, 4.0))}


def test_label_ports_fails_on_a_port_with_no_place():
    cell = gdstk.Cell("top")
    with pytest.raises(KeyError, match="iref"):
        pfdcp.label_ports(cell, ["vdd", "iref"], {"vdd": ("met3", 0.0, 0.0)})
    assert not cell.labels


def test_drawn_cell_labels_every_port_of_the_netlist():
    lib = pr.new_library()
    print("drawing pfdcp")
    top, places = pfdcp.build(lib)
    ports = pfdcp.subckt_ports(ROOT / "spice/pfdcp.sp", "pfdcp")
    pfdcp.label_ports(top, ports, places)
    texts = sorted(label.text for label in top.labels)
    print(texts)
    assert texts == sorted(ports)
    metal_labels = set(pr.LABEL.values())
    assert all((label.layer, label.texttype) in metal_labels for label in top.labels)


def test_pfd_gate_area_equals_the_netlist():
    lib = pr.new_library()
    half, pins, _ = pfd.build(lib)
    gates = gdstk.boolean(polygons(half, "poly"), polygons(half, "diff"), "and")
    total = sum(p.area() for p in gates)
    # Sum of w over the 64 transistors of the PFD netlist is 143 um, each 0.15 um long
    print(f"gate area {total:.4f} um2")
    assert total == pytest.approx(143 * 0.15, abs=1e-6)
    assert sorted(pins) == ["dn", "dnb", "en", "fb", "ref", "up", "upb"]


def test_pfd_capacitor_is_2_by_2():
    lib = pr.new_library()
    half, _, _ = pfd.build(lib)
    assert area(polygons(half, "capm")) == pytest.approx(4.0, abs=1e-6)


def test_paths_are_mirror_images():
    lib = pr.new_library()
    _, pins, _ = pfd.build(lib)
    centre = (pins["up"][0] + pins["dn"][0]) / 2
    for left, right in (("ref", "fb"), ("up", "dn"), ("upb", "dnb")):
        assert pins[left][0] - centre == pytest.approx(centre - pins[right][0], abs=1e-6)
        assert pins[left][0] < centre < pins[right][0]


def test_row_refuses_two_nets_on_one_track():
    lib = pr.new_library()
    row = pfd.Row(lib.new_cell("clash"), {"a": 0, "y": 0})
    row.gate(pfd.inverter(0.5, 1.0), {"a": "a", "y": "y"})
    with pytest.raises(ValueError, match="meet on track 0"):
        row.finish()


def test_row_refuses_an_unconnected_pin():
    lib = pr.new_library()
    row = pfd.Row(lib.new_cell("open"), {"a": 0, "y": 1})
    with pytest.raises(KeyError, match="b"):
        row.gate(pfd.nand2(), {"a": "a", "y": "y"})


def test_row_refuses_unequal_widths_in_one_island():
    lib = pr.new_library()
    row = pfd.Row(lib.new_cell("step"), {"a": 0, "b": 1, "y": 2})
    chains = (["y", ("a", 1.0), "", ("b", 0.5), "vss"], ["vdd", ("a", 1.0), "y", ("b", 1.0), "vdd"])
    with pytest.raises(ValueError, match="widths"):
        row.gate(chains, {"a": "a", "b": "b", "y": "y"})


def test_via_stack_pads_meet_least_area():
    cell = gdstk.Cell("stack")
    pads = pr.via_stack(cell, 0.0, 0.0, "li", "met4")
    for level, (x0, y0, x1, y1) in pads.items():
        print(level, round((x1 - x0) * (y1 - y0), 4))
        assert (x1 - x0) * (y1 - y0) >= pr.AREA[level] - 1e-9
        assert min(x1 - x0, y1 - y0) >= pr.WIDTH[level] - 1e-9
    assert len(polygons(cell, "via3")) == 1 and len(polygons(cell, "mcon")) == 1


def test_mos_fingers_and_contacts():
    cell = gdstk.Cell("mos")
    device = pr.mos(cell, "n", 1.0, 0.15, fingers=2)
    gates = gdstk.boolean(polygons(cell, "poly"), polygons(cell, "diff"), "and")
    assert sum(p.area() for p in gates) == pytest.approx(2 * 1.0 * 0.15)
    assert len(device.li) == 3
    # three licons a column fit in 1 um, 0.04 um in from each side
    assert len(polygons(cell, "licon")) == 9


def test_cuts_and_boxes_refuse_impossible_shapes():
    cell = gdstk.Cell("bad")
    with pytest.raises(ValueError):
        pr.cuts(cell, "licon", 0.0, 0.0, 0.2, 0.2, 0.06, 0.06)
    with pytest.raises(ValueError):
        pr.box(cell, "met1", 0.0, 0.0, 0.0, 1.0)
    with pytest.raises(ValueError):
        pr.mos(cell, "x", 1.0, 0.15)


def test_picture_refuses_a_layout_without_the_pfd_half(tmp_path):
    lib = pr.new_library()
    cell = lib.new_cell("pfdcp")
    pr.box(cell, "met1", 0.0, 0.0, 1.0, 1.0)
    gds = tmp_path / "bare.gds"
    lib.write_gds(str(gds))
    with pytest.raises(ValueError, match="0 PFD halves"):
        pfdcp.draw_png(gds, tmp_path / "bare.png", "bare")
    assert not (tmp_path / "bare.png").exists()

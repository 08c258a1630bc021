"""Inner nets of the PFD and pump cell"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from spicerun import SimulationError  # noqa: E402

SCHEMATIC = """* The cells of bench model
.subckt pfd_flop clk rst q vdd vss
XMASTER clk mb rst m vdd vss pfd_aoi21
XSET clk m q qb vdd vss pfd_aoi21 x=2
XOUT rst qb q vdd vss pfd_nor2 x=2
.ends
.subckt pfd_aoi21 a1 a2 b y vdd vss x=1
XMN1 y a1 mid vss sky130_fd_pr__nfet_01v8 w={1.0*x} l=0.15
.ends
.subckt pfd_nor2 a b y vdd vss x=1
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w={0.5*x} l=0.15
.ends
.subckt pfd vdd vss ref fb en up upb dn dnb
XUP ref rst qup vdd vss pfd_flop
XDN fb rst qdn vdd vss pfd_flop
XUPO qup up upb vdd vss pfd_driver
.ends
.subckt cp vdd vss up upb dn dnb en iref out
XMD yd iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1
.ends
.subckt pfdcp vdd vss ref fb en iref out
Xpfd vdd vss ref fb en up upb dn dnb pfd
Xcp vdd vss up upb dn dnb en iref out cp
.ends pfdcp
"""

EXTRACTED = """* The cells of bench model
* pfdcp, extracted by Magic
.subckt pfdcp vdd vss ref fb en iref out
X0 xpfd_xup_qb ref xpfd_xup_m vss sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.15
X1 up xpfd_qup vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15
X2 xpfd_qup xpfd_xup_qb
+ xpfd_rst vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 ref vss 1.2e-15
Cw1 xpfd_xdn_m vss 0.4e-15
.ends pfdcp
.subckt lf vdd vss preset vmid vcp vctrl
XC1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends
"""


def use_netlist(monkeypatch, tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))


@pytest.mark.parametrize("text, path, expected", [
    (SCHEMATIC, "xpfd.xup.qb", "xpfdcp.xpfd.xup.qb"),
    (SCHEMATIC, "xpfd.xup.m", "xpfdcp.xpfd.xup.m"),
    (SCHEMATIC, "xpfd.qup", "xpfdcp.xpfd.qup"),
    (SCHEMATIC, "up", "xpfdcp.up"),
    (SCHEMATIC, "xpfd.up", "xpfdcp.up"),
    (SCHEMATIC, "xpfd.xup.q", "xpfdcp.xpfd.qup"),
    (EXTRACTED, "xpfd.xup.qb", "xpfdcp.xpfd_xup_qb"),
    (EXTRACTED, "xpfd.xup.m", "xpfdcp.xpfd_xup_m"),
    (EXTRACTED, "xpfd.qup", "xpfdcp.xpfd_qup"),
    (EXTRACTED, "xpfd.rst", "xpfdcp.xpfd_rst"),
    (EXTRACTED, "xpfd.xdn.m", "xpfdcp.xpfd_xdn_m"),
    (EXTRACTED, "up", "xpfdcp.up"),
])
def test_probe_names(monkeypatch, tmp_path, text, path, expected):
    print(f"{'extracted' if text is EXTRACTED else 'schematic'}: {path} is {expected}")
    use_netlist(monkeypatch, tmp_path, text)
    assert blocks.inner_net("pfdcp", "Xpfdcp", path) == expected


@pytest.mark.parametrize("text", [SCHEMATIC, EXTRACTED])
@pytest.mark.parametrize("path", ["xpfd.xup.qx", "xpfd.dn_late", "xpfd.xup.m.n", "sky130_fd_pr__nfet_01v8"])
def test_missing_net_fails(monkeypatch, tmp_path, text, path):
    print(f"{path} is in neither netlist and must fail")
    use_netlist(monkeypatch, tmp_path, text)
    with pytest.raises(SimulationError):
        blocks.inner_net("pfdcp", "Xpfdcp", path)


def test_net_left_out_of_the_extraction_fails(monkeypatch, tmp_path):
    print("the down flop's qb is in the schematic and not in the extracted netlist")
    use_netlist(monkeypatch, tmp_path, SCHEMATIC)
    assert blocks.inner_net("pfdcp", "Xpfdcp", "xpfd.xdn.qb") == "xpfdcp.xpfd.xdn.qb"
    use_netlist(monkeypatch, tmp_path, EXTRACTED)
    with pytest.raises(SimulationError):
        blocks.inner_net("pfdcp", "Xpfdcp", "xpfd.xdn.qb")


def test_missing_cell_fails(monkeypatch, tmp_path):
    use_netlist(monkeypatch, tmp_path, EXTRACTED.replace("pfdcp", "pfdonly"))
    with pytest.raises(SimulationError):
        blocks.inner_net("pfdcp", "Xpfdcp", "up")


def test_netlist_kind_names_the_extracted_cell(monkeypatch, tmp_path):
    use_netlist(monkeypatch, tmp_path, SCHEMATIC)
    assert blocks.netlist_kind() == "schematic"
    use_netlist(monkeypatch, tmp_path, EXTRACTED)
    print(f"extracted netlist: {blocks.netlist_kind()}")
    assert blocks.netlist_kind() == "pfdcp extracted, other blocks schematic"


def test_pump_schematic_only_where_the_netlist_lacks_it(monkeypatch, tmp_path):
    use_netlist(monkeypatch, tmp_path, SCHEMATIC)
    assert blocks.schematic_files("cp") == []
    use_netlist(monkeypatch, tmp_path, EXTRACTED)
    assert blocks.schematic_files("cp") == ["spice/cp.sp"]
    with pytest.raises(SimulationError):
        blocks.schematic_files("nocell")


def test_pump_ports_from_its_schematic_file(monkeypatch, tmp_path):
    print("the pump's ports come from spice/cp.sp when the netlist holds only the extracted cell")
    use_netlist(monkeypatch, tmp_path, EXTRACTED)
    with pytest.raises(SimulationError):
        blocks.subckt_ports("cp")
    assert blocks.subckt_ports("cp", ["spice/cp.sp"]) == ["vdd", "vss", "up", "upb", "dn", "dnb", "en", "iref", "out"]


@pytest.mark.parametrize("text", [SCHEMATIC, EXTRACTED])
def test_pfd_load_is_the_schematic_pfd(monkeypatch, tmp_path, text):
    print("the noise decks' PFD loads are schematic PFDs, from spice/pfd.sp where the netlist lacks them")
    use_netlist(monkeypatch, tmp_path, text)
    lines = blocks.pfd_load("Xpfdl", "low", "fbb").splitlines()
    print("\n".join(lines))
    assert lines[0] == "Xpfdl vdd 0 low fbb high xpfdl_up xpfdl_upb xpfdl_dn xpfdl_dnb pfd"
    assert [line.split()[1] for line in lines[1:]] == ["xpfdl.xup.m", "xpfdl.qup", "xpfdl.xdn.m", "xpfdl.qdn"]
    assert [line.split()[-1] for line in lines[1:]] == ["{vdd}", "0", "{vdd}", "0"]
    assert blocks.schematic_files("pfd") == ([] if text is SCHEMATIC else ["spice/pfd.sp"])


def test_pfd_net_missing_in_the_schematic_fails(monkeypatch, tmp_path):
    use_netlist(monkeypatch, tmp_path, EXTRACTED)
    assert blocks.pfd_net("Xpfda", "xup.qb") == "xpfda.xup.qb"
    with pytest.raises(SimulationError):
        blocks.pfd_net("Xpfda", "xup.qx")

# PFD and charge pump layout

The phase detector and the charge pump are drawn as one cell, `pfdcp`, whose netlist is `spice/pfdcp.sp`. It is the project's only layout. The pump half (`layout/cp.py`) sits on top and the PFD half (`layout/pfd.py`) below it, joined through a 4.0 um channel. `layout/pfdcp.py` places both halves, wires them and labels the ports, using the drawing primitives in `layout/primitives.py`.

![pfdcp layout](img/pfdcp_layout.png)

The picture is drawn from `build/gds/pfdcp.gds` by `layout/pfdcp.py`.

## Floorplan

The PFD half is a single row, 51.8 um wide and 9.8 um tall. The nfets lie along the bottom above a vss rail on p+ taps, and the pfets lie along the top in one nwell, under a vdd rail on n+ taps. Every gate's poly runs straight from its nfet to its pfet through a channel of six met1 tracks, and each gate's inputs and output are contacted onto these tracks. The series nodes that a finger split into several pieces are joined by short met1 jumpers just beyond the diffusion. Wide devices are split into fingers, so no nfet finger is wider than 1.5 um and no pfet finger wider than 3 um.

Left to right, the row holds the ref path, the reset logic and the fb path. Each path is a flip-flop followed by its output driver, with the driver on the outside. The reset logic is in the middle, with the reset NAND on the left, the both-high NAND next to it and the two delay inverters on the right. The 2 x 2 um MIM delay capacitor sits over the both-high NAND's nfets and the vss rail on met3 and met4.

The pump's spines for up, upb, en, dnb and dn reach its bottom edge close together between x = 7 and 14 um, near its left edge. The PFD's outputs rise on met2 to the channel, cross it on met4 and join the spines through via3. en takes the channel track nearest the PFD, so the met3 of the up and dn spines, which runs down to the two tracks below it, passes no riser's via. The pump's vdd and vss spines are carried down on met3 onto the PFD's rails.

## Pump half

The pump is its own cell, `cp`, drawn by `layout/cp.py` in eight rows of transistors and resistors with its three 16 x 16 um MIM capacitors across the top. From the bottom up the rows hold:

| Row | Devices |
|---|---|
| 1 | sink units of down and of the replica, with the NMOS bias mirror (XMN1, XMN3) in the centre, then both amplifiers' NMOS tails |
| 2 | sink cascodes of down and of the replica, about XMN1C |
| 3 | down switches, the NMOS of the switch gates, the replica's down switch, both amplifiers' NMOS pairs and loads and the dump sink XMDO |
| 4 | up switches, the PMOS of the switch gates, the replica's up switch and both amplifiers' PMOS pairs and loads |
| 5 | source cascodes of up and of the replica, about the reference cascode XMDC, with XMP3C at both ends |
| 6 | source units of up and of the replica, about the reference diode XMD, with XMP3 at both ends |
| 7 | dump load XMDL, the NMOS bias feed XMP1 and both amplifiers' PMOS tails |
| 8 | bias resistors XR1 and XR3, each one 23 um res_high_po bar |

The switch gates sit next to the switches they drive, so each switch gate line stays within the pump's left 15 um. The up gates (XGUO, XGUD) and the down gates (XGDO, XGDD) sit on either side of the enable inverter. Their lines are not equal: the extraction of the cross-coupled gates gives 15.3 and 18.0 fF on up and dn and 15.5 and 14.9 fF on upb and dnb, and the four switch gate lines 15.4 to 21.4 fF (pump bench runs, working tree on top of f0144ee). A reordering that brought the switch gate lines to 16.6 to 19.7 fF raised the zero-error charge to -1.30 fC at tt and was not kept ("Pump switch-gate attempts"). A gate device wider than 3 um is split into equal parallel fingers.

Every transistor is drawn as single fingers, each in its own diffusion with its gate contacted above it. Each source and sink unit is split into two fingers of half its width. The up and replica fingers alternate, and the right half of each row mirrors the left about the reference device, so up, replica and reference share one centroid. The amplifiers' input pairs are in ABBA order. A dummy finger, with gate, source and drain on its rail, ends every matched group. LVS drops the dummies.

Gates leave a row upward and sources and drains downward, on met1 to met2 tracks in the channel between rows. Nets whose spans leave room for a via share a track. A met3 spine joins a net's tracks in different channels, and the spines of vdd, vss, iref, up, upb, dn, dnb and en end on the cell's bottom edge. Each capacitor plate reaches the top channel on met3, the top plate through a met4 strip and a via3 landing.

The output `out` runs on the leftmost spine, with no other spine within 1.6 um. Its tracks lie on the middle side of their channels, so quiet nets separate them from the switch lines. The up and down switch rows share one channel, which keeps the spine 34.1 um long. The vdd and vss spines are placed before the other nets and within 20 um of the middle of up and dn, so they land on the PFD's rails.

You can match the pump alone through a scratch configuration of kind analog with `cp` as its cell and `spice/cp.sp` as the schematic (`signoff run CONFIG --only drc,lvs`). This was not repeated for the present drawing, whose pump is 68.3 x 113.9 um. The whole cell's checks below cover it.

## Matching

Both paths are drawn as one cell, `pfd_path`, which is placed once as drawn for fb and once mirrored for ref. Their flip-flops, drivers and inner wiring are therefore identical, and so is the load that each one puts on the shared reset net. The reset net runs on one track from the reset NAND out to both flip-flops. qup and qdn enter the both-high NAND from their own sides on one track, over equal lengths and under the capacitor centred on that NAND, and the tracks on either side of theirs (d2 and rst) run the full width of the reset logic. Magic's extraction of the PFD half (`signoff extract` on a scratch configuration with `pfd` as its cell) gives 9.41 fF of wiring on qup and 9.34 fF on qdn, 1.34 fF on each of up and dn, and 1.33 fF on each of upb and dnb.

The PFD is centred under the pump's up and dn spines, so the wires from the PFD to the pump are equal in pairs. They are listed below, measured along met4 between the PFD's riser and the pump's spine. Centring the PFD makes it reach 15.3 um past the pump's left edge, which costs about 1960 um2 of bounding box. Shifting it right to save that area would make the up and dn wires unequal.

| Wires | Length on met4 |
|---|---|
| up, dn | 16.34 um each |
| upb, dnb | 21.88 um each |
| en | 4.07 um |

## Ports

Each port is labelled on metal in the top cell.

| Port | Layer | Place |
|---|---|---|
| vdd, vss, iref, en | met3 | the pump's spines at its bottom edge |
| out | met3 | the pump's spine at its left edge, away from the PFD |
| ref, fb | met2 | the PFD's outer ends, at its top edge |

## Checks

The cell is judged by `signoff/pfdcp.toml`. Its drawn checks and the fault run in about 17 s:

    signoff run signoff/pfdcp.toml --only lock,drc,lvs,pex,faults

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS, Magic and netgen | 148 devices and 7 ports match |
| Extraction, `pfdcp.wiring_fF` | 1254 fF |
| Area, `pfdcp.area_um2` | 9913 um2 (77.3 x 128.2 um) |
| Fault, outputs crossed | caught by LVS |

These results come from that command at commit d690771, on `build/gds/pfdcp.gds` made by `make layout`. The PFD half alone was also matched against `spice/pfd.sp` through a scratch configuration with `pfd` as its cell, and all 65 of its devices matched. Antenna and density rules are not run. The reference spur from the extracted cell is the `pump` bench's row. At d690771, with six mismatch samples at each corner (`signoff sim signoff/pfdcp.toml pump --corner tt`, and likewise ss and ff), the worst sample gave -80.3 dBc at tt, -77.9 dBc at ss and -78.9 dBc at ff, against a row of at most -35 dBc.

In the whole cell's extraction (`signoff extract signoff/pfdcp.toml pfdcp`, commit d690771), the PFD's outputs and the pump's switch gate lines carry the wiring below. qup and qdn carry 9.42 fF each.

| Nets | Wiring (fF) |
|---|---|
| up, dn | 14.34, 13.69 |
| upb, dnb | 16.30, 16.28 |
| switch gates of up (out, dump) | 9.83, 13.72 |
| switch gates of dn (out, dump) | 10.09, 11.94 |
| source and sink drains pu, ns | 38.50, 28.67 |
| dump, vg, gd | 136.2, 88.3, 60.6 |
| out | 31.40 |

The fault `tests/faults/pfdcp_outputs_crossed.patch` crosses each driver's true and complement outputs on their way to the pump.

## Rebuilding

`make layout` writes `build/gds/pfdcp.gds`, which is never committed. `make setup` runs it, so the GDS is in place before any sign-off run. To redraw the picture as well, run

    python3 layout/pfdcp.py

which writes the GDS and `doc/img/pfdcp_layout.png`. The PFD half can be written alone with `python3 layout/pfd.py FILE.gds`.

# dumpling-spread

dumpling-spread is a spread-spectrum clock generator for the half-rate transmitter of a 1.5 Gb/s SATA-class link, in SKY130 at 1.8 V. A fractional-N charge-pump PLL multiplies a 37.5 MHz reference by 20 to 750 MHz. A MASH 1-1-1 modulator, fed by a triangle profile, sweeps the divide ratio down to 19.9009 and back every 1200 reference cycles, so the clock is down-spread by about 5000 ppm at 31.25 kHz. A duty-cycle corrector and a CMOS buffer follow the loop, because the serialiser uses both clock edges.

```
 ref ──► PFD ──up/dn──► CP ──► LF ──vctrl──► VCO ──► DCC ──► OUTBUF ──► clk_out
        en ▲           en ▲  preset ▲  b[4:0] │  │   t[5:0] │   cmp │
                                              │  ▼          │       │
          fb ◄──────────── MMD 16..31 ◄───────┘  settle     │       │
                              ▲ p[3:0]                      │       │
          ┌───────────────────┴─────────────────────────────┴───────┴──┐
          │ logic: triangle profile and MASH 1-1-1 (built), sequencer, │
          │ band search, lock detect, registers, duty trim (pending)   │
          └────────────────────────────────────────────────────────────┘
 BIAS (beta multiplier with start-up) feeds CP, VCO and DCC, and drives the buffered vmid.
```

## Results

RESULTS_TABLE

Only `SIGNOFF PASS` from the `signoff` command is a sign-off. The figures above are from the schematic (every block as transistors, with junction areas and estimated wire loads); no block is drawn yet. Every row that is not met, and every part of the specification not built yet, is listed in `signoff/pending`, which CI prints.

## Getting started

You need the machine's design tools on `PATH` (ngspice 45 with its XSPICE code models and the Icarus bridge `ivlng`, Icarus Verilog, Yosys), the SKY130 kit under `$PDK_ROOT`, Python 3 with pip, and the `signoff` command, which judges every figure against the specification and is the project's only sign-off.

Run the closed loop at the typical corner and print its figures:

    make loop

Install the Python packages, build everything and pass the tests (pytest, then `signoff run` whole on each configuration in `signoff/`, then the pending list):

    .ci/run

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, with estimated wire loads in `spice/wires/`; `mmd.sp` and `sscg.sp` are the levels above the cells |
| `rtl/` | the divider-domain logic: triangle profile, MASH 1-1-1, modulus register |
| `benches/` | command benches run by `signoff`, the measurement library, the d_cosim wrapper and the behavioural stand-ins |
| `model/` | the Python MASH, bit-exact with the RTL |
| `tools/` | kit tables (gm/ID, current density, gain, fT, inverter delay) and the copy of the kit's buffer cells |
| `tables/` | generated kit tables at tt, ss and ff, cited by the device comments |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the notes on design failures |
| `tests/cases/` | pytest cases |

## Closed-loop simulation method

LOOP_METHOD

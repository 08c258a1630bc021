# Oscillator start bench: integration check

The `vco_start` bench starts the oscillator as the chip does, with the bias enabled at t = 0 and `settle` falling 2.56 us later, and reads the frequency over 0.1 us windows at 50 time steps a cycle. Each window's frequency is the slope of a least-squares line through the rising output edges inside it. The start error compares the first window after `settle` falls with a settled run, and the drift compares it with the window that ends 1 us after the release.

| Run | Start | Time | Steps a cycle |
|---|---|---|---|
| probe | operating point, bias on, `settle` high | 60 ns | 20 at 1.3 GHz |
| settled | operating point, bias on, `settle` high | 0.3 us, then the 0.1 us window | 50 |
| bias start | operating point with `en` low, enable at t = 0, `settle` high | 2.26 us | 20 |
| release | every node voltage of the bias start | 0.3 us, `settle` falls, then 1 us | 50 |

The probe's frequency sets one fine step for the settled and the release runs, so that the integration's own frequency error cancels in the start error. Only the bias start is integrated coarsely, and it enters no figure except through the state that it hands over.

## Check

The bias start was integrated in two ways: at 20 steps a cycle with a loose truncation check, as the bench runs, and at the fine runs' step and settings throughout. In the second way the handover of every node voltage is made at the step that both runs take, so it differs from one fine run from t = 0 only by the handover itself.

| Corner | Start error, 20 steps (%) | Start error, 50 steps (%) | Drift, 20 steps (ppm/us) | Drift, 50 steps (ppm/us) | CPU minutes, 20 and 50 steps |
|---|---|---|---|---|---|
| tt | 0.0019 | 0.0018 | -7.3 | -5.8 | 4.5, 7.7 |
| ss | 0.0045 | 0.0043 | -35.7 | -36.6 | 4.7, 5.6 |
| ff | 0.0024 | 0.0027 | +0.2 | -1.4 | 6.0, 8.8 |

The two integrations agree within 0.0003% of start error and 1.7 ppm/us of drift at every corner, so the drift row is settled at this level. At ss the sink's filtered gate falls by about 3.4 uV/us in the release run once `settle` has fallen, which slows the ring. The note on the filtered sink gate describes the charge that the ring's ripple pumps into it.

The figures are from the schematic with estimated wire loads, one `signoff sim` run for each corner and integration at commit 0f43108, on a machine shared with other ngspice runs, so the CPU minutes are only a guide.

## Running it

The bench reads the bias start's steps a cycle from `VCO_START_STEPS` (20 if it is unset, 5 to 50).

    signoff sim signoff/sscg.toml vco_start --corner tt --out build/work/vco-start/tt-20
    VCO_START_STEPS=50 signoff sim signoff/sscg.toml vco_start --corner tt --out build/work/vco-start/tt-50

Repeat both for `ss` and `ff`.

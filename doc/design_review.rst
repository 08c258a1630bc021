Design review
=============

The plan of dumpling-spread was reviewed against the specification before any
circuit existed, by working concrete cases through it by hand. Each fault that
could be shown is listed below with its failing case, its severity, the fix
now in the design, and the bench, test or run that covers it. Where the part
that carries the fix is not built yet, the table names that part, and the
case is on the pending list (``signoff/pending``).

A second reading of the plan found one more case (R10). It was checked by the
shortest simulation that shows it. The first closed loop was then reviewed
from its netlists, notes and lock waveforms, with hand calculation and three
short block runs (R11 to R17). The review of the drawn pump, the corrector and
the logic (R18 to R25) and the review of the corrector in the sign-off run, the
pump's cross-coupled gates and the loop's margins (R26 to R32) are being worked
through; the rows below that carry their numbers are the ones whose fix is in
the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With D = 2796 the programmed spread is 4999.6 ppm. The loop's gain
       above 1 at the profile's harmonics makes a fitted triangle read 5015
       to 5029 ppm, beyond the specification's 5000 ppm.
     - blocks sign-off
     - D = 2771 (4955 ppm programmed, bottom ratio 19.9009). The spread
       figure is the depth of a triangle fitted over whole periods.
     - RTL constant and the Python MASH (``tests/cases/test_mash.py``).
       Row ``spread`` from the ``model`` bench at every corner, and the
       depth measurement's tests (``tests/cases/test_model_spread.py``).
   * - R2
     - With no enable on the PFD and pump, a count window at 30 to 81 MHz of
       fb pumps 25 to 50 uA into vmid and moves vctrl by up to 1.1 V, so
       every band is pulled toward 750 MHz and the search picks among ties.
     - blocks sign-off
     - ``en`` on the PFD (both flip-flops held in reset) and on the pump
       (sources steered to the dump node), a buffered vmid, preset switches
       on vctrl and on C1's top plate, a 64-cycle preset state.
     - ``preset`` bench (row ``preset_drift``, 12 mV) at every corner. The
       logic bench's start with every filter capacitor at 0 V finds the
       band of a precharged start. The plant's preset switches are ideal,
       so that case checks the sequence and not the preset path.
   * - R3
     - A 5-step binary search never counts its final code, so code 0 is
       taken unmeasured. A band 2 to 3% short then passes lock detect while
       the loop slips cycles, and at 5% short the sequencer cycles forever
       without ``cal_fail``.
     - blocks sign-off
     - A sixth count on the chosen code, ``cal_fail`` at either end of the
       bank, lock detect over 4 windows, a 512-cycle lock timeout with at
       most 2 restarts, and a final check of the duty code.
     - Logic bench (row ``logic_bench``): a bank 3% and 8% slow and fast
       at the end of the control range gives ``cal_fail`` from the sixth
       count and never ``locked``; a band parked 2% off at either rail never
       locks and gives ``cal_fail`` after two restarts; bands at either end
       of the bank lock; a stuck comparator gives ``trim_fail``. The planted
       fault ``logic_no_sixth_count`` turns four of these cases into
       failures.
   * - R4
     - A starved edge's delay goes as 1/I, so binary current legs give 1.2
       to 2.4% duty steps at one end of the trim range. With comparator
       offset the error after trim reaches 1.9% against 1.5%.
     - blocks sign-off
     - Correction delay linear in a 6-bit code by switched binary MIM
       loads, largest step 0.5% of duty, comparator pair of at least 8 um2.
     - Built into the DCC. The ``dcc`` bench with trim search and mismatch
       samples is pending.
   * - R5
     - A beta-multiplier pump current goes as 1/(mu R^2) while R2 is the
       same resistor, so crossover spreads from 0.47 to 2.06 MHz and the
       closed-loop bandwidth passes the 3.75 MHz ceiling at ss. The PFD's
       sampling delay was also left out of the margin.
     - erodes margin
     - The pump current is a voltage over res_high_po matched to R2, so
       Icp R2 holds over corners. Margin is designed with the sampling delay.
     - Bias block. The ``model`` bench prints crossover, margin and
       closed-loop -3 dB at every corner, with the V-to-I's pole measured
       at the lock point. That pole took the margin to 40.7 degrees at ss,
       so C1 went from 45 to 60 pF and C2 from 2.5 to 1.5 pF, which gives
       51.4, 47.5 and 53.3 degrees at tt, ss and ff (model bench runs of
       the filter change).
   * - R6
     - A chord from 0.45 to 0.85 V understates the oscillator gain at the
       lock point by 25 to 35%, and a model built on it misses the phase-step
       response by more than the 20% agreement rows allow.
     - erodes margin
     - The ``vco`` bench prints the local slope at the lock voltage (plus
       and minus 50 mV) for the band in use.
     - ``vco`` bench (``kvco_mhz_per_v``) and the ``model`` bench's local
       gain at lock. Rows ``model_phase_step`` and ``model_divide_step`` in
       the ``loop`` bench.
   * - R7
     - The ring's fixed current carries the 10 uA bias branch's flicker and
       thermal noise into the frequency unfiltered, which alone gives 11 to
       80 ps of integrated jitter against 15 ps.
     - blocks sign-off
     - The VCO's bias mirror gate is low-passed below 10 kHz and its output
       device degenerated.
     - Built into the VCO. The ``model`` bench runs ``.noise`` with the
       real bias and prints the bias share of ``rj_rms_ps``; the planted
       fault that leaves the bypass on moves row ``rms_jitter``.
   * - R8
     - About 630 transistors over 7 us of loop transient at 200 steps a
       VCO cycle may take 16 to 48 minutes a corner, past the 30-minute
       threshold for one run.
     - risk
     - 200 ns of the transistor deck is timed as soon as it runs, and the
       two-run method is kept ready.
     - ``loop`` bench prints its own CPU minutes. The decision is recorded
       in the README.
   * - R9
     - A phase step made by the preset itself adds the VCO's offset from the
       model as a frequency step, and a one-cycle slip of the modulus
       between the two simulations changes the per-cycle error by up to
       5.3 ns.
     - risk
     - Settle first, then step the reference delay at a known edge. Compare
       each run's deviation from its own pre-step trajectory, and drive the
       model with the modulus sequence logged from d_cosim.
     - ``loop`` bench (rows ``model_phase_step`` and
       ``model_divide_step``), and the comparison's tests on a 0.2% offset
       and a sequence shifted one cycle
       (``tests/cases/test_model_agreement.py``).
   * - R10
     - The VCO's 10 kHz bias filter (time constant about 16 us) is still
       charging when the band search starts 2.56 us after enable, so the
       search measures a starved ring and picks a band that leaves the
       control range as the current rises.
     - blocks sign-off
     - A switch across the filter resistor, on while ``settle`` is high
       through bias start and preset and released before the band search.
     - ``vco_start`` bench (row ``vco_start``). The sequencer holds
       ``settle`` high through bias and preset (logic bench), and the
       ``model`` bench's lock time runs the sequencer around the loop plant
       with the ring settled when ``settle`` falls, which the
       ``vco_start`` rows bound.
   * - R11
     - At ss the ring still starts 4.13% slow because the bypassed filter
       (1.9 MOhm, 12 pF) is not charged 2.56 us after enable. It then drifts
       for about 20 us after ``settle`` falls, a steady 262 ps of phase
       error that neither the fitted settling run nor the ten-cycle check
       can see.
     - blocks sign-off
     - A wider bypass with a half-size dummy and a 40 uA diode branch, so
       that the filtered gate is within 0.05% of its final level when
       ``settle`` falls, and an 18 pF filter capacitor against the drift
       after release. Every loop deck starts as the chip starts.
     - ``vco_start`` bench (row ``vco_start`` and the drift after release)
       at every corner; ``make loop-whole`` at tt, recorded in
       "Whole transistor loop".
   * - R12
     - The ring's starved ground was decoupled to vss, so 0.38 to 0.52 of a
       vdd ripple at 37.5 MHz appears across the ring (280 to 410 MHz/V),
       and 3.3 to 4.8 mV peak already gives -35 dBc.
     - risk
     - The starved ground's decoupling returns to vdd, and 1.8 pF on the
       sink mirror's gate takes up the ripple that the V-to-I's output
       junction injects there.
     - ``vco`` bench case with 10 mV peak at 37.5 MHz on vdd (own row,
       -35 dBc). The DC supply sensitivity is in the datasheet.
   * - R13
     - A cleared band plate floats, follows its ring node down to about
       -0.2 V and drifts with history and temperature (231 ppm/us at ss).
     - erodes margin
     - Each cleared plate is parked at vmid through a long, narrow NMOS
       gated by the inverted bit.
     - ``vco`` bench at every corner; drift after ``settle`` falls printed
       by ``vco_start`` (own row, 50 ppm/us).
   * - R14
     - The ten-cycle check starts 50 ps off, so its time-interval error
       holds the loop's correction, not its jitter in lock.
     - blocks sign-off
     - Deterministic jitter is measured in lock, over whole reference
       cycles after the start has settled, with at most a straight line
       removed and the residual trend printed.
     - ``loop`` bench (row ``det_jitter``, with ``dj_trend_pp_ps``
       printed beside it) at every corner.
   * - R15
     - A band chosen at -40 C may leave the control range at 125 C, and
       every corner runs at one temperature.
     - risk
     - The band found at one end of the temperature range is shown to hold
       746.25 to 750 MHz within 0.45 to 1.25 V at the other end. The fixed
       current takes 28 of its 40 uA reference from a VGS-over-resistor loop
       whose current falls with temperature.
     - ``vco`` bench case at each corner's process and supply (own row).
   * - R16
     - The 2/3 cells read p at different edges of the chain, so a modulus
       arriving late in the period is read half old and half new.
     - risk
     - fb is the last cell's modout, and p may change within a window
       after fb rises.
     - ``divider`` bench with p at both ends of the window (own row
       ``divider_p_window``). The logic's flow holds p to 3 ns after fb
       with an output delay on p (0.43 ns of slack at the slow corner).
   * - R17
     - The first loop's whole sign-off run took 190 to 247 CPU minutes,
       40 to 51 of them for the loop bench at each corner, before the
       model, logic, pump and duty benches and the faults exist. CI may
       run on two cores within 120 minutes.
     - blocks sign-off
     - Block benches at 50 time steps a cycle where they measure
       frequency, shorter spans, and a behavioural phase accumulator for
       the oscillator and divider in the loop's settling run.
     - Every bench prints its CPU minutes; the README's table comes from
       the whole run. The sign-off run of commit 58c7296 took 141.4 CPU
       minutes with its two faults, and the loop bench 17.0 to 20.9 a
       corner.
       With the corrector's three benches inside the run, the whole
       ``.ci/run`` of commit fed24ad on two cores took 98.1 minutes and
       190.9 CPU minutes, over the 150 allowed (``cpu_budget`` in the
       pending list), after the flow's time was halved. With the loop's
       offset run and ten-cycle check, the run of commit a67dfc8 took 97.9
       minutes and 190.5 CPU minutes, the loop bench 19.1 to 21.8 a corner.
   * - R18
     - The lock-error row measured the settling run's tail and the two-run
       method's own offset. At ss the settling run gave 98.5 ps with fb
       66 ps late, while a whole transistor run gave 33.2 ps with fb 26 ps
       early. The drawn cell's zero-error charge was cancelled by a weak
       pull-up on one switch gate, tuned at tt alone.
     - blocks sign-off
     - The settling and whole runs start 1 ns off in opposite directions,
       so their slow tails have opposite signs, and the settling run's fb
       edge is ideal. The ``loop`` bench now takes the static offset from an
       offset run started near its settled error, with fb shaped like the
       divider's edge by two kit inverters, and the spread ramp's error from
       a span with the triangle running. The pump's switch gates are
       cross-coupled in pairs, all of one size, in place of the weak
       pull-up. The lock rows keep their definition.
     - ``loop`` bench (own row ``static_offset``, ``spread_ramp_error_ps``
       printed) at every corner; ``pump`` bench printing
       ``zero_error_charge_fc`` and ``lock_phase_ps`` with six samples at
       tt, ss and ff; ``make loop-whole`` at tt and ss, which prints the
       whole run's settled error from a fitted tail ("Whole transistor loop").
   * - R19
     - The corrector's sensing integrator reads the corrector's own output,
       ahead of the output buffer, so the buffer's skew and any load on
       ``clk_out`` other than the bench's 100 fF are never corrected. At ss
       20 of 21 searches ended below 50%, by up to 0.9%.
     - erodes margin
     - The sensing integrator reads ``clk_out``, the serialiser's pin,
       through the corrector's own ``sns`` input. The half-supply path keeps
       the sense path's impedance (24 kOhm Thevenin into the same sections).
       The load range on ``clk_out`` is 50 to 150 fF.
     - ``dcc`` bench, which prints the duty at the corrector's output and at
       ``clk_out``, with six mismatch samples at 150 fF, the heavy end of the
       load range (row ``duty``), and at 50 fF, the light end, at every
       corner (own row ``duty_load``).
   * - R20
     - A code's correction scales with the ramp current, which rises about
       0.29%/K, so a 42% input trimmed at -40 C keeps about 47.4% at 125 C.
       The bench drove the corrector from an ideal pulse.
     - blocks sign-off
     - The logic keeps the trim tracking in ready: the comparator is read
       every 32 reference cycles, its threshold alternating either side of
       half, and the code moves by one after four like votes, only while
       locked, with a control bit to stop it and ``trim_fail`` at either end
       of the code range. The rebuilt corrector's range is referenced to
       C f (R26), so it no longer halves from -40 to 125 C; it is about 21%
       of the period at tt, ss, ff and ff at 125 C, and 30% at ss and -40 C.
     - Logic bench cases for a slow drift, a steady input, both ends of the
       range and tracking stopped, with the planted fault
       ``logic_trim_no_hysteresis``; ``dcc_temperature`` bench (own row
       ``duty_swing``) at each corner's process and supply, driven through a
       copy of the oscillator's output stage.
   * - R21
     - With spread on, the modulator's quantisation through the loop gives
       28, 14 and 44 ps rms at tt, ss and ff, and nothing printed it. The
       pump's gain near zero error was 15 to 20% above its long-pulse
       current.
     - risk
     - The ``model`` bench measures the pump's charge against phase error on
       the drawn cell at each corner and runs the loop's plant with it and
       the modulator's sequence, taking out the triangle's own phase. The
       PFD's flip-flop output pull-up brings the pump's gain near zero to
       1.06 to 1.10 times the long-pulse current. A loop near 1 MHz with a
       quieter oscillator is studied in the model and not built; the row is
       on the pending list.
     - ``model`` bench (own row ``rj_spread``, with its modulator and random
       shares, ``pump_gain_zero_ua`` and ``pump_current_ua`` printed) at
       every corner; the loop study ("Jitter with spread on: loop study").
   * - R22
     - The check run lasted four reference cycles and took the jitter over
       cycles 1 to 3, just after the start's kick.
     - erodes margin
     - The check run lasts ten reference cycles, and the jitter is taken
       over cycles 5 to 9 with at most a straight line removed.
     - ``loop`` bench (row ``det_jitter``, with ``dj_trend_pp_ps``) at every
       corner.
   * - R26
     - Each output edge was rebuilt by a starved ramp that had to reach its
       trip point within a half-period. At ss, -40 C and 1.71 V the output
       never toggled, at ff and 125 C the range reached only 45.9% with a
       42% input, and a code's delay, C Vtrip / I, spread 2.25 times over
       the MIM and resistor corners.
     - blocks release
     - Two NMOS-starved ramps in the clock path shift the edges: the first
       delays the output's fall and the second its rise, and the code moves
       current from one to the other. A current DAC (63 fixed units on each
       side that are never switched off, 63 code units as pairs switched at
       their sources, three binary bits and seven unary segments) is
       referenced to C f by a switched capacitor clocked by the input, with
       vref a PMOS source-gate voltage so that the current follows the
       ramps' swing. No capacitor plate is switched.
     - ``dcc`` (rows ``duty``, ``duty_load``), ``dcc_sweep`` (rows
       ``dcc_step``, ``dcc_monotonic``, ``dcc_range_low``,
       ``dcc_range_high``, ``dcc_node_low``), ``dcc_temperature`` (row
       ``duty_swing``) and ``dcc_clock`` (own row ``dcc_clock``, missed
       cycles at codes 0, 32 and 63 at -40 and 125 C at every corner); the
       ring's raw duty at each corner and temperature end in the corrector's
       page; the attempts on the corrector stage.
   * - R27
     - The trim registered on ``ref_in`` reached the bank directly, and a
       change of 31 to 32 in mid-ramp moved one falling edge by up to
       187 ps. Tracking on a centred input alternated between two codes.
     - blocks release
     - The code is held in a register inside the corrector, loaded as the
       output rises, when neither ramp runs, and only while the reference is
       low, after the logic has changed the code. The comparator's threshold
       is switched by the logic's ``trim_side`` between half and 0.7% of duty
       below it, the search uses the upper one and tracking alternates them,
       so a duty inside the band gives no vote and the code holds.
     - ``dcc_code_change`` bench (own row ``dcc_code_change``, the largest
       edge displacement beyond the settled edges of codes 15/16, 31/32 and
       47/48 changed at 16 phases); logic bench cases ``track_centred`` (no
       code change over 4200 cycles) and ``track_drift``.
   * - R28
     - About 800 ps of ramps after the oscillator moved the pin's edges by
       -0.66 ps/mV of supply, about -36 dBc from 10 mV of ripple at
       37.5 MHz, and the corrector's noise was in no jitter figure.
     - erodes margin
     - The corrector and output buffer run from a local supply filtered by
       about 30 Ohm and 400 pF, and the sensing reference is half of that
       supply. The loop's check run reads the deterministic jitter at
       ``clk_out`` on both edges with tracking on, and the model adds the
       corrector's and buffer's device noise to the jitter estimate.
     - ``dcc_ripple`` bench (own row ``dcc_ripple_spur``); ``loop`` bench
       (own row ``dj_clk_out``); ``model`` bench (line "corrector and output
       buffer" in the source table, inside ``rj_rms_ps``).

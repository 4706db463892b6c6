..
   ----------------------------------------------------------------------------
   design_review.rst    Review findings, fixes and covering runs
   ----------------------------------------------------------------------------

==========================
Wealdo design review
==========================

1 Findings on the plan
======================

The plan was reviewed before design by reading it against the requirements,
working concrete cases by hand at the worst corner. The findings, the fixes
taken into the design and the run that covers each are listed in the table
below. Unless an entry names other runs, results are from the whole
``signoff run signoff/wealdo.toml`` of CI on a clean clone, at the five
corners tt, slow, fast, slow_hot and fast_cold, with the core simulated from
its extracted layout. Fixes that later findings replaced are named as such.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 22 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - Rejection at 100 kHz and 10 mA near -10 dB, because it follows
       f/UGF and UGF sat at 250 to 450 kHz.
     - Blocks rejection_100k
     - Adaptive bias from a sense finger of the pass array into the stage 1
       tail and the stage 2 load, and a supply feed-forward capacitor on the
       stage 2 load's gate node.
     - psrr at 10 mA, extracted core, every corner and both supplies:
       24.2 dB (slow hot cload 2e-10 iload 0.01 vdd 2.2) to 30.3 dB (fast
       cold cload 5e-11 iload 0.01 vdd 3.6), met; the 2.2 V points are
       measured since the operating point is seeded (design notes, on the
       AC benches' operating point). loop at 10 mA: UGF 1.86 to 5.19 MHz.
   * - R2
     - Phase margin 27 to 43 degrees at no load, 200 pF, from a pole rule
       that put the output pole 20 times too low.
     - Blocks phase_margin
     - Pole-split constraints in the sizing, doublet zero below UGF/10.
     - loop, no load: 66.8 to 79.9 degrees (slow cload 5e-11 iload 0.0 vdd
       2.2). At 10 mA the worst point is 54.6 degrees (slow cload 2e-10
       iload 0.01 vdd 3.6), met at all 40 points. The crossing runs are in
       doc/crossings.rst.
   * - R3
     - Undershoot and overshoot of 160 to 580 mV for a 1 us load step into
       50 pF.
     - Blocks undershoot, overshoot
     - The dead-zone booster of the first circuit, replaced after D1 by the
       transient gate driver.
     - load_step: undershoot 179.1 mV and overshoot 174.8 mV, both at slow_hot vdd=2.2, met.
   * - R4
     - VOUT passes 1.32 V during a 3.6 V ramp because GATE floats until the
       bias runs.
     - Blocks startup_peak
     - GATE pull-up until BIAS_OK, soft-start held at VSS and cut off from
       VREF until BIAS_OK, BIAS_OK held until VBAT can hold the input pair
       in conduction.
     - startup at five corners, 2.2 and 3.6 V, 50 and 200 pF: peak 1.2362 V at fast cload=5e-11 vdd=3.6,
       met. slow_ramp (1 ms): output before BIAS_OK 0.115 V at fast vdd=3.6, met; peak
       1.210 to 1.213 V, met once the driver's pull-up is held off after
       BIAS_OK (design notes, on the driver's pull-up against the
       soft-start). The planted fault that removes the
       pull-up redraws the core from the patched netlist and is caught by
       startup_dark.
   * - R5
     - A gain-limiting resistor gives -27 dB at 1 kHz.
     - Blocks rejection_1k
     - Series RC doublet at stage 1, capacitor 50 pF.
     - psrr at 1 kHz: 57.5 to 67.1 dB. regulation: 1.1973 V to 1.2028 V.
   * - R6
     - An unramped test load dips and lifts VOUT outside 1.08 to 1.32 V.
     - False pass of function
     - Test-load gate RC on both edges (6.5 us), function_ok requires the
       range.
     - system: function 1 at every corner. abort drops test_en 6.5 us into the load
       phase: VOUT 1.1263 V to 1.2480 V, met.
   * - R7
     - A mirrored test load gives 5.8 to 17 mA.
     - Test coverage
     - lv switch with rppd.
     - testload: 8.97 mA (slow_hot) to 11.24 mA (fast_cold) at 1.2 V, row testload_sink met.
   * - R8
     - The tester pin's capacitance on VFB lifts VOUT and adds a pole.
     - Margin in test mode
     - 200 kohm at the VFB end of the mux.
     - system: TEST within 2.4 mV of VFB. The loop with the mux on was run
       only on the first circuit (69.3 and 69.4 degrees with 20 and 50 pF on
       TEST); it was not rerun on this one.
   * - R9
     - A 16-cycle settle count is 0.32 us at 50 MHz.
     - Function at speed
     - Waits in microseconds, converted by a clock parameter.
     - sequencer bench checks every wait at 1 and 50 MHz: failures = 0.
   * - R10
     - About 350 ngspice runs in the 30-minute CI aim.
     - Margin
     - Regulation deck shortened to 100 us, only needed nodes saved.
     - The README records the wall time of the CI run (1632 s).

2 Later cases
=============

Two further cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - C1
     - function_ok can pass with the test load, the mux and the window all
       dead, because nothing measures the sink current, the TEST pin or a
       failing self-test.
     - False pass of function
     - function_ok also requires the load's battery current within 16% of
       10 mA, TEST within 10 mV of VFB with the mux on, and a second
       self-test with VOUT forced above the window that ends in fail.
     - system: 9.04 mA (slow_hot) to 11.41 mA (fast_cold), TEST within 2.4 mV, second self-test fails as it
       must. Rows selftest_sink, selftest_test_pin and selftest_detects, met.
   * - C2
     - A soft-start RC that is never reset has finished before the loop is
       released, so the loop sees a full 1.2 V step.
     - Blocks startup_peak
     - The soft-start capacitor is held at VSS and cut off from VREF until
       BIAS_OK, and the start-up bench drives a settled DC VREF from t = 0.
     - startup: settled 1.1828 V (slow_hot cload=5e-11 vdd=3.6) to 1.2040 V (fast cload=5e-11 vdd=2.2) at 20 us, met.

3 Review of the first circuit
=============================

The first circuit was measured on the schematic in a clean-clone CI run, at
the crossings of the specification's ranges and in bench dumps of its
inner nodes. The findings and the runs that now cover them are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - D1
     - load_step: undershoot up to 287 mV and overshoot up to 278 mV; GATE
       moved only through Cc in the first 130 ns.
     - Blocks undershoot, overshoot
     - Transient gate driver: Cf 6 and 10 pF from VOUT into common-gate
       inputs, threshold at twice the input bias, x16 pull-down and x24
       pull-up, outputs idle off; the pull-up's input mirror at 16 um2, so
       that no mismatch sample idles with the pull-up on. Extracted GATE
       wiring 215 fF.
     - load_step at five corners, 2.2 and 3.6 V, extracted core: undershoot
       179.1 mV and overshoot 174.8 mV at slow_hot vdd=2.2,
       met; idle_ripple, 30 mismatch samples at slow, 3.6 V, no load: met
       (design notes, on the driver's relaxation oscillation). On the schematic at slow_hot, 2.2 V, before
       E3's change, the pull-down side gave 2.49 pC and stage 2 0.20 pC of
       gate charge in the first 150 ns (`signoff sim crossings/crossings.toml
       gate_charge --corner slow_hot --schematic`).
   * - D2
     - psrr at 10 mA and 2.2 V when hot: 19.9 to 21.4 dB.
     - Blocks rejection_100k
     - More adaptive current (UGF at 10 mA at least 1.6 MHz), supply
       feed-forward capacitor.
     - psrr at 10 mA and 2.2 V, extracted core: 24.2 dB (slow hot cload
       2e-10 iload 0.01 vdd 2.2) to 28.9 dB (fast cold cload 5e-11 iload
       0.01 vdd 2.2), met. loop: UGF at 10 mA 1.82 MHz (slow hot cload 2e-10
       iload 0.01 vdd 2.2) to 4.82 MHz (fast cold cload 5e-11 iload 0.01 vdd
       3.6).
   * - D3
     - Negative DC loop gain and a right-half-plane pole in the opened loop
       at tt.
     - Conditional stability
     - The stage 2 load copies the tail 1.1 times and takes its own share
       of the sense current, so it gains more than the pull-down.
     - loop prints the DC loop gain, its sign and the -180 degree crossings
       below the UGF: sign +1 at all 40 points, DC gain 83 dB (fast cload
       2e-10 iload 0.01 vdd 2.2) to 95 dB (slow cload 5e-11 iload 0.01 vdd
       3.6); row loop_gain_positive met. 16 of the 40 points, all at 10 mA,
       still cross -180 degrees once, between 1.8 and 6.3 kHz with about 80
       dB of loop gain there: a pair of right-half-plane poles of the opened
       loop, from the inner loop of the doublet's return replica, which the
       break at VSENSE leaves closed (E1; design notes, on a -180 degree
       crossing below the UGF). Fixed under E1: no point crosses.
   * - D4
     - Sizing 35 to 53% low on UGF, not a geometric program, netlists never
       took its sizes.
     - The sizing cannot choose the circuit
     - Posynomial class, measured ratios, five corners, netlist check.
     - `make size`: with the present drawing's wiring the program meets
       every budget (README section 5, E4); tests/test_sizing.py: two-pole known answer, class refusals, fits,
       agreement at tt at the netlist's sizes; the netlists do not carry
       the solved sizes (pending, sizing_netlist).
   * - D5
     - Loop and window benches without the real next stage or source
       impedance; transient operating-point fallback.
     - Figures not those of the circuit
     - Loop bench on the top level (wealdo_open) with VBAT through 0.5 ohm
       and every next stage, operating point within 10 mV; window bench fed
       by wealdo_bias and the level shifters.
     - loop and window at five corners. On the extracted core ngspice's own
       operating point fails at most loads at 2.2 V and at some corners at
       no load; benches/seeded_op.py seeds every AC point from DC sweeps of
       the reference and the load; the deck's own operating point fails the
       run if it needs ngspice's transient fallback, a seeding sweep only
       reports it, and all 80 loop and psrr points converge within 10 mV
       of 1.2 V
       (tests/test_seeded_op.py; design notes, on the AC benches' operating
       point).
   * - D6
     - The ready node floats at zero current.
     - Start-up hazard on slow ramps
     - ready held low by the start-up node while no current flows, and by a
       supply-level hold until the input pair can conduct.
     - slow_ramp: output before BIAS_OK 0.115 V at fast vdd=3.6, met; peak
       1.210 to 1.213 V, met, with the driver's pull-up held off after
       BIAS_OK (design notes, on the driver's pull-up against the
       soft-start).
   * - D7
     - Sense copy of one 1 um finger with its drain at the sense diode.
     - Ratio drift
     - One 10 um finger of the pass array, drain held near VOUT by a
       cascode whose gate is the soft-started reference.
     - The sizing measures the sense ratio at each corner (sizing/sizes.txt).
   * - D8
     - An untrue pending reason, missing caveats, a fixed kit path.
     - Records
     - Pending list rewritten row by row; the sizing finds the kit under
       PDK_ROOT.
     - signoff/pending as printed by CI.
   * - D9
     - At slow_hot and fast_cold: function 0, test-load sink 11.69 mA,
       TEST 14.1 mV from VFB, abort peak 1.3205 V.
     - Blocks function and the self-test rows
     - Test-load resistor centred, gate RC 6.5 us, load phase of the
       sequence 20 us so that TEST settles.
     - system, testload and abort at five corners: function 1 at every corner, sink
       8.97 mA (slow_hot) to 11.24 mA (fast_cold), TEST within 2.4 mV, abort 1.1258 V to 1.2486 V, met.

4 Review of the revised plan
============================

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R11
     - startup at slow_hot: the soft-start tail and the doublet's charge
       leave VOUT 57 mV low at 20 us.
     - Blocks startup_settled
     - Soft-start RC of 2.4 us at tt; the doublet's start-up charge bounded
       in the sizing.
     - startup: settled 1.1828 V (slow_hot cload=5e-11 vdd=3.6) to 1.2040 V (fast cload=5e-11 vdd=2.2), met. The soft-start time constant is
       1.87 us (fast_cold cload=2e-10 vdd=3.6) to 2.93 us (slow_hot cload=2e-10 vdd=2.2), outside 2 to 3 us at the bcs corners (row softstart_tau,
       pending).
   * - R12
     - A class-AB stage 2 is not the specified current-source load.
     - Conflicts with the specification
     - Current-source load kept, its adaptive share above the pull-down's.
     - loop: DC loop gain sign +1.
   * - R13
     - A test-load edge near 1 us takes VOUT outside 1.08 to 1.32 V.
     - Risks function
     - Test-load current edge at least 2 us, samples three edge times after
       each edge.
     - testload: rise 2.58 us at fast_cold, fall 2.63 us at fast_cold, met; the load phase is 20 us.
   * - R14
     - The driver's output pair idles at 13 to 23 uA.
     - Risks quiescent
     - The outputs idle off behind a threshold.
     - quiescent at tt: 84.7 uA, met.
   * - R15
     - The shared gate charge is a signomial.
     - Risks the sizing and the load step
     - The gate charge credits the driver alone, said in sizes.txt.
     - `make size`; load_step met at five corners.

5 Review of the layout path
===========================

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - L1
     - Two Metal1 lines 1.0 and 0.6 um wide, 0.2 um apart over 3 um, pass
       the kit's M1.e.
     - Wide-line spacing errors can pass sign-off
     - layout/kit_rules.py measures the spacing beside every wide line.
     - tests/test_kit_rules.py: both cases in both orders, on Metal1,
       Metal2 and TopMetal2, clean pairs just outside each rule, all pass;
       row core_wide_space in signoff/core.toml: 0, met. The kit deck's hole
       stands on the pending list as a 'tool:' row.
   * - L2
     - An NMOS of one 60 um finger with its only tie 3 um from one end
       passes the kit's LU.b.
     - Latch-up rule can pass with a far end uncovered
     - The same script checks every part of N+ outside NWell against the
       ties grown by 20 um.
     - tests/test_kit_rules.py: the 60 um finger and an area 25 um from its
       only tie are flagged; row core_lu_b: 0, met. The planted layout
       fault (no substrate ties in the NMOS rows) is caught by the kit's
       DRC in signoff/core.toml.

6 Review of the extracted core
==============================

The circuit with every transistor row met on the extracted core at five
corners was measured in a clean-clone CI run and probed with copies of the
loop deck and short transient decks. The findings, the fixes and the runs
that now cover them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - E1
     - loop at 10 mA: a -180 degree crossing at 1.8 to 6.3 kHz with about
       80 dB of loop gain at 16 of 40 points. The doublet's return replica
       xm7r copies xm7 from the load reference, so nrep follows n1's level
       and returns it through Cd with a positive sign; that inner loop's
       return ratio reaches -1 dB at -180 degrees.
     - Conditional stability
     - The replica carries xm7's no-load current from a fixed reference
       and 0.015 of the sense current into a diode the size of xm6; the
       load's share of the sense current is 0.04; stage 1 has a fixed 1 uA
       of tail; the self-test waits 20 us after the release for Cd's load
       share to settle (design notes, on the doublet's return replica
       without the load's share).
     - loop at five corners: no -180 degree crossing below the UGF at any
       of the 40 points, phase margin at least 51.6 degrees (fast, 3.6 V,
       no load, 200 pF); inner_loop at 10 mA, 200 pF: -9.2 to -12.0 dB (row
       inner_return_ratio, at most -6 dB); system passes at every corner,
       its highest output 1.267 V (slow_hot).
   * - E2
     - A supply step of 1.4 V in 1 us took VOUT to 1.498 V and 0.716 V at
       no load. GATE lags VBAT for the first 0.2 to 0.3 us while the stage 2
       load's current climbs through Cr, and Cc moves about 10 pC into or
       out of VOUT, which the pass device at its no-load current cannot
       shed.
     - Core domain browns out on a supply edge
     - A supply-edge side for each direction in the driver (Cs from VBAT
       into a common-gate input of its own, an output onto GATE above a
       threshold), with copies that move Cr with VBAT (design notes, on a
       supply-edge driver).
     - line_step at five corners, vlow 2.2 and 2.6 V, no load and 10 mA:
       lowest 1.1324 V (slow_hot, 2.2 V, 10 mA), highest 1.2863 V
       (slow_hot, 2.2 V, no load); rows line_step_low and line_step_high
       met.
   * - E3
     - load_step release at tt, 3.6 V: VOUT peaked at 1.3326 V and dipped to
       1.1099 V 220 ns later, because the x24 pull-up drove GATE 232 mV past
       its no-load level and the pull-down then fired.
     - A decaying relaxation on every release
     - The driver's halves exclude each other, and the pull-up carries at
       most twice the sense current, so it stops near the no-load pass
       current (design notes, on the driver's pull-up).
     - load_step at five corners, 2.2 and 3.6 V: counter-swing 0.5 to 8.6
       mV (row release_counter_swing, at most 36 mV), undershoot 179.1 mV
       and overshoot 174.8 mV worst (slow_hot, 2.2 V), met.
   * - E4
     - The sizing's program was infeasible as posed, so the netlists kept
       sizes set by simulation.
     - The circuit does not come from its sizing
     - With the extracted wiring of the present drawing (n1 24 fF in place
       of 73 fF) the program meets every budget; the netlists do not carry
       its sizes yet.
     - ``make size``: no missed constraint. signoff/pending, sizing_netlist:
       20 core elements differ from the sizes table.
   * - E5
     - Clean-clone CI ended SIGNOFF FAIL: the two circuit faults' layout
       builds, started in the same second, removed each other's files in
       the temporary directory.
     - CI fails at random
     - Every KLayout run that places the kit's PCells has a TMPDIR of its
       own (design notes, on two layout builds at once).
     - tests/test_layout_build.py runs two builds at once three times and
       four at once, each drawing the same core; the whole CI run builds every planted fault's layout side by side.
   * - E6
     - Phase margin 45.5 degrees at slow, 3.6 V, 10 mA, 200 pF; extraction
       cost 12.5 degrees, most of it 72 fF on n1 behind Rd.
     - No margin for a layout change
     - n1 drawn in one row of tiles with no spine, its track beside VSS
       with GATE's spacing (design notes, on the stage 1 output's wiring).
     - loop at five corners: phase margin at least 54.6 degrees (slow,
       3.6 V, 10 mA, 200 pF) on that drawing, 51.6 degrees (fast, 3.6 V, no
       load, 200 pF) with E1's fixed tail and E7's Cd, met at all 40 points;
       n1 extracts to 24 fF;
       ``signoff run signoff/core.toml`` passes.
   * - E7
     - startup at 10 mA: 1.1601 V at slow_hot, 2.2 V; Cd took up its load
       share through Rd too slowly.
     - Row missed
     - Cd 25 pF (design notes, on start-up under load).
     - startup, five corners, both loads: at least 1.1748 V.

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
below. Results are from the benches under benches/ run at the five corners
(tt, slow, fast, slow_hot, fast_cold) by the whole ``signoff run
signoff/wealdo.toml``, with the core simulated from its extracted layout,
unless the entry names other runs. Fixes that later findings replaced are
named as such.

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
     - Adaptive bias from a 1:1000 sense copy into both amplifier stages.
     - psrr at 10 mA, 50 and 200 pF: 22.7 dB (fast) to 26.9 dB (slow), met.
       loop at 10 mA: UGF 1.53 MHz (fast) to 2.62 MHz (slow). Rejection lies
       1.0 dB (fast), 1.1 dB (tt) and 1.5 dB (slow) below 20 log(100 kHz/UGF),
       so the 1 dB check holds at fast only to its edge and misses at slow.
   * - R2
     - Phase margin 27 to 43 degrees at no load, 200 pF, from a pole rule
       that put the output pole 20 times too low.
     - Blocks phase_margin
     - Pole-split constraints in the sizing, doublet zero below UGF/10.
     - loop, no load, 200 pF: 66.1 degrees at fast, 69.2 at tt. Crossing
       runs (ss, 2.2 V, 105 C, wcs and ff, 3.6 V, -40 C, bcs): 70.5 and 65.8
       degrees, and 57.3 degrees at ff cold with 10 mA. The pytest
       test_sizing holds the sizing's no-load p2 within 20% of an .ac run of
       the sized pass device (8% apart).
   * - R3
     - Undershoot and overshoot of 160 to 580 mV for a 1 us load step into
       50 pF.
     - Blocks undershoot, overshoot
     - Dead-zone gate booster, 40 to 56 uA beyond its threshold.
     - load_step prints the gate swing (0.59 V at tt). Undershoot 183 mV
       (slow) to 234 mV (fast), overshoot 197 mV (tt) to 236 mV (fast).
       Missed, pending after four attempts in the design notes (a larger
       booster tail, the solved sizes, and two changes on them).
   * - R4
     - VOUT passes 1.32 V during a 3.6 V ramp because GATE floats until the
       bias runs.
     - Blocks startup_peak
     - GATE pull-up until BIAS_OK, soft-start held at VSS until BIAS_OK.
     - startup at three corners, 2.2 and 3.6 V, 50 and 200 pF: peak 1.31 V
       at fast, met, with BIAS_OK time and peak VSG printed. A 1 ms ramp at
       tt and 3.6 V peaks at 1.30 V, but VOUT follows VBAT up to 1.0 V before
       BIAS_OK there. The planted fault that removes the pull-up is caught
       by startup_dark (0.66 V against 0.35 V).
   * - R5
     - A gain-limiting resistor gives -27 dB at 1 kHz.
     - Blocks rejection_1k
     - Series RC doublet at stage 1, capacitor 50 pF.
     - psrr at 1 kHz: 56.2 to 64.4 dB, met. regulation at every corner:
       1.199 to 1.202 V. sizes.txt reports the capacitor area.
   * - R6
     - An unramped test load dips and lifts VOUT outside 1.08 to 1.32 V.
     - False pass of function
     - Test-load gate RC on both edges, function_ok requires the range.
     - system at three corners: VOUT 1.109 to 1.310 V through the self-test,
       met. abort drops test_en 6.5 us into the load phase. The load enable
       falls within 27 ns and VOUT stays within 1.109 to 1.309 V at the three
       corners (`signoff sim signoff/wealdo.toml abort`), rows abort_low and
       abort_high.
   * - R7
     - A mirrored test load gives 5.8 to 17 mA.
     - Test coverage
     - lv switch with rppd.
     - testload: 9.6 to 11.3 mA at 1.2 V over the corners, row
       testload_sink met.
   * - R8
     - The tester pin's capacitance on VFB lifts VOUT and adds a pole.
     - Margin in test mode
     - 200 kohm at the VFB end of the mux.
     - loop with the mux on at tt, no load, 200 pF: 69.3 degrees with 20 pF
       and 69.4 with 50 pF on TEST, against 69.2 without. system: VOUT peak
       1.221 to 1.223 V after mux enable.
   * - R9
     - A 16-cycle settle count is 0.32 us at 50 MHz.
     - Function at speed
     - Waits in microseconds, converted by a clock parameter.
     - sequencer bench checks every wait at 1 and 50 MHz: failures = 0.
   * - R10
     - About 350 ngspice runs in the 30-minute CI aim.
     - Margin
     - Regulation run timed, only needed nodes saved.
     - A regulation run takes 11.8 CPU seconds at tt and 15.0 at slow (2.2
       V, one core, ngspice on the deck that `signoff sim` leaves). The
       README records the wall time of the CI run.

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
     - system at three corners: 9.3 to 11.3 mA, 6.2 to 7.9 mV, second
       self-test fails as it must. Rows selftest_sink, selftest_test_pin and
       selftest_detects.
   * - C2
     - A soft-start RC that is never reset has finished before the loop is
       released, so the loop sees a full 1.2 V step.
     - Blocks startup_peak
     - The soft-start capacitor is held at VSS until BIAS_OK, the time
       constant is 2.4 us at tt, and the start-up bench drives a settled DC
       VREF from t = 0.
     - startup: peak 1.31 V and settled 1.196 to 1.205 V at 20 us, met.

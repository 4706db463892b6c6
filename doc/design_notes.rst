..
   ----------------------------------------------------------------------------
   design_notes.rst    Design failures met and their fixes
   ----------------------------------------------------------------------------

=====================
Wealdo design notes
=====================

Each note gives a failure seen in simulation, its cause and the fix. Runs
are ngspice on the schematic at tt (3.0 V, 27 C) unless a note says otherwise.

1 Relaxation oscillation at no load
===================================

The first transient of the core at tt oscillated between 1.05 and 1.35 V with
a period near 3 us, although the loop bench showed 72 degrees of margin.
The doublet capacitor Cd (50 pF) returned to VSS, so it had to hold the n1 level
(about 0.6 V) and could only be charged by the stage 1 tail of 0.5 uA, which
takes about 60 us. Until then stage 1 was saturated and the booster regulated
alone, in bursts. Cd now returns to a replica of the n1 level (xm6r, fed like
xm7), so it holds no charge in regulation. The output then settled 13 us after
the ramp.

2 Booster limit cycle from a comparator output
==============================================

The first booster compared each side of its sensing pair with a fixed current
and drove a 40 uA switch, so it acted as a bang-bang loop. Its sub-microampere
nodes were far slower than the 4 V/us that 40 uA gives VOUT through Cc, and it
overshot into the other side's threshold. The booster now mirrors only the
excess current over the threshold to GATE, so its output rises smoothly from
zero at the edge of the dead zone.

3 Booster too slow for the supply ramp
======================================

With x160 output mirrors of 1 um length, the mirror gate nodes (1.6 pF) slewed
on the excess current alone and the pull-up arrived microseconds late. The
output devices now have 0.5 um gates and a x80 ratio, and the tail is 2 uA.

4 Start-up overshoot to 1.34 V at 3.6 V
=======================================

During the 10 us battery ramp GATE must rise with VBAT, which draws
Cc dVBAT/dt (3.6 uA at 3.6 V) through Cc. Stage 2 supplies 1 to 3 uA, so the
amplifier slewed and VOUT overshot until the booster caught it. A 10 pF
feed-forward capacitor from VBAT to GATE was tried and removed: a GATE that
follows VBAT draws no current through it, so it did not help, and it cut the
phase margin at no load from 72 to 59 degrees. The fix has two parts. The
soft-start time constant is 2.4 us (with the 10 kohm reference source), so the
reference is still short of 0.6 V while VBAT ramps, and the pull-up side of the
booster starts at 0.65 of its tail instead of 0.75. The peak at tt fell to
1.26 V.

5 Booster limit cycle with a narrow dead zone
=============================================

Moving both booster thresholds to 0.6 of the tail closed the dead zone to
about 30 mV at VFB, and the two sides then drove each other at a period of
1.1 us. The pull-down side stays at 0.75, only the pull-up side moved to 0.65.

6 Output spread under mismatch
==============================

The first regulation run with 30 mismatch samples gave a 3 sigma spread of 63
to 100 mV, against the 15 mV budget. The stage 1 mirror and the booster mirrors
were 1 um2 devices. A 20% current error in a booster mirror closes its dead
zone, so the booster fought the amplifier in some samples. The stage 1 pair is
now 64 um2, the mirror 16 um2, and every booster mirror and threshold device
at least 16 um2. The spread at tt is now within 1.18 to 1.22 V at 3 sigma.
Stage 2 stays small, because its offset divides by the stage 1 gain.

7 Self-test overshoot at load release
=====================================

In the system bench the test load released over 1.35 us and VOUT peaked at
1.334 V, outside the 1.08 to 1.32 V that the self-test must hold. The test load
gate RC is now 4.7 us, which both sample points still clear, and the peak fell
to 1.28 V.

8 A larger booster tail made the load step worse
================================================

A 4 uA booster tail with x40 output mirrors raised the overshoot of the 1 us
load step from 203 to 246 mV, because the larger threshold currents delayed the
onset. It was reverted to 2 uA and x80.

9 Planted fault not seen by the start-up rows
=============================================

Removing the GATE pull-up did not move startup_peak at any corner, because the
bias starts near VBAT = 1.25 V and the stage 2 load then holds GATE at VBAT.
The pull-up matters before that. Without it VOUT rises to 0.55 to 0.66 V before
BIAS_OK, against 0.14 to 0.20 V with it, so the start-up bench prints that
level and the project row startup_dark holds it.

10 Sequencer clocked twice in d_cosim
=====================================

An adc_bridge with a band between in_low and in_high gives every edge an X
step, and Verilog counts both 0 to X and X to 1 as a rising edge, so every
wait came out at half length. Every bridge into the sequencer uses one
threshold of 0.6 V. ngspice also lower-cases the d_cosim path string, so the
deck changes to the project root and names the vvp file relatively.

11 Time step too small in one mismatch sample
=============================================

One of the 30 mismatch samples of the regulation bench (slow, 3.6 V) stopped at
5.47 us with a time step too small at VBAT. The level shifters flip
regeneratively when VOUT crosses the hv threshold on the supply ramp, and a
20 ns step ran into the flip. Limiting the step to 1 ns got through it, but
tripled the run time. The regulation bench now sets trtol=1, and all 360 runs
of `signoff sim signoff/wealdo.toml regulation --samples 30` converge at about
1.7 times the former run time.

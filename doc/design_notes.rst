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

12 The solved sizes lose the load step and the aborted self-test
================================================================

The core was run once with the solved sizes of the sizing table, rounded to the
grid, in place of the sizes tuned by simulation: M1/M2 24.42/1.345 um in 3
fingers, M3/M4 3.42/4 um, M6 and its replica 1.055/0.8 um, the three M7 devices
1.005/1.085 um, Rd about 383 kohm, Cc about 6.8 pF, the references 0.324 and
0.25 uA and the adaptive ratios 0.215 and 0.166. Each bench ran with `signoff
sim signoff/wealdo.toml BENCH --corner C` at tt, slow and fast, on a copy of
the project. Rejection at 100 kHz and 10 mA rose to 28.0 to 32.1 dB (22.7 dB
worst with the tuned sizes), the start-up and regulation rows held at the three
corners (mismatch 1.175 to 1.220 V at 3 sigma), and the quiescent, system and
self-test rows held at tt, where they alone were run. But the phase margin fell
to 45.2 degrees at slow (62.1 tuned), the undershoot fell to 199.9 mV at slow
but rose to 222 mV at tt and 254 mV at fast, the overshoot to 219 mV at slow,
and the aborted self-test peaked at 1.322 V at slow, over the 1.32 V that it
must hold. Two changes on top of it were run at the same three corners.
Restoring a 1 uA stage 2 reference, with M6 at 4.22/0.8 um for equal current
per square and an adaptive ratio of 0.66, cut the phase margin at 10 mA and 200
pF to 11.6 to 23.8 degrees and raised the overshoot to 277 to 305 mV. Restoring
Cc to 10 pF alone left the undershoot at 201 to 255 mV, the overshoot at 203 to
247 mV and the abort peak at 1.326 V at slow. The sizing's loop model has no
row for the large-signal edge (stage 2 slewing, the booster's onset), which
sets these figures, so the netlist keeps the tuned sizes and the sizing table
lists both side by side.

13 The loop bench's operating point at slow and no load needs ngspice's transient op
====================================================================================

In the CI run of `signoff run signoff/wealdo.toml`, the loop bench at slow with
no load (both load capacitors) found no operating point by dynamic gmin, true
gmin or source stepping; ngspice then ran its transient op, which finished, in
each of the three analyses of the deck. The other ten corner and load points
converged without the transient op. The cause was not traced; stage 2 and the
pass device carry their smallest currents at no load, and the beta multiplier
has a zero-current state, but neither was tested as the cause. This was read
from the run logs; no change to the circuit or to the bench's analyses was
tried. The bench stops if its first operating point puts VOUT more than 0.1 V
from 1.2 V, and it did not stop; the phase margins found there were 69.7 and
79.9 degrees.

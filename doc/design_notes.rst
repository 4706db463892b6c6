..
   ----------------------------------------------------------------------------
   design_notes.rst    Design failures met and their fixes
   ----------------------------------------------------------------------------

=====================
Wealdo design notes
=====================

Each note gives a failure seen in simulation, its cause and the fix. Runs
are ngspice on the schematic at tt (3.0 V, 27 C) unless a note says otherwise.
Notes 1 to 13 concern the first circuit, whose dead-zone booster was later
replaced by the transient gate driver of notes 14 on.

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

14 Transient driver outputs idling at N times the input bias
============================================================

The first transient gate driver mirrored the whole current of each
common-gate input to GATE, x16, so both outputs idled at 4 to 8 uA in series.
Their drain voltages differ by up to 3 V (GATE against VSS and VBAT), and the
channel-length modulation of the x16 copies left 1 to 3 uA of net current on
GATE at no load. Stage 2 carries 1 uA there, so VOUT sat 40 mV low at tt and
3.6 V 45 us after the ramp, and one mismatch sample of the regulation bench
at 2.2 V went to 2.19 V. Longer output gates (3 and 5 um) and a x8 output
halved the error but slowed the onset, and the undershoot rose to 225 mV at
slow_hot. Each mirror now subtracts a threshold of twice the input bias
before its output diode, so both outputs idle off and only edge current
reaches GATE (`signoff sim signoff/wealdo.toml load_step`, every corner).

15 Driver input referred to VBAT
================================

The pull-up side of the first driver held its common-gate input one VSG
below VBAT. On the 10 us battery ramp Cf had to follow VBAT and drew more
than the input bias out of that node, so the pull-up side was cut off for
about 5 us after the ramp, GATE stayed at 3.02 V and VOUT rose to 1.46 V at
tt and 3.6 V. The same node put VBAT ripple on GATE against the direction
that rejection needs. Both inputs now sit at fixed levels above VSS, the
pull-up side at one VGS plus one VSG, and the start-up peak at tt fell to
1.23 V.

16 Driver as a Miller load
==========================

With Cf of 8 and 12 pF behind a x8 mirror that idles on, the driver added
64 to 96 pF of one-sided Miller capacitance to the small-signal loop, the
loop slowed by the same factor, and VOUT had not settled 35 us after the
ramp at any corner at 3.6 V. The threshold of note 14 removes the driver
from the small-signal loop altogether.

17 Driver mirrors too small for the edge current
================================================

A 0 to 10 mA edge drives 10 to 30 uA through each common-gate input. The
first input devices and mirrors were 2 um wide and 2 to 4 um long, so the
PMOS diode above the pull-down input needed more than 1.5 V and pushed the
common-gate device out of saturation at 2.2 V. VOUT bottomed 100 ns into the
edge at 0.97 V at slow_hot (waveform of the load step, GATE and the mirror
nodes). The inputs and mirrors are now 4 to 16 um wide at 1 um, and the
undershoot at slow_hot fell from 225 to 173 mV. A x32 output was tried and
made it worse, because its gate capacitance slowed the onset.

18 Negative DC loop gain with width-ratio shares
================================================

The loop bench on the top level showed a negative real loop gain at 1 mHz
(sign -1, 110 to 150 dB) at tt and slow with the stage 2 load's adaptive share
set 15, 20 and then 38% above the pull-down's share by width ratios. The
tail's adaptive share raised the pull-down through the mirror and also
through the common-mode balance of stage 1 at the GOhm n1 node, so width
ratios did not set the sign. The tail's share is now small (0.04 of the sense
current), the stage 2 load copies the tail 1.1 times and takes its own share
(0.1) of the sense current directly, and the loop bench shows a positive DC
loop gain of 83 to 102 dB at every corner, supply and load
(`signoff sim signoff/wealdo.toml loop`).

19 Phase margin at the cold corners
===================================

With more adaptive tail current the UGF at 10 mA reached 5.2 to 6.2 MHz at
slow and fast_cold, and the phase margin fell to 33 degrees. The pole at n1
(Rd 300 kohm against the stage 2 gate) sat near 20 MHz. Rd is now 150 kohm
with a 1 uA tail, and the phase margin at 10 mA and 200 pF is at least 61
degrees at every corner, with the UGF from 1.9 MHz (slow_hot) to 5.2 MHz
(fast_cold).

20 Stage 2 short of pull-down at 2.2 V
======================================

With the stage 2 pull-down at two squares the loop's operating point at
slow, 2.2 V and 10 mA settled 40 mV low, because GATE had to reach about
0.3 V against 16 uA of load current. The pull-down is now four squares
against a mirror of two (xm3 and xm4 at 4/2 um, 8 um2), and the stage 2 load
devices are 8/1 um so that their reference keeps headroom at 2.2 V.

21 The AC benches' operating point came from ngspice's transient op
===================================================================

This traces note 13. On the schematic core, gmin and source stepping stop
on singular matrices at the inner nodes of the rppd models (the run logs
name xrd2.nr1 and the divider and ladder strings), and ngspice then runs its
short transient op, whose capacitors have not settled. At tt, 2.2 V and
10 mA the soft-start node was still 9 mV low and VOUT 11 mV high. A shunt of
1 Tohm from every node (`.option rshunt=1e12` in the loop and psrr decks)
lets source stepping finish there, and the operating point is then within
2 mV of 1.2 V.

On the extracted core every point at 2.2 V and 10 mA still fails, at every
corner: all stepping fails and the fallback leaves VOUT between 1.14 and
1.38 V, so the deck stops at its 10 mV check and the point gives no value.
Nodesets on VOUT, GATE, the bias and the reference, 1 Gohm shunts, a load
that turns resistive below 1 V, the sparse solver and more stepping did not
help. A DC sweep of the load current from 0 to 10 mA converges at every
step, so the solution exists and only the starting point is the problem.
ngspice's transient op with a 100 to 300 us power-up (`optran`) settled at
slow and slow_bcs but gave VOUT 1.236 to 1.245 V at tt with 10 mA in the
loop deck and stopped on a time step at 200 pF, so it was not kept. Note
26 seeds the operating point from a converged sweep.

22 The soft-start capacitor filled before the loop was released
===============================================================

On a 1 ms supply ramp VOUT peaked at 1.38 to 1.47 V at every corner
(`signoff sim signoff/wealdo.toml slow_ramp`). The waveform showed the
soft-start node at 0.6 V from the first microsecond: VREF is present from
t = 0, and the device that holds the capacitor at VSS is driven from VBAT,
so it is off while VBAT is below its threshold. The loop was then released
onto a full reference. The reference now reaches the RC through an NMOS
switch that BIAS_OK closes, so the capacitor stays empty until release.

A second cause was that BIAS_OK rose at VBAT = 0.7 V on the slow ramp, with
the loop in dropout and n1 and the doublet at their rail. The bias block
now holds its ready flag low until a replica of the input pair, fed by a
copy of the tail, conducts, which puts BIAS_OK near VBAT = 1.6 V on the slow
ramp at every corner. With both changes the peak fell to 1.34 to 1.35 V.
The rest is the loop's own recovery: during the 2.4 us soft-start at a
static VBAT of 1.6 V the stage 2 load (about 1 uA) cannot pull GATE up as
fast as VOUT rises, n1 charges Cd to about 0.2 V above its replica, and n1
can only leave that level by the stage 1 current times Rd (75 mV). Two
further attempts did not help: a replica at four times the density, which
moved the release to VBAT = 2.1 V and gave 1.333 V (and never released at
slow_hot, 2.2 V), and a 12 pF pull-up Cf, which gave 1.365 to 1.388 V. The
row ramp_peak stayed on the pending list until note 32 found the cause.

23 Driver threshold against mismatch and onset
==============================================

Raising the driver's threshold from two to three times the input bias, to
keep the outputs off in every mismatch sample, delayed the onset, and the
undershoot at slow_hot rose to 212.6 mV (`signoff sim signoff/wealdo.toml
load_step --corner slow_hot`, extracted core). The threshold is back at
twice the bias, with the bias raised to 0.5 uA and the reference devices
at 16 um2 for matching. The undershoot at slow_hot is 183 mV on the
extracted core and 154 mV on the schematic, and the pull-down gives 2.5 pC
and stage 2 0.2 pC in the first 150 ns (`signoff sim
crossings/crossings.toml gate_charge --corner slow_hot --schematic`).

24 A relaxation oscillation of the driver under mismatch
=======================================================

In the regulation bench at slow and 3.6 V with 30 mismatch samples, one
sample read 1.149 V at no load before and after the load cycle, and the
three-sigma bound fell to 1.1426 V against 1.152 V (`signoff run
signoff/wealdo.toml`, extracted core, with a 32 um2 stage 1 mirror). The
same 30 samples run at no load for 100 us at slow_cold_high (slow at 3.6 V)
showed the cause in sample 7: VOUT swings between 1.0 and 1.3 V with a period
near 30 us. The pull-up side of the driver turns on, GATE goes to 3.5 V and
the pass device off, VOUT falls through the divider at 0.3 V/us, the
pull-down side turns on, and the cycle repeats. The driver's thresholds are
matched only to a few percent, and at no load the pass device in weak
inversion turns a small GATE step into a large current step, so the two
sides drive each other. The nominal corners do not oscillate.

A larger mirror did not help and cost phase margin (40.8 degrees at slow, 10
mA, 200 pF), so it is back at 8 um2. With it the CI run meets
vout_low_mismatch (1.168 V at three sigma), but the same no-load run of 30
samples (`signoff sim` of a 100 us no-load deck at slow_cold_high with
--samples 30) still shows sample 18 oscillating between 1.015 and 1.305 V.
The regulation bench averages VOUT over 5 us windows and misses it.

Looking at sample 18's waveform (the deck of that run, rerun for 60 us):
VOUT settles to 1.208 V, and from 22 us the pull-up's output node d3 falls
from 3.6 V to 3.0 V while VOUT rises by only 3 mV, so the pull-up is
conducting at idle; from 27 us the oscillation grows to 290 mV peak to peak.
The pull-up's idle margin (a 1 uA threshold against a 0.5 uA input bias
copied once through the mirror xmd3/xmm3) is eaten by that mirror, whose two
devices were 4 um2 each and run in weak inversion at -40 C. With the mirror
at 16 um2 (8/2 um in place of 4/1 um, and its replica xmr5 with it) sample
18 settles (VOUT peak-to-peak 1.6 mV from 30 to 60 us, 0.2 mV from 50 to 80
us; 2.25 times the area, 6/1.5 um, also settles it); changing the
pull-down's mirror as well cost 11 mV of undershoot at slow_hot and was not
kept. The new row idle_ripple runs the no-load bench benches/idle.sp with 30
mismatch samples at slow and 3.6 V; all 30 stay below 0.22 mV peak to peak
(`signoff sim signoff/wealdo.toml idle --corner slow --samples 30`,
extracted core).
The driver's mirrors are not set by the sizing, so the change is in the
netlist alone. The slower pull-up costs overshoot: 174.3 mV worst (fast,
2.2 V) against 163.6 mV before (`signoff sim signoff/wealdo.toml load_step`,
all corners, extracted core); the undershoot is unchanged at 182.7 mV.

25 Ringing of the driver on the load release
============================================

The load-step curve of README section 3 (`make plots`, tt, 3.6 V, extracted
core) shows VOUT ringing on the falling load edge between 1.11 and 1.32 V
for about 1 us before it settles, and a dip of about 20 ns to 1.06 V at the
start of the rising edge. The rows hold (overshoot is the highest VOUT
after the falling edge, undershoot the lowest after the rising one), but the
dip below 1.2 V on the release is the driver's two sides firing in turn.
It was seen in the curve only and not traced further; a damped pull-up, for
example a smaller pull-up gain with a higher threshold, is the next thing
to try. The idle margin of note 24 is a different cause: with the pull-up's
mirror at 16 um2 the curve of this revision (`make plots`) still rings
between 1.12 and 1.33 V on the release and dips to 1.06 V on the rise.

26 The AC benches' operating point, seeded from DC sweeps
========================================================

Note 21 left the points at 2.2 V and 10 mA open on the extracted core. Traced
further at tt, 2.2 V, 10 mA, 200 pF (the loop deck run by hand from the run
folder of `signoff sim signoff/wealdo.toml loop`): the operating point fails
at every load from 2 mA up at 2.2 V, and at 10 mA up to 2.6 V. The schematic
core converges there by dynamic gmin stepping, and still does with its pass
device split into 100 instances, half of them with drain and source swapped,
or with its cards shuffled. The extracted core still fails with its
parasitic capacitors, dummy resistors and floating nets taken out, with the
drawn area and perimeter parameters taken out, with pre_layout=1, with 1
Gohm shunts, with KLU, with more gmin and source steps and with a looser
reltol. What in the extracted devices makes the starting point so poor was
not isolated.

A DC sweep of the load from zero converges at every 0.5 mA step, so the
deck's operating point is now seeded from its last point: benches/seeded_op.py
runs the deck's circuit once with `dc iload 0 ILOAD` and then the deck with
every node's voltage at that point as a `.nodeset`; the loop and psrr benches
are signoff command benches that call it. Nodesets on subsets of the nodes
(the core's named nodes, those with the top level's, all but the window's,
all but the level shifters') did not converge; all 234 did. With the 1 Tohm
shunt of note 21 the seeded operating point converged at 7 of the 10 points
and at fast_cold and 50 pF landed 6.8 mV from the sweep, with the driver's
input node at 1.40 V against 0.78 V and the disabled window's comparators
at other levels: those nodes are held by leakage alone. With 10 Gohm every
point converges within 0.1 mV of the sweep, and the DC loop gain moves by
0.3 dB (86.2 against 86.5 dB at tt). The deck still stops a point more than
10 mV from 1.2 V, and the command fails if ngspice falls back to its
transient op.

`signoff sim signoff/wealdo.toml loop psrr -j 6` (all five corners, extracted
core as drawn before note 27) then measured every point: phase margin 45.2
to 80.7 degrees (worst slow, 3.6 V, 10 mA, 200 pF, as before), 49.8 degrees
worst at 2.2 V and 10 mA (fast_cold, 200 pF); the DC loop gain positive at
all 40 points; rejection at 1 kHz 57.1 dB worst (slow_hot, 2.2 V, no load)
and at 100 kHz and 10 mA 23.6 dB worst (slow_hot, 2.2 V). tests/
test_seeded_op.py runs the command on a small deck with ngspice.

The clean-clone CI run after the driver change of note 24 then lost the two
no-load points of the psrr bench at fast_cold and 3.6 V, which were not
seeded: all stepping failed and the transient op left VOUT at 1.275 V. The
command now seeds every point from a first sweep of the reference source
from 0 V to 0.6 V at no load, where the operating point at 0 V is easy, and
at a load from a second sweep of the load from there. Rerun from that CI
run's folders, the failing point converges (VOUT 1.1995 V, rejection at 1
kHz 61.8 dB), and four points that had converged give the same figures to
the printed digits.

27 A -180 degree crossing below the UGF
=======================================

With every point measured (note 26), 16 to 18 of the 20 points at 10 mA
showed one -180 degree crossing of the loop gain between 1.8 and 7.1 kHz,
where the loop gain was still near 80 dB; no point at no load showed one.
At tt, 2.2 V, 10 mA the loop gain was flat at 86.5 dB to 1 kHz, peaked at
109.5 dB near 1.8 kHz with the phase turning through +160 degrees, and fell
normally from there to the UGF. The opened loop had a pair of
right-half-plane poles, and the closed loop was stable only because its
gain at the crossing, about 79 dB, kept the Nyquist curve round -1 the
required twice.

The cause is an inner loop through the doublet's return replica, which the
break at VSENSE leaves closed (note 34). xm7r took its gate from the stage 2
load's reference ld, so nrep followed n1's level with load at almost unity
gain and returned it to n1 through Cd and Rd with a positive sign. That
loop's return ratio, taken at xm7r's gate with VFB and the reference held
for AC, was -1.14 to -0.87 dB at -180 degrees and 1.1 to 2.2 kHz at every
corner, 1 dB from the axis, and with the reference free it reached +1.3 dB
(``signoff sim signoff/wealdo.toml inner_loop``, extracted core, 10 mA,
200 pF). Holding xm7r's gate with 1e12 H to its source and 1e3 F to VSS
removed the crossing (tt, 3.6 V, 10 mA, 200 pF, phase margin 55.1 against
54.5 degrees). The reference input was a second, weaker path: with damping
that small, the 1.9 fF from VOUT to the soft-start output on the first
extraction, and later 0.67 fF, was enough to tip the pair to the right half
plane at 2.2 V, which is why moving the reference's track beside VSS and
taking that capacitor off changed the crossing without removing it. Holding
the reference, the sense cascode, VBAT or xma1 left it in place. A replica
that copies the tail alone removes every crossing but failed the self-test
(note 34) until the load's share was cut and the self-test's release wait
lengthened (note 41); with that replica no loop point crosses.

Taking the extracted capacitors off n1 (72 fF in all) raises the phase
margin at tt, 2.2 V, 10 mA from 58.9 to 69.5 degrees, most of the 12.5
degrees that extraction costs there (71.4 degrees on the schematic). By
estimate, Rd's 150 kohm with those 72 fF alone puts a pole near 15 MHz at n1,
where the schematic has the n1 pole above 30 MHz.

28 The soft-start time constant against its window
==================================================

softstart_tau misses its 2 to 3 us window at the bcs corners. In the
clean-clone CI run of this revision it is 2.32 to 2.39 us at tt, 2.76 to
2.86 us at slow and 2.83 to 2.94 us at slow_hot (wcs passives), and 1.94
to 1.97 us at fast and 1.88 to 1.92 us at fast_cold (bcs passives). The
passive corner moves it by +19 to +23% and -17 to -19% from typical, the
temperature by about 3% between -40 and 105 C, and the supply by 3 to 4%
between 3.6 and 2.2 V. The passive corner alone at one temperature and
supply spans 1.49 to 1 (slow_hot against fast at 105 C and 2.2 V), about
the whole 1.5 to 1 of the window, and temperature and supply add 6 to 7%
to it, so no choice of R and C, and no centring, brings every corner inside
while the time constant is an rppd against a cmim. A time base that these
corners do not move (a trimmed resistor, or steps of the reference timed by
a clock) is outside the plan. This is analysis from the CI figures, not a
design attempt; the row stays on the pending list with its worst figure,
1.88 us at fast_cold (the other end, 2.94 us at slow_hot, is inside).

Three attempts on the schematic followed, each run with ``signoff sim
signoff/wealdo.toml startup --corner fast_cold,slow_hot,fast,slow
--schematic`` on a copy of the project (the schematic reads 1.86 us at
fast_cold and 2.91 us at slow_hot before any change). With the soft-start
units 3% longer (113.3 um) the time constant spans 1.91 to 2.99 us, missing
at fast_cold; 6.4% longer (117 um) it spans 1.97 to 3.08 us, missing at both
ends; 4% longer with a switch four times wider (8 um), to take out the
switch's share of the supply and temperature spread, it spans 1.92 to 2.99
us. The spread stays 1.56 to 1, above the window's 1.5, so none was kept.

29 The model's rejection against the transistors
================================================

The first run of the model bench (tt, 3.0 V, 10 mA, extracted core) gave
30.7 dB of rejection at 100 kHz against 27.9 dB of the transistors, 2.8 dB
apart, with the sizing's network fed by the regulator's own operating point.
Node by node at 100 kHz, the transistors' tail moved by 0.27 V per volt of
VBAT and the soft-started reference by 8 mV, where the network had neither
node. The pair's wells sit on VBAT, so VBAT moves the pair's threshold and
the tail follows it by gmb / (gm + gmb); the pair's own gate capacitance
(157 fF) then carries that ripple into the reference, which only the
soft-start's 264 kohm and 10 pF hold, and the loop passes the reference's
ripple to VOUT at twice its size. The network now has the tail and the
reference as nodes, with the pair's body transconductance and its
gate-to-well capacitance; the model then gives 27.9 dB at tt and the
sizing's figure at the netlist's sizes moved from 30.6 to 27.6 dB against
28.3 dB of the transistors (tt, 3.6 V).

At 2.2 V the model was still 2.4 to 2.9 dB pessimistic. At slow the sense
finger runs with 0.36 V across it, near triode (gds 60 uS), because the
cascode holds its drain one VSG above the reference, 1.84 V, and the
cascode's own source follows VBAT by its body effect, which eases the
finger's VSD swing to 0.66 V per volt. The NMOS sinks of the sense mirrors
and the bias output, whose drains sit one VSG below VBAT, also draw a supply
current through their gds. With both in the network the error is 0.2 to
0.4 dB at tt, fast and fast_cold and 1.8 and 2.4 dB at slow_hot and slow,
and the model was 8 dB pessimistic at 1 to 10 kHz at 2.2 V. The rest was
the network's pull-down credit: it sent the tail's share of the sense
current straight to GATE through the mirror level, while in the
transistors n1 rose instead (48 mV per volt of VBAT at 1 kHz at slow,
against 6 mV in the network). The mirror level reaches n1 only through the
pair's and mirror's output conductance (0.1 uS): at DC with the loop open
n1 follows it, which is the credit of the design review's D3, but once the
doublet or the loop holds n1 the share hardly moves it. The network now
injects the mirror level into n1 through that conductance. The model then
lies within 0.6 dB of the transistors at 1 kHz, 10 kHz and 100 kHz at
every corner (``make model-records``), and the sizing's rejection at the
netlist's sizes agrees with the transistors to 0.1 dB at tt and 3.6 V.

Tying the pair's wells to the tail removes the body path. On the schematic
(`signoff sim signoff/wealdo.toml psrr --corner slow_hot,tt,fast --schematic
--at iload=0.01`) the rejection at 100 kHz rose from 24.3 to 25.2 dB at
slow_hot and 2.2 V, and by 1.7 to 2.3 dB at tt and fast. It was not kept in
this revision: the worst point still misses the 26 dB of the stretch row,
and the change redraws the pair's wells and the sizing's fits.

30 The sequencer's flow
=======================

Three faults of the first flow script (`make flow`). The router's report is
empty when routing ends clean, so a count of its markers could not tell a
clean route from a missing report; the count now comes from the route step's
metrics, and the report must exist and hold as many markers. The kit has two
slow Liberty files (1.08 and 1.35 V), so a pattern matched neither by name
and OpenROAD could not read it; the script names each file. The flow writes
its own copy of the constraints, in which the cell and net derates become one
derate that also scales setup and hold times, 3 ps more pessimistic at the
fast library; the timing script reads the committed constraints. The routed
sequencer has 123 cells (25 flops), no route violation, and setup and hold
slack of 14.78 and 0.36 ns at the slow library and 15.36 and 0.12 ns at the
fast one, with the 5% derate.

31 The -180 degree crossing in the model
========================================

At 10 mA the transistors' loop gain peaked near 1 kHz (97.6 dB at tt, 3.6
V, 200 pF, ``make plots``) and its phase rose through +180 degrees by 4
kHz. The model's loop gain at the same point (``signoff sim
signoff/wealdo.toml model --corner tt --at vdd=3.6``) had the same peak,
97.6 dB at 1 kHz, and within 2 dB the same magnitude from 100 Hz to 3 MHz,
but its phase fell to -156 degrees at 4 kHz and recovered: the same high-Q
pole pair, in the left half-plane. With the adaptive shares of the sense
current at zero, the peak and the pair went; with the pair's body effect
and the reference coupling removed they stayed. The model placed the pair
in the local loop through the sense finger, the load reference and the
doublet, with damping near zero, and the transistor runs of note 34
confirmed it: the loop closes through the return replica that shared the
load reference. Which side of the axis the pair lies on is set by small
differences, the reference coupling among them (note 27). The replica now
has its own reference (note 41), which the model must follow.

32 The driver's pull-up against the soft-start
==============================================

With the waveforms of the 1 ms ramp at slow_hot and 2.2 V (extracted core,
``signoff sim signoff/wealdo.toml slow_ramp --corner slow_hot --at
vdd=2.2``, rerun with the inner nodes saved) the cause of the 1.38 V peak of
note 22 was found in the driver, not in the loop alone. BIAS_OK rose at
VBAT = 1.59 V and the soft-start lifted VOUT by about 0.1 V/us, enough for
Cf2 to fire the pull-up, which held GATE near VBAT (1.54 to 1.58 V) for 10
us while VOUT rose from 0.25 to 1.12 V. Through that time the loop asked for
more output, so n1 stood 0.2 to 0.3 V above its level and charged Cd 0.14 V
above its replica. When VOUT stopped rising the pull-up let go, stage 2 pulled
GATE down by 0.5 V within 6 us on the wound-up n1, and VOUT ran to 1.38 V. On
the schematic, with the pull-up's output device taken out, the peak was 1.21
V at slow_hot, slow and fast.

The driver now holds its pull-up off after BIAS_OK rises: a 5 pF capacitor
from VBAT, held at VBAT until BIAS_OK, is discharged by 0.125 uA from the
driver's reference, and a detector one |VT| below VBAT then frees the
pull-up's output mirror, which a small switch had tied to VBAT. On the 10 us
ramp the pull-up is free 15 us (fast) to 55 us (slow) after BIAS_OK, before
the first load release of any bench (schematic, ``signoff sim
signoff/wealdo.toml startup --schematic``, the detector's output saved).
On the extracted core the 1 ms ramp's peak is 1.210 to 1.212 V at the five
corners, the load step's overshoot and undershoot are within 1.5 mV of
before, and the 10 us start-up's peak is 1.235 V (``signoff sim
signoff/wealdo.toml slow_ramp``, ``load_step`` and ``startup``, each at the
five corners). The first such run stopped on a time step too small at
BIAS_OK's edge at slow and 2.2 V; the slow ramp bench now runs at a tighter
truncation tolerance, which resolves it. The core grew from 331 by 420 to
332 by 442 um.

33 Two layout builds at once
============================

The clean-clone CI run of the revision with note 32's driver ended SIGNOFF
FAIL, because the planted fault adaptive_bias_swapped was not built: KLayout
stopped with FileNotFoundError on bondpad_code_pre.py in the temporary
directory, and then found no PCell pmosHV in the kit's library. The kit's
PCell library writes a preprocessed copy of each of its modules under the
temporary directory by a fixed name and removes it after loading, and
sign-off builds the two circuit faults' layouts side by side, so the two
builds, started in the same second, removed each other's files. The layout
target now gives every KLayout run a TMPDIR of its own and takes its output
folder from LAYOUT_OUT. With a shared TMPDIR one pair of builds in ten and
one set of four in three failed here; with the private folders three sets
of four all finished. tests/test_layout_build.py runs a pair of builds three
times and four builds once, and requires every build to draw the same core.

34 The doublet's return replica closed a loop through Cd
=======================================================

The replica that sets nrep, where Cd returns, copied the stage 2 load from
its reference ld (xm7r beside xm7), so that Cd held no charge at any load.
With VFB and the reference held for AC, the return ratio at xm7r's gate
was -1.14 to -0.87 dB at -180 degrees near 1 to 2 kHz at every corner, at
10 mA and 200 pF (``signoff sim signoff/wealdo.toml inner_loop --corner
tt,slow,fast,slow_hot,fast_cold``, extracted core), the loop of note 27. A
replica that follows the load less closely leaves Cd part of n1's load
swing, 0.21 to 0.29 V from no load to 10 mA, and stage 1 must move that
charge through Rd on a load release, with about 1 uA of tail at no load.
The attempts below trade the two. The first five rows were run with the
driver before note 35 and the core drawn before note 37, the sixth with
note 35's driver, and the rest with both.

.. list-table::
   :header-rows: 1
   :widths: 34 18 22 26

   * - Replica
     - Return ratio, worst
     - Overshoot, worst
     - Other
   * - from ld (before)
     - -0.87 dB
     - 173.8 mV
     - 16 of 40 loop points cross -180 degrees
   * - from the driver's bias, about 11 uA, xm6r 36 um
     - -17.2 dB
     - 281 to 396 mV at every point
     - Cd holds 0.21 to 0.28 V at 10 mA; phase margin 48.0 degrees
   * - twice a tail copy and 2.2 uA, four points
     - -12.3 dB
     - 212 to 253 mV
     - phase margin 46.4 degrees at slow, 3.6 V
   * - twice a tail copy and 1.1 uA, four points
     - -11.0 dB
     - 186 to 224 mV
     -
   * - a 1.1x tail copy, xm6r as xm6
     - -5.2 dB
     - 111 to 178 mV
     - phase margin 42.6 degrees at slow, 3.6 V; with note 37's layout 52.3
   * - a 1.1x tail copy and 2 uA fixed, xm6r 2.5x
     - -9.3 dB
     - 194 to 300 mV
     - Cd charged, VOUT 1.194 V before the release
   * - a 1.1x tail copy, xm6r 1.4x
     - -6.0 dB
     - 177.7 mV
     - three corners
   * - a 1.1x tail copy, xm6r 3x
     - -8.75 dB
     - 210.8 mV
     - three corners
   * - a 1.1x tail copy, xm6r 2x
     - -7.5 dB
     - 192.5 mV
     - five corners; phase margin 54.1 degrees, no crossing at 40 points,
       rejection at 100 kHz 34.5 dB; the overshoot peaks 2.4 to 2.8 us
       after the edge
   * - a 1.1x tail copy, xm6r 1.75x
     - -7.3 dB
     - 186.7 mV
     - fast_cold and slow for the ratio, fast and slow_hot for the step;
       the self-test fails at every corner
   * - as the last, with Rd doubled and Cd halved
     - -7.9 dB
     - 176.1 mV
     - phase margin 20.9 degrees at slow, 3.6 V, 10 mA, 200 pF

The return ratio follows the share of n1's small-signal movement that
nrep copies. A tail copy carries only the tail's share of the sense
current, and a wider xm6r lowers its level's slope further, so the ratio
falls to about 0.4. The overshoot after the release then comes later than
the edge. With xm6r at twice xm6's width, at slow_hot and 3.6 V, GATE is
back within 13 mV of its no-load level 1 us after the edge, but Cd still
holds 0.17 V more than at no load, so Rd draws about 0.7 uA into n1, which
stage 1, with about 1 uA of tail at no load, sinks only with VFB well
above the reference: VOUT peaks at 1.388 V 2.5 us after the edge and is
still 7 mV high 38 us after it (the load_step deck rerun with n1, nd and
nrep saved). The release's overshoot and the inner return ratio therefore
trade against each other through xm6r's width.
Each of these runs is ``signoff sim signoff/wealdo.toml inner_loop`` and
``load_step`` at the corners named (loop, psrr and system where named), on
a copy of the project with the change. The replica of twice xm6's width
(a 1.1x copy of the tail from the tail copy diode into a diode of its own,
which xm7r copies) met every loop, rejection and load-step row at the five
corners, and the rejection at 100 kHz rose from 24.1 to 34.5 dB, because
Cr's feed-forward no longer returned through the doublet. At 1.75 times
xm6's width, chosen for more overshoot margin, the self-test failed at all
five corners (``signoff sim
signoff/wealdo.toml system``): after the test load's release VOUT was still
at 1.31 to 1.34 V at the sequencer's last sample, 10 us later, above the
window's 1.265 V, for the slow settling described above. With the replica
on the load reference the same run passes at every corner (VOUT at most
1.241 V). Doubling Rd with Cd halved, to move the same charge with half
the current, doubled stage 1's gain above the doublet and took the phase
margin to 20.9 degrees. The replica was therefore returned to the load
reference, and the rows loop_crossings and inner_return_ratio stood on the
pending list with these attempts. Note 41 settles it.

35 The driver's pull-up ran past the no-load gate level
======================================================

On the 10 to 0 mA edge at tt and 3.6 V (extracted core) VOUT peaked at
1.3326 V and 220 ns later dipped to 1.1099 V, 88 mV under its settled
level; at slow_hot and 2.2 V the dip was 125.9 mV (``signoff sim
signoff/wealdo.toml load_step``). The x24 pull-up drove GATE 232 to 392 mV
past its no-load level and stayed on 150 ns after VOUT turned, so the pass
device switched off, VOUT fell at 1.2 V/us and the pull-down fired in
turn. Halving the pull-up left a 49 mV dip and cost 14 mV of overshoot.

The pull-up now stops near the no-load pass current. xmk3, a copy of the
sense diode at twice its width with its gate on the sense node, sits in
the pull-up's input mirror, so the pull-up can carry at most twice the
sense current and lets go once the pass device is down to about 50 uA
(66 uA at no load). Each side's output diode also drives a 1:1 device that
drains the other side's input, so only one side fires at a time, and the
output mirrors have 0.5 um gates, which buys back what the stop and the
exclusion cost in undershoot and overshoot. The attempts, at slow_hot and
2.2 V unless named (undershoot, overshoot, counter-swing in mV): exclusion
alone 189.4, 173.4, 140.7; a stop at 1x the sense current with a 1:1
exclusion 189.3, 209.2, 6.5; at 1.5x 189.2, 198.0, 3.6; at 2x alone 183.4,
186.4, 1.5; at 3x alone 183.3, 180.7, 24.7 (GATE 123 mV past its level);
at 2x with the exclusion and 0.5 um outputs, kept, 180.3, 176.7, 2.1. On
the release the pull-up now gives 2.29 pC, peaks at 15.9 uA and stops 44 ns
after VOUT's peak, and the pull-down gives none (``signoff sim
crossings/crossings.toml gate_charge --corner tt --schematic``). load_step
prints the counter-swing (the level settled at 120 to 130 us less the
lowest VOUT after the release's peak) and the project row
release_counter_swing holds it at 36 mV.

36 The supply step
==================

A step of VBAT by 1 V in 1 us takes VOUT outside 1.08 to 1.32 V (the bench
line_step, VBAT from 2.2 or 2.6 V up and back, no load and 10 mA, 50 pF,
extracted core). With the driver of note 35, at no load the up-step takes
VOUT to 1.41 to 1.55 V and the down-step to 0.90 to 0.94 V, and at 10 mA to
1.24 to 1.27 V and 1.00 to 1.08 V, worst at slow_hot and 2.2 V. GATE follows
VBAT to within a few mV, so Cc pushes about 10 pC into VOUT on the rise and
draws it out on the fall. At no load the pass device would have to run 15 to
20% under its no-load current for the whole microsecond to shed that charge;
stage 2 has about 1 uA then, and the pull-up, stopped near 50 uA by note 35,
does not. On the fall, Cr holds the stage 2 load's reference 0.18 V above
VBAT for about 5 us, so stage 2's pull-up is off that long.

Small cmim capacitors from VBAT into the driver's inputs were tried at tt,
2.2 V, no load (lowest and highest VOUT): 2 pF with the stop at 1x, 1.079
and 1.483 V (the pull-up never fired); 1.2 and 1 pF with the stop at 3x,
1.043 and 1.452 V; 1.2 and 1 pF with the stop at 2x, 1.047 and 1.482 V; 1 pF
with the stop at 1x, 1.024 and 1.483 V; a separate supply-rise pull-up with
1 pF on its own diode, 0.932 and 1.479 V. Each input's own Cf of 6 or 10 pF
to VOUT shunts such a capacitor, because the input's impedance is about 70
kohm at 0.5 uA, so its current reaches the mirror only after hundreds of
nanoseconds, and the capacitors cost 10 to 20 mV of undershoot. None was
kept.

The waveforms then showed that Cc's current is not the main cause. In the
first 0.2 to 0.3 us of the up-step GATE lags VBAT by up to 26 mV (VSG from
0.586 to 0.612 V at tt, 2.2 V, no load), because its source current comes
through Cr, xm7d and xm7 from a 1.1 uA bias, so the pass device runs near
twice its no-load current and VOUT climbs at about 0.7 V/us. A sink of Cx
dVBAT/dt from VOUT (Cx 2 to 3 pF into a diode biased at 2 to 3 uA, mirrored
5 to 10 times, the bias returned by a matched source) moved the no-load
peak only from 1.480 to 1.455 V and the low from 0.938 to 0.936 V at tt,
2.2 V, because the loop cancels it. A feed-forward into GATE (2 pF from a
node fd to VSS, a PMOS diode at 3 uA, a x5 PMOS output into GATE and a
matched 15 uA sink) gave 1.074 and 1.272 V there, and on the extracted core
at the five corners 1.015 to 1.095 V low and 1.221 to 1.333 V high, still
missing at every corner low and by 8 to 13 mV high at fast and slow_hot;
it cost 23 uA of quiescent current (107.4 uA at tt) and 6.7 dB of rejection
at 1 kHz (50.8 dB at slow_hot, 3.6 V), while the rejection at 100 kHz rose
from 24.1 to 32.7 dB. It was not fitted. At 10 mA the down-step's loss
has another cause: the pass device's VSD falls by 1 V, and its output
conductance loses current faster than the loop raises VSG by the 7.6 mV
that the lower supply needs. These runs are ``signoff sim
signoff/wealdo.toml line_step``, psrr, loop, load_step and quiescent at
the corners named, on a copy of the project with the change. Note 43
settles it.

37 The stage 1 output's wiring
==============================

Extraction cost 12.5 degrees of phase margin at tt, 2.2 V, 10 mA, most of
it from 72 fF on n1 behind Rd's 150 kohm, and the worst point, slow, 3.6 V,
10 mA, 200 pF, stood at 45.5 degrees. n1 ran on a Metal4 spine between the
ld and nd spines and on long Metal3 tracks, coupling mostly to ld (13.0
fF), ncp (11.6), VSS (10.3), the mirror (10.1), nrep (7.0) and nd (6.7).
The layout script now places every tile with a pin on n1 in one run on the
near shelf, after the other GATE users, so n1 needs no spine, and gives its
track GATE's spacing, next to VSS. Attempts (n1's extracted capacitance,
then the worst phase margin at slow and at fast_cold, ``signoff sim
signoff/wealdo.toml loop`` at the five corners): the run of tiles with no
spine, 32.1 fF, 52.8 and 53.3 degrees; its track beside VSS as well, 24.9
fF, 54.5 and 54.9 degrees, but the driver's tiles were split over two
shelves, which added 45 to 58 fF to four driver nets and cost 4.9 mV of
undershoot; tiles hung from the channel, 20.4 fF and 55.9 degrees, but the
load sweep of six 2.2 V, 10 mA points fell back to ngspice's transient
operating point and landed on a wrong state, so it was dropped; and, kept,
the track beside VSS with shelves broken where the fewest unspined nets
cross, 24.2 fF, 54.6 and 55.0 degrees, with the driver's nets within 5 fF
of before. Scaling n1's wiring by 0, 0.5 and 1 on the worst point's netlist
gives 59.7, 51.6 and 45.5 degrees, about 0.13 degree per fF. The core's own
configuration passes on the new drawing (GATE wiring 217 fF).

38 Time steps too small at the level shifters' flip
===================================================

Three benches stopped on a time step too small in single runs. A
regulation mismatch sample at tt and 2.2 V stopped at 8.9 us, where the
window enable's level shifter flips regeneratively on the supply ramp (its
reset node fell from 1.89 to 1.48 V within one step); two idle samples at
slow and 3.6 V stopped near 7.2 us at the same flip; the 1 ms ramp at
fast_cold and 3.6 V stopped at 432 us where the bias block's ready flag
flips. Each bench now runs at a tighter truncation tolerance (trtol 0.5 in
regulation and slow_ramp, 1 in idle), which steps through the flip; a
passing regulation sample took 16.0 s in place of 15.2 s with the same
averages.

39 A fallback operating point passed unseen
===========================================

benches/seeded_op.py stops a point whose DC sweep falls back to ngspice's
transient operating point, but it looked for ngspice's note only on the
standard output, and ngspice writes it to the standard error. In a trial
drawing of note 37, six 2.2 V, 10 mA points fell back in their load sweep
to a wrong state (the driver's timer at 2.06 V, VOUT 1.10 V) and only the
deck's later check, VOUT more than 10 mV from 1.2 V, stopped them. The
script now reads both streams. With that, the load sweep at slow_hot, 2.2
V, 10 mA failed in the psrr, inner_loop and model benches: the sweep's
first point, at no load from the reference sweep's own last point as
nodesets, needs the fallback (gmin and source stepping both fail there),
although the sweep then converges point by point to a regulating state.
A sweep now prints whether it fell back (NAME_transient_op) and goes on,
because its last point only seeds the deck; the deck's own operating point
must converge without the fallback, and the deck checks VOUT.

40 A planted fault that the wider margin absorbs
================================================

The clean-clone CI run after note 37's drawing ended SIGNOFF FAIL on its
faults: with the adaptive-bias mirrors xma1 and xma2 swapped, the worst
phase margin fell only to 47.0 degrees (slow, 3.6 V, 10 mA, 200 pF), above
45, where the earlier drawing gave 37.5 degrees, so phase_margin no longer
caught the slip. The design keeps its margin; the fault stays in as a
listed miss on the pending list, and a second circuit fault, one of the two
Miller capacitor units left out, takes the worst phase margin to 29.1
degrees at slow and fast_cold (``signoff sim signoff/wealdo.toml loop`` on
a patched copy, 3.6 V, 10 mA, 200 pF) and is caught by phase_margin. The
same run also stopped on the soft-start row's out_of_reach, which takes
the attempts' record files, not their text; the three records are now in
doc/records.

41 The doublet's return replica without the load's share
========================================================

The probes of note 34's tail-copy replica were repeated on the system
bench's deck with n1, nd and nrep saved (``signoff sim signoff/wealdo.toml
system --corner tt`` and the run's deck with the nodes saved). The test
load releases its 10 mA over about 4 us, too slowly to fire the driver, so
the loop alone must bring n1 down by its load swing of 0.25 V while Cd
holds the part of it that nrep does not follow. Rd then carries 0.3 to 0.5
uA into n1, which stage 1 sinks only with VFB above the reference: VOUT
rose to 1.3265 V 8.3 us after load_en fell and was still at 1.26 V, inside
the window's over-voltage flag, at the sequencer's sample 10 us after it.
A larger stage 1 tail, which sinks that current with a smaller error, was
tried first: twice the tail reference with the adaptive share kept (tail 2
uA at no load, 6 uA at 10 mA) cut the peak to 1.276 V, but the UGF at 10 mA
rose from 3.5 to 5.6 MHz and the phase margin at tt, 3.6 V, 10 mA, 200 pF
fell from 62.1 to 48.9 degrees, so it was dropped.

n1's load swing comes from the load's own share of the sense current
(xma2), which stage 2's pull-down must match. That share was 0.1 of the
sense current, set so that the local loop through the sense finger stays
degenerative (note 18); at 0.05 the DC loop gain is 87 to 99 dB and
positive at all 40 points, the peak fell to 1.295 V and the phase margin
rose to 66.3 degrees at tt, but the replica's return ratio rose to -6.4 dB
at fast_cold, because the tail's share, which the replica follows, is a
larger part of n1's swing. The replica's diode at three times xm6's width
gave -7.7 dB at the five corners with the peak at 1.306 V at tt, still
flagged at the 10 us sample. The sequencer's release wait is therefore 20
us (RELEASE_US), which passes the self-test at every corner. At 0.04 of
the sense current, the share of the tail reference, the peak is 1.308 V at
slow_hot and 1.298 V at fast, against 1.316 V at slow_hot with 0.05 and
the system bench's own limit of 1.32 V, and the return ratio is -7.3 to
-7.8 dB (``signoff sim signoff/wealdo.toml inner_loop``, five corners). At
slow_hot VOUT is back under 1.26 V 14 us after load_en falls and at 1.23 V
at the sample.

That circuit (the replica's own reference xmrc, a 1.1x copy of the tail
copy, into the diode xmrd, which xm7r copies, its diode xm6r at three times
xm6's width, and the load's share at 0.04) met every row at the five
corners, with a phase margin of at least 59.9 degrees and the rejection at
100 kHz up from 24.2 to 34.9 dB, because Cr's feed-forward no longer
returned through the doublet. But the slow settling narrowed three rows to
3 to 12 mV (``signoff sim signoff/wealdo.toml`` regulation, startup and
system, five corners). The regulation bench reads the no-load output 20 to
25 us after the load's release, and at slow_hot it was still 16.4 mV high,
so the mean plus three sigma of mismatch reached 1.2404 V against 1.248 V
(1.221 V before). The wide replica diode left Cd 0.045 V at no load (tt),
which Cd must take up at start-up, so VOUT 20 us after the supply ramp
started was 1.1668 V at slow_hot, 2.2 V, 200 pF, against 1.164 V, and the
sizing's start-up charge budget missed by 144.5% (``make size``). The
self-test's highest output was 1.308 V at slow_hot and 1.318 V at the
slow_bcs crossing, against the system bench's 1.32 V.

Three further attempts, on copies (system, startup, loop and inner_loop at
the corners named): a fixed 2 uA from the driver's reference into nrep
beside the 3x diode, so that nrep meets n1 at no load, gave a start-up
output of 1.203 to 1.212 V at slow_hot but a self-test peak of 1.349 V, and
the system bench failed; a fixed 1 uA more of stage 1 tail from the
driver's reference (and the same in the tail copy, so that stage 2's
balance holds) cut the self-test peak at slow_hot to 1.269 V and raised
the inner return ratio to -7.9 dB, at a phase margin of 55.6 degrees (fast,
3.6 V, no load, 200 pF), but the start-up output fell to 1.1636 V, under
its limit, because the 3x diode's offset grows with the replica's current;
with that tail, a replica of xm7's no-load current (2.2 uA fixed from the
driver's reference) plus 0.02 of the sense current into a diode the size
of xm6 met n1 at no load, with -6.8 to -9.0 dB.

Kept: stage 1's fixed 1 uA (xm5x, with xm5y in the tail copy), the
replica's fixed 2.2 uA (xmrf) and 0.015 of the sense current (xmrc into
xmrd, which xm7r copies), its diode xm6r as xm6, and the load's share at
0.04. Measured on the extracted core at the five corners (``signoff sim
signoff/wealdo.toml BENCH``): inner return ratio -8.4 to -10.8 dB, Cd
-0.001 to -0.015 V at no load and 0.088 to 0.122 V at 10 mA;
phase margin at least 53.5 degrees (fast, 3.6 V, no load, 200 pF), no loop
point crossing -180 degrees below its UGF, DC loop gain 88 to 100 dB;
undershoot 178.1 and overshoot 175.1 mV (slow_hot, 2.2 V); rejection 61.4
dB at 1 kHz and 34.0 dB at 100 kHz; regulation mismatch 1.1653 to 1.2338 V;
startup_settled at least 1.1863 V (slow, 2.2 V, 200 pF); self-test peak at
most 1.2767 V (slow_hot), where VOUT is back under 1.26 V 11 us after
load_en falls; quiescent current 89.8 uA at tt. The phase margin is 6.4
degrees lower than with the 3x replica, because the fixed tail doubles the
UGF at no load; that is the price of the wider rows above. The two
adaptive-bias mirrors have the same width, so the planted fault that swaps
them changes nothing and stays a listed miss.

42 The sizing's replica and the narrow sense sinks
==================================================

The sizing's network was brought to the replica of note 41 in two steps.
With the 3x replica diode, `make size` missed the doublet's start-up charge
by 144.5%, the UGF floor at 10 mA by 26.1% and the phase-margin bound by
8.0%, because Cd held about n·Ut·ln 3 at no load; with the final replica
the first run missed four budgets, and its inner return ratio at no load
came out at +18.5 dB. xm7r's transconductance had been taken at the whole
replica current (2.2 uA, most of it xmrf's) in place of its own few nA.
Taken at its own current, the second run still missed the no-load UGF by
12.3%, and the solved sizes' schematic run gave 2.15 MHz at 10 mA against
2.60 MHz predicted. The solved deck's operating point showed a tail of 6.42
uA against 7.54 uA in the network: the sense sinks' measured ratios (the
1.6 um xma1 carries about 1.27 times its width ratio) had been measured at
the netlist's widths and applied to the solved 4.8 um sink. The sinks are
now measured at the design's widths, xmrf is tied to the stage 2 load's
no-load current, and `make size` meets every budget; the network agrees
with the extracted core within the bounds of tests/test_sizing.py at tt
and 3.6 V.

43 A supply-edge driver
=======================

The waveforms of note 36's up-step at tt and slow_hot, 2.2 V, no load, with
0 V sources spliced into the extracted netlist to read currents, showed
the pass device's VSG jump by 26 to 35 mV within 60 to 100 ns, taking its
current from 68 to 114 uA for about 0.2 us, most of VOUT's rise. Cr's
current through xm7 rose from 1.3 to 11.7 uA only over about 0.4 us, and by
then VOUT was high and xm6 fought it. On the down-step Cr held ld above
VBAT with xm7 off for microseconds. The driver's bias node IB_DRV also
moves with VBAT (its VSG rises 45 mV on the up-step and falls about 60 mV
on the down-step, from the bias block), which shifts every threshold fed
from it during an edge.

The driver now has a side for each supply edge, built like its VOUT sides.
On a rising edge Cs (2.5 pF, from VBAT) feeds a PMOS common-gate input of
its own, which the VOUT inputs' Cf cannot shunt, idling at 2 uA and
mirrored twice against a 5 uA threshold into an x4 output onto GATE; on a
falling edge Cs (4 pF) feeds an NMOS common-gate input mirrored against a
2.5 uA threshold into an x3 output from GATE, which also holds the VOUT
pull-up's input off. Each side drives a second diode (RISE, FALL), whose
x3 copies in the amplifier charge and discharge Cr with VBAT. Both supply
sides are held off by the start-up timer. Ripple of 100 mV at 100 kHz
gives Cs about 0.1 uA, far below the thresholds.

Attempts (lowest and highest VOUT at no load, line_step on the extracted
core unless named a probe): Cs into the existing VOUT sides' diodes, 1.093
and 1.602 V at tt, the pull-down overdriving GATE so that VOUT stayed at
1.5 V; outputs of their own with a stop at twice the sense current, 1.090
and 1.434 V, the stop capping the input near 1.4 uA; 3 pF from VBAT to
GATE alone, no effect; a probe with 2 uA inputs, 2.5 uA thresholds and x4
outputs, 1.153 and 1.287 V at slow_hot but 1.048 V at 10 mA, where the VOUT
pull-up fired on 7 MHz ringing against the sink, which the exclusion fixed
(1.160 V); the Cr copies (1.157 and 1.396 V, then 1.124 to 1.312 V with
Cs 2.5 pF and x8 on the input); cascoded threshold sources, which let d5
idle 0.45 V below VBAT at slow_hot, leaked 0.1 uA from the outputs and
cost 11 dB of rejection at 1 kHz (46.4 dB), so they were removed. The
pull-down has no stop, so its size is a balance: at no load GATE's other
currents are about 1 uA, and 1 uA of error moves VOUT by about 50 mV over
the edge; x3 left 1.070 V at slow, 2.2 V on the amplifier of note 34, x3.1
1.361 V at slow_hot, 2.6 V. With the amplifier of note 41 (its fixed tail
and replica) the same driver holds every point: lowest 1.1324 V (slow_hot,
2.2 V, 10 mA) and highest 1.2863 V (slow_hot, 2.2 V, no load) (``signoff
sim signoff/wealdo.toml line_step``, five corners, vlow 2.2 and 2.6 V). The
supply sides cost about 19 uA of quiescent current, most of it the inputs'
2 uA bias and the thresholds, and about 30 devices, which took the core
from 0.150 to 0.186 mm2.


44 A counter-swing too small to read
====================================

`make plots` stopped on its load_step run at tt: both points gave a
counter-swing near 1 mV, and the sign-off command, which guards against a
figure printed in the wrong unit, reported the row as not measured. The
bench prints the figure in mV, so the load_step bench now declares it as
printed (as_printed in signoff/wealdo.toml), and the row reads 1.0 mV.

45 The clean-clone run after the supply-edge driver
===================================================

The clean-clone CI run of commit f8b0748 ended SIGNOFF FAIL on two items.
Two of the 180 regulation mismatch runs (slow, 3.6 V, samples 2 and 22)
stopped on a time step too small at 6.8 us, at the level shifters' flip of
note 38. Rerun alone, sample 2 stops at trtol 0.5 and passes at 0.3, 0.2
and 1, and sample 22 passes at 0.3, so the regulation bench now runs at
trtol 0.3. The planted fault that leaves out the soft-start's GATE pull-up
was no longer caught: VOUT before BIAS_OK reached 0.3495 V at slow_hot, 3.6
V, 50 pF against startup_dark's 0.35 V (``signoff sim signoff/wealdo.toml
startup`` on a patched copy). The design is not weakened to catch it; the
fault is a listed miss on the pending list, and which of this revision's
changes lowered that output was not traced.

46 Start-up under load
======================

The start-up rows were run at no load only. With 10 mA drawn as 120 ohm
from VOUT, VOUT 20 us after the 10 us ramp to 2.2 V was 1.1601 V at
slow_hot against 1.164 V (no load 1.1873 V; ``signoff sim
signoff/wealdo.toml startup --corner slow_hot``, extracted core, 50 and
200 pF alike). The startup deck rerun with n1, nd, nrep and VFB saved
showed two lags. BIAS_OK lets the soft-start go for good at 7.45 us
(VBAT 1.64 V), and the soft-start RC of 2.94 us leaves VREF_SS at 0.5916 V
at 20 us, 17 mV at VOUT; that is the whole lag at no load. At 10 mA n1
rises to its load level at about 9 us, while Cd, returned to nrep, must
take up its share of that level, 0.12 V at 10 mA, through Rd. Rd carried
0.1 V at 9 us and still 35 mV at 20 us, which stage 1 drives only with VFB
11.5 mV below VREF_SS; the voltage on Rd fell with a time constant of
about 10 us, Rd Cd with slow_hot's passives.

Cd was cut from 50 to 25 pF, three units in place of six, with Rd kept,
so that the doublet's zero moves from 21 to 42 kHz and the stage 1 gain
above it stays gm1 Rd. Attempts at slow_hot, 2.2 V, 10 mA (extracted
core): four units (33 pF), 1.1694 V; three units, 1.1748 V, Rd's voltage
at 20 us 11 mV and VFB 4.2 mV below VREF_SS, with a time constant of about 5
us. The phase margin's worst point stayed at fast, 3.6 V, no load, 200 pF:
53.5 degrees with six units, 52.5 with four, 51.6 with three (``signoff
sim signoff/wealdo.toml loop``, five corners). The soft-start's lag is
left as it is, because its time constant already spans the soft-start
row's window (signoff/pending, softstart_tau). The whole sign-off
configuration run on this circuit (``signoff run signoff/wealdo.toml``,
five corners) meets every row that it met before: startup_settled is at
least 1.1748 V, and the faster doublet also settles the regulation bench's
no-load reading after the load's release (vout_low 1.1979 V against
1.193 V, vout_high 1.2008 V against 1.211 V) and lowers the self-test's
highest output from 1.277 to 1.267 V (slow_hot).

The sizing had no start-up budget at 10 mA. It now holds the output short
of 1.20 V at the sample, Cd's load voltage over beta gm1 Rd times exp(-T
/ Rd Cd) with T from BIAS_OK's release, plus the soft-start's lag, to 24
mV at 10 mA. At the netlist's sizes it gives 34.1 mV at slow_hot with six
units (transistors 39.9 mV) and 20.3 mV with three (transistors 25.2 mV),
so it reads 5 to 6 mV optimistic. The first solve missed the budget by
10.6%, because the bound doublet zero <= 0.1 UGF held Rd Cd up; the zero's
lag is in the phase-margin bounds, and on the transistors the zero at 0.12
of the lowest no-load UGF (0.36 MHz) in place of 0.06 cost 1.9 degrees at
the worst point, so that bound is now 0.15 x UGF, and `make size`
meets every budget (Rd 97 kohm, Cd at its 50 pF ceiling, 22.9 mV at
slow_hot).

47 The sizing's solved runs and the committed sizes table
=========================================================

`make size` on the unchanged sources of commit ad964b8 wrote another
sizes table than the committed one (M1 and M2 1.92 against 2.93 um long,
M7 3.235/0.5 against 14.37/1.35 um, Cf 3.4 against 6.5 pF), twice alike,
with numpy 2.4.6 and scipy 1.17.1; the versions that wrote the committed
table were not recorded. CI fails when `make size` changes the table, so
requirements.txt now pins numpy and scipy. Once the netlist had three Cd
units, tests/test_sizing.py's solved runs read 63.6 degrees of phase
margin at tt, 3.6 V, no load, 200 pF against the network's 69.8: the
solved netlist wrote the solved unit size into each of the netlist's
units, three of them, where the sizes table has six. sizing/solved.py now
writes every solved Cd unit, as it does Rd's, and the run reads 68.6
degrees.

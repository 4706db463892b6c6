..
   ----------------------------------------------------------------------------
   datasheet.rst    Wealdo datasheet
   ----------------------------------------------------------------------------

=====================================================================
Wealdo: 1.2 V capacitor-less LDO with production self-test, SG13G2
=====================================================================

1 Description
=============

Wealdo regulates a 2.2 to 3.6 V battery rail (VBAT) to 1.20 V (VOUT) for the
core domain of a microcontroller on IHP SG13G2, at 0 to 10 mA with 50 to
200 pF of on-chip load and no external capacitor, from -40 to 105 C. Every
analog device on VBAT is an sg13_hv transistor, an rppd resistor or a
cap_cmim capacitor.

A two-stage error amplifier drives the gate of an sg13_hv PMOS pass array
of 100 fingers of 10 um, with a 10 pF Miller capacitor from the gate to
VOUT. VOUT/2 from an rppd divider is compared with a 0.6 V reference that
the tester drives through a soft-start RC. A sense finger of the pass array
raises the amplifier's tail and its stage 2 load with load current, so the
unity-gain frequency rises from 0.36 to 0.85 MHz at no load to 1.8 to 5.0
MHz at 10 mA. A transient gate driver fed by capacitors from VOUT slews the gate on
fast load edges and idles otherwise; one side at a time drives the gate, and
the pull-up lets go near the no-load pass current. A beta-multiplier reference with a
start-up branch biases the amplifier and holds the gate at VBAT until it
runs.

For production test, two comparators compare taps of a separate output
ladder with the reference (the window), a 10 mA test load can be switched
onto VOUT, and a mux brings the feedback node to the TEST pin. A
SystemVerilog sequencer in the core domain runs the self-test on the tester
clock.

2 Block diagram
===============

The blocks and their connections are shown below.

::

    VBAT --+------------------+----------------------------------+
           |                  |                                  |
        [bias]--IB, BIAS_OK-->[soft-start]--VREF_SS-->[error amp, adaptive bias]--GATE-->[pass array]--+-- VOUT
           |        VREF ---->                        [transient driver] <-- Cf -- VOUT   sense  Cc    |
           |                                VFB <--[divider] <-- VSENSE ---------------------------------+
           |                                 +--200k--[test mux]--> TEST                                 |
           +-- level shifters <-- TEST_EN, WINDOW_EN  [window: ladder, 2 comparators] --> UV, OV --> [sequencer]
                                                      [test load: lv switch, rppd] <-- LOAD_EN <---------+

3 Pins
======

The top cell wealdo has the pins below.

=========  =========  ======================================================
Pin        Direction  Description
=========  =========  ======================================================
VBAT       supply     battery, 2.2 to 3.6 V
VSS        supply     ground
VREF       input      0.6 V reference from the tester, 10 kohm source
VOUT       output     1.20 V core rail, 0 to 10 mA, 50 to 200 pF on chip
TEST       output     VFB through 200 kohm while TEST_EN is high
TEST_EN    input      core domain, enables the mux
WINDOW_EN  input      core domain, enables the window comparators
LOAD_EN    input      core domain, turns the 10 mA test load on
UV, OV     output     window flags, 0 to VOUT
=========  =========  ======================================================

4 Electrical characteristics
============================

Each row below holds at the five corners of the table that follows it, over
the supply, load and load-capacitance points that the row names, with
offsets untrimmed. Min and Max are the least and greatest values over every
corner and point, and Typ is the median of the points at tt. A few rows run
at fewer corners: the quiescent current at tt alone, as the specification
sets it, the idle ripple at slow alone, where the driver matches worst, and
the sequencer's rows once, since no process corner bears on them (the flow
times its slow and fast libraries in its one run). A row under
mismatch gives mean less (or plus) three sigma of 30 fixed-seed samples.
The view says whether a figure comes from the extracted core layout (with
the bias, window, mux, test load and level shifters as schematics with
estimated wire loads), from the schematic alone, from the model, or from the
sequencer's logic. The rows from the test load current on are the project's
own; the rest are the specification's.

.. include:: characteristics.rst

The corners are given below. Passives are the kit's resistor, capacitor and
bipolar corners.

=========  =======  ======  =====  ========
Corner     Process  VBAT V  T (C)  Passives
=========  =======  ======  =====  ========
tt         tt       3.0     27     typical
slow       ss       2.2     -40    wcs
fast       ff       3.6     105    bcs
slow_hot   ss       2.2     105    wcs
fast_cold  ff       3.6     -40    bcs
=========  =======  ======  =====  ========

The one row not met, the soft-start time constant at the bcs corners,
stands on the open-item list of section 9. The stretch row of rejection at
100 kHz gates nothing.

5 Self-test
===========

5.1 Sequence
------------

The sequencer runs on the tester clock and starts when test_en rises. Its
steps are given below; the waits are set in microseconds and converted to
cycles by the parameter CLOCK_MHZ.

====  ==========================================  ======================
Step  Action                                      Duration
====  ==========================================  ======================
1     window_en and mux_en high                   20 us (SETTLE_US)
2     sample UV and OV, load_en high              20 us (LOAD_US)
3     sample UV and OV, load_en low               20 us (RELEASE_US)
4     sample UV and OV, done high, pass latched   until test_en falls
====  ==========================================  ======================

pass is high when all three samples were inside the window. UV and OV pass
through two-flop synchronisers. The load phase is 20 us because the test
load's current edge takes 2.6 to 4.5 us, and TEST, behind 200 kohm and the
tester's 20 pF, must settle before the sample. The release phase is 20 us
because the regulator settles the doublet's load share slowly after the
test load's release. At slow_hot VOUT peaks at 1.267 V 8.4 us after load_en
falls, is back under 1.26 V after 9.6 us and at 1.205 V at the sample (the
system bench's deck at slow_hot, VOUT saved).
Dropping test_en returns
every output low at once; the test load's gate RC still ramps the 10 mA off,
so VOUT stays within 1.08 to 1.32 V (rows abort_low and abort_high).

5.2 Sequencer ports
-------------------

The ports of wealdo_seq (rtl/wealdo_seq.sv) are listed below.

=========  =========  =====================================================
Port       Direction  Description
=========  =========  =====================================================
clk        input      tester clock, 1 to 50 MHz
rst_n      input      asynchronous reset, low active
test_en    input      starts the self-test; low clears it at once
uv, ov     input      window flags, asynchronous
window_en  output     window and mux enable (mux_en is the same signal)
mux_en     output     test mux enable
load_en    output     test load enable
done       output     self-test finished
pass       output     all three samples inside the window
=========  =========  =====================================================

Its parameters are CLOCK_MHZ (50), SETTLE_US (20), LOAD_US (20) and
RELEASE_US (20). Routed by the kit's stock OpenROAD flow at 50 MHz (``make
flow``), the block has no route violation and positive setup and hold slack
at the slow and fast libraries with a 5% derate (table of section 4). The
routed block is shown below (``make sequencer-figure``).

.. image:: figures/sequencer_layout.png
   :width: 40%

6 Curves
========

6.1 Start-up
------------

The start-up on a 10 us supply ramp, at no load and with 10 mA drawn by 120
ohm, is shown below (extracted core, 200 pF, ``make plots``, which runs
``signoff sim signoff/wealdo.toml startup --corner tt``).

.. image:: figures/startup.png

6.2 Load step
-------------

The response to a 0 to 10 mA load step with 1 us edges into 50 pF is shown
below (extracted core, ``signoff sim signoff/wealdo.toml load_step --corner
tt`` through ``make plots``, VBAT 3.6 V). The release ends without a swing
below the settled output (row release_counter_swing).

.. image:: figures/load_step.png

6.3 Supply rejection
--------------------

The rejection at 10 mA against frequency is shown below at tt and 3.6 V
(extracted core, ``signoff sim signoff/wealdo.toml psrr --corner tt --at
vdd=3.6`` through ``make plots``).

.. image:: figures/rejection.png

The model's rejection against the transistors' at every corner, at 10 mA
and 200 pF, is shown below (``make model-records``, extracted core, of the
revision before the driver and layout changes, not rerun since).

.. image:: figures/model_rejection.png

6.4 Loop gain
-------------

The loop gain, broken at VSENSE with every next stage in place, is shown
below at no load and 10 mA (extracted core, ``signoff sim
signoff/wealdo.toml loop --corner tt --at vdd=3.6`` through ``make plots``).
The phase stays above -180 degrees below the UGF at both loads.

.. image:: figures/loop_gain.png

6.5 Output noise
----------------

The output noise density at 10 mA and 50 pF is shown below, the model
against ngspice's .noise of the whole regulator, at every corner (``make
model-records``, extracted core, of the revision before the driver and
layout changes, not rerun since). Both are estimates from .noise, because
ngspice has no periodic noise analysis and its devices are silent in
transient.

.. image:: figures/noise.png

6.6 Core layout
---------------

The drawn core (soft-start, amplifier, driver, pass array, Miller
capacitor, divider) is 339 by 462 um (``make figures``). It passes the kit's
DRC and LVS in ``signoff run signoff/core.toml``.

.. image:: figures/core_layout.png
   :width: 60%

7 Model
=======

The model evaluates the sizing's small-signal network with parameters from
block runs at the corner on the extracted core: the regulator's operating
point (every device's gm, gmb, gds and capacitances), the passive units, the
input pair's delay, 30 mismatch copies of the input stage and divider, and
the input stage's .noise. Its noise records from ``make model-records`` are
given below, model against transistors, at 10 mA and 50 pF. They are of the
revision before the driver and layout changes of this one and were not
rerun on it; on this revision the row model_rejection_100k holds the
model's rejection within 2.2 dB (1.2 to 2.2 dB, optimistic) of the
transistors at 100 kHz and 10 mA.

=========  ================  ======================
Corner     Noise at 100 kHz  Noise, 10 Hz to 10 MHz
           nV/rtHz           uV RMS
=========  ================  ======================
tt         155 / 160         277 / 293
slow       130 / 134         248 / 262
fast       181 / 189         294 / 313
slow_hot   187 / 195         274 / 290
fast_cold  131 / 134         266 / 284
=========  ================  ======================

In the same records the output at 10 mA from the model is 1.1968 to 1.1980
V systematic and 24.0 to 25.3 mV at three sigma of the input stage's and
divider's mismatch, at typical process from -40 to 105 C.

8 Special cases
===============

8.1 Supply ramps
----------------

Until the bias runs, the gate is held at VBAT and the soft-start capacitor
at VSS, so VOUT stays below 0.35 V before BIAS_OK on a 10 us ramp and on a 1
ms ramp (rows startup_dark and ramp_dark), and the output peak stays below
1.32 V on both (rows startup_peak and ramp_peak). 20 us after the start of
a 10 us ramp to 2.2 or 3.6 V, VOUT is 1.1856 to 1.2016 V at no load and
1.1748 to 1.1986 V at 10 mA (slow_hot, 2.2 V, the lowest), and it peaks
at 1.2061 V at no load and 1.2009 V at 10 mA (rows startup_settled and
startup_peak, ``signoff run signoff/wealdo.toml`` in the clean-clone CI run
of commit 6e2306f, extracted core, 50 and 200 pF). The driver's pull-up is
held off for 15 to 55 us after BIAS_OK, so that it does not fight the loop
while the soft-start lifts VOUT.

8.2 Supply steps
----------------

A step of VBAT by 1 V in 1 us, up and back, at either end of the battery
range keeps VOUT within 1.08 to 1.32 V: the lowest output is 1.132 V
(slow_hot, 2.2 V, 10 mA) and the highest 1.286 V (slow_hot, 2.2 V, no
load) (``signoff sim signoff/wealdo.toml line_step``, extracted core, 50
pF). The driver's supply-edge sides move GATE and the stage 2 load's
reference with VBAT on such an edge and stay off for 100 mV of ripple at
100 kHz.

8.3 Corner crossings
--------------------

Each block's shortest bench was run once at the crossings that the five
corners miss (slow process with bcs passives, fast with wcs, fast and hot at
2.2 V, slow and cold at 3.6 V, typical at -40 and 105 C), with
``signoff sim crossings/crossings.toml BENCH --corner NAME``. Every row holds
there except the soft-start time constant at the two crossings with bcs
passives (1.88 to 1.97 us against 2 to 3 us). doc/crossings.rst gives each
run and the revision it was made on.

9 Open items
============

The items below stand on the project's open-item list, signoff/pending,
which CI prints.

==================  ============================================================
Item                State
==================  ============================================================
softstart_tau       1.88 us at fast_cold against 2 to 3 us; the passive corners
                    alone span the whole window; out of reach after three
                    recorded attempts (design notes)
sizing_netlist      the geometric program now meets its budgets, but the netlists
                    keep their simulated sizes
kit_deck_holes      two holes in the kit's DRC deck, checked by the project's own
                    rules script instead
==================  ============================================================

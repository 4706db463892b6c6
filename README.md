# Wealdo

Wealdo is a capacitor-less low-dropout regulator for the 1.2 V core domain of
a microcontroller on IHP SG13G2. It turns a 2.2 to 3.6 V battery rail (VBAT)
into 1.20 V (VOUT) at 0 to 10 mA with 50 to 200 pF of on-chip load, from -40
to 105 C, and gives the production tester a self-test mode. Its datasheet
is doc/datasheet.rst, and section 3 gives every result with the run behind
it.

## 1 Design

A two-stage error amplifier drives the gate of an sg13_hv PMOS pass array
with a 10 pF Miller capacitor from GATE to VOUT. The loop compares VOUT/2
from an rppd divider with a 0.6 V reference (VREF) that the tester drives.
A sense finger of the pass array (1:100, its drain held near VOUT's level
by a cascode) raises the stage 1 tail and the stage 2 load with load
current, so the unity-gain frequency rises from 0.36 to 0.85 MHz at no load
to 1.8 to 5.0 MHz at 10 mA (`signoff sim signoff/wealdo.toml loop`, five
corners). The stage 2 load copies the tail 1.1 times and takes its own
share of the sense current, so it always gains more than the pull-down and
the local loop through the sense finger stays degenerative.
A capacitor Cr on the stage 2 load's gate node draws Cr dVBAT/dt through
the load reference, which passes it to GATE, so GATE follows supply ripple
and the supply ramp without the amplifier having to supply the Miller
current.

A series RC (Rd, Cd) at the stage 1 output shapes the gain. Cd returns to
nrep, a replica of n1's level, so that Cd never has to be slewed to n1's
0.6 V by stage 1. The replica carries the stage 2 load's no-load current
from a fixed reference and only 0.015 of the sense current, into a diode
the size of xm6, so nrep meets n1 at no load. Fed from the stage 2 load's
reference, as it was, the replica followed n1's load-driven level at almost
unity gain and returned it through Cd, an inner loop that put a -180
degree crossing below the UGF at 10 mA. Now the inner loop's return ratio
is -9.2 to -12.0 dB, and no loop point crosses -180 degrees below its UGF.
Cd holds part of n1's load swing (about 0.1 V at 10 mA), which settles with
Rd Cd (about 5 us at slow_hot) after a slow load release and after start-up
under load, so stage 1 has a fixed 1 uA of tail
beside its adaptive part and the self-test waits 20 us after the test
load's release (design notes, on the doublet's return replica without the
load's share).

Large load edges are handled by a transient gate driver. Two cmim
capacitors from VOUT feed common-gate inputs at fixed levels above VSS.
Only the edge current above twice the input bias is mirrored to GATE, x16
to pull down when VOUT falls and x24 to pull up when it rises, so the
driver idles off and plays no part in the small-signal loop or the offset.
While one side drives GATE it holds the other side's input off, and the
pull-up can carry at most twice the sense current, so it lets go as the
pass device nears its no-load current and a load release ends without a
counter-swing (design notes, on the driver's pull-up). The pull-up is held
off for 15 to 55 us after the bias runs, so that it does not fight the loop
during the soft-start. Two more sides take their input from VBAT through
small cmim capacitors of their own, so that a fast supply edge moves GATE
with VBAT and its copies in the amplifier move Cr with it; they too idle
off below a threshold that 100 mV of ripple at 100 kHz does not reach
(design notes, on a supply-edge driver). Until the bias runs and VBAT can hold the input pair
in conduction (a replica of the pair in the bias block, near VBAT = 1.6 V),
GATE is held at VBAT and the reference soft-start capacitor is held at VSS
and cut off from VREF.

```
 VBAT ──┬────────────────┬─────────────────────────────────────┬────────────────────────┐
        │                │                                     │                        │
     [bias]──IB, BIAS_OK─▶[soft-start]─VREF_SS─▶[error amp + adaptive bias + Cr]─GATE─▶[pass array]──┬── VOUT ── core domain
        │       VREF ────▶                      [transient driver]◀─ Cf ─ VOUT    ▲ sense  Cc (cmim)  │
        │                                                  VFB ◀─[divider]◀── VSENSE ─────────────────┤
        │                                                   └─200k─[test mux]──▶ TEST                 │
        └── level shifters ◀── TEST_EN, WINDOW_EN           [window: ladder + 2 comparators]─▶ UV, OV ─▶ [sequencer]
                                                            [test load: lv switch + rppd]◀── LOAD_EN ◀──┘
```

Every analog device on VBAT is sg13_hv, resistors are rppd and capacitors
cap_cmim. The blocks are listed below, one subcircuit a file, with the view
that sign-off simulates. The core (soft-start, amplifier, driver, pass
array, Miller capacitor, divider) is drawn by layout/core.py and simulated
from its extracted netlist; the other blocks are simulated from their
schematics with estimated wire loads.

| Cell | File | Contents | View |
|---|---|---|---|
| wealdo_bias | circuits/bias.spice | beta multiplier (1 uA at tt), start-up branch, bias outputs, BIAS_OK with a supply-level hold | schematic |
| wealdo_softstart | circuits/softstart.spice | VREF switch and soft-start RC, hold until BIAS_OK, GATE pull-up | drawn, in the core |
| wealdo_ea | circuits/ea.spice | PMOS pair with NMOS mirror, doublet and its return replica, NMOS common source, adaptive bias, supply feed-forward | drawn, in the core |
| wealdo_driver | circuits/driver.spice | transient gate driver | drawn, in the core |
| wealdo_pass | circuits/pass.spice | pass array, 100 fingers of 10 um, sense finger and its cascode | drawn, in the core |
| wealdo_miller | circuits/miller.spice | Cc, 10 pF | drawn, in the core |
| wealdo_divider | circuits/divider.spice | ratio 0.5, 66 uA | drawn, in the core |
| wealdo_windowbias, wealdo_ladder, wealdo_comparator | circuits/windowbias.spice, ladder.spice, comparator.spice | output window for the self-test | schematic |
| wealdo_testmux | circuits/testmux.spice | 200 kohm and transmission gate from VFB to TEST | schematic |
| wealdo_testload | circuits/testload.spice | 10 mA sink, lv switch and rppd, gate ramped both ways | schematic |
| wealdo_shift | circuits/levelshift.spice | core to battery level shifter | schematic |
| wealdo_core, wealdo_window, wealdo_open, wealdo | circuits/core.spice, window.spice, wealdo.spice | wiring only | |
| wealdo_seq | rtl/wealdo_seq.sv | self-test sequencer, core domain; flow/ runs it through the kit's OpenROAD flow | logic, routed |

The pins of the top cell are given below.

| Pin | Direction | Description |
|---|---|---|
| VBAT | supply | battery, 2.2 to 3.6 V |
| VSS | supply | ground |
| VREF | input | 0.6 V reference from the tester, 10 kohm source |
| VOUT | output | 1.20 V core rail |
| TEST | output | VFB through 200 kohm while TEST_EN is high |
| TEST_EN, WINDOW_EN, LOAD_EN | input | core-domain enables from the sequencer |
| UV, OV | output | window flags, 0 to VOUT |

wealdo_open is the same circuit with VSENSE brought out, so that the loop
bench breaks the loop at VSENSE with every next stage in place.

The core layout below is 339 by 462 um (0.157 mm2), drawn by `make layout` and
pictured by `make figures`. The stage 1 output n1 runs in one row of tiles
beside VSS with no spine, and the amplifier's reference beside VSS with
GATE's spacing in every channel (design notes, on the stage 1 output's
wiring).

![Core layout](doc/figures/core_layout.png)

## 2 Self-test

The sequencer runs on the tester clock. After test_en it enables the window
and the mux, waits 20 us, samples UV and OV, turns the 10 mA load on, waits
20 us, samples, turns the load off, waits 20 us, samples and raises done,
with pass set when all three samples were inside the window, whose trip
points the rows window_low and window_high of section 3 give. The load
phase is 20 us because the test load's current edge takes 2.6 to 4.5 us
and TEST, behind 200 kohm and the tester's 20 pF, must settle before the
sample. Dropping test_en returns every output low at once. The test load's
gate RC (6.5 us) still ramps the 10 mA off, so an aborted self-test keeps
VOUT within 1.08 to 1.32 V (rows abort_low and abort_high of section 3).

## 3 Results

The table below gives every row of the sign-off configuration from one whole
run of `signoff run signoff/wealdo.toml` by `.ci/run` on a clean clone of
commit 6e2306f, which ended SIGNOFF OPEN with the open items of
signoff/pending. The run is at the corners tt (3.0 V, 27 C), slow (ss, 2.2 V, -40 C, wcs
passives), fast (ff, 3.6 V, 105 C, bcs), slow_hot (ss, 2.2 V, 105 C, wcs)
and fast_cold (ff, 3.6 V, -40 C, bcs). Each row gives the worst value over
the corners and over the supply, load and capacitance points that it takes,
the corner and point of that value, and the range of all its values. The
core is simulated from its extracted layout in every row whose bench
contains it, and the View column says so; the bias, window, mux, test load
and level shifters are schematics with estimated wire loads. The rows from
testload_sink on are the project's own; the rest are the specification's.
The stretch row gates nothing. Rows not met stand on signoff/pending, which
CI prints, with their reasons.

| Row | Description | Limit | Worst | At (corner, point) | Range | View | Status |
|---|---|---|---|---|---|---|---|
| vout_low | Output voltage, lowest over 0 to 10 mA | at least 1.152 V | 1.1979 V | slow_hot vdd=2.2 | 1.1979 to 1.1992 | extracted core | met |
| vout_high | Output voltage, highest over 0 to 10 mA | at most 1.248 V | 1.2008 V | slow vdd=3.6 | 1.1997 to 1.2008 | extracted core | met |
| vout_low_mismatch | Output voltage, lowest, mean less 3 sigma of mismatch | at least 1.152 V | 1.1684 V | tt vdd=3.6, 3sigma of 30 samples | 1.1684 to 1.2267 | extracted core | met |
| vout_high_mismatch | Output voltage, highest, mean plus 3 sigma of mismatch | at most 1.248 V | 1.2273 V | slow vdd=3.6, 3sigma of 30 samples | 1.171 to 1.2273 | extracted core | met |
| rejection_1k | Supply rejection at 1 kHz (PSRR -40 dB) | at least 40 dB | 64.167 dB | slow_hot cload=2e-10 iload=0.0 vdd=2.2 | 64.167 to 83.792 | extracted core | met |
| rejection_100k | Supply rejection at 100 kHz, 10 mA (PSRR -22 dB) | at least 22 dB | 34.329 dB | fast cload=2e-10 iload=0.01 vdd=3.6 | 34.329 to 38.005 | extracted core | met |
| rejection_100k_stretch | Supply rejection at 100 kHz, 10 mA, stretch (PSRR -26 dB) | at least 26 dB | 34.329 dB | fast cload=2e-10 iload=0.01 vdd=3.6 | 34.329 to 38.005 | extracted core | met (stretch) |
| phase_margin | Loop phase margin, no load and 10 mA, 50 and 200 pF | at least 45 deg | 51.558 deg | fast cload=2e-10 iload=0.0 vdd=3.6 | 51.558 to 74.091 | extracted core | met |
| undershoot | Undershoot, 0 to 10 mA in 1 us, 50 pF | at most 200 mV | 178.19 mV | slow_hot vdd=2.2 | 110.44 to 178.19 | extracted core | met |
| overshoot | Overshoot, 10 to 0 mA in 1 us, 50 pF | at most 200 mV | 175.94 mV | slow_hot vdd=2.2 | 117.76 to 175.94 | extracted core | met |
| startup_settled | Output 20 us after a 10 us supply ramp starts, no load and 10 mA | at least 1.164, at most 1.236 V | 1.1748 V | slow_hot cload=5e-11 iload=0.01 vdd=2.2 | 1.1748 to 1.2016 | extracted core | met |
| startup_peak | Output peak during and after the supply ramp, no load and 10 mA | at most 1.32 V | 1.2061 V | fast cload=2e-10 iload=0.0 vdd=3.6 | 1.1989 to 1.2061 | extracted core | met |
| bias_start | Reference current at 90% of final, from ramp start | at most 15 us | 5.8667 us | slow | 3.5383 to 5.8667 | schematic | met |
| bias_started | Reference current after start-up | at least 0.5 uA | 0.72296 uA | slow | 0.72296 to 1.5164 | schematic | met |
| quiescent | Battery current, no load, test mode off | at most 120 uA | 108.48 uA | tt | 108.48 to 108.48 | extracted core | met |
| window_low | Under-voltage trip, falling output, 3 sigma of mismatch | at least 1.11, at most 1.17 V | 1.149 V | fast, 3sigma of 30 samples | 1.1312 to 1.149 | schematic | met |
| window_high | Over-voltage trip, rising output, 3 sigma of mismatch | at least 1.23, at most 1.29 V | 1.2758 V | slow, 3sigma of 30 samples | 1.2538 to 1.2758 | schematic | met |
| function_typical | Whole circuit regulates and its self-test passes, typical | at least 1 | 1 | tt | 1 to 1 | extracted core | met |
| function | Whole circuit regulates and its self-test passes | at least 1 | 1 | tt | 1 to 1 | extracted core | met |
| model_rejection_100k | Model against transistors, rejection at 100 kHz, 10 mA | at most 3 dB | 2.195 dB | slow | 1.184 to 2.195 | model and extracted core | met |
| sequencer_bench | Self-checking sequencer testbench, failed checks | at most 0 | 0 | tt | 0 to 0 | logic, Icarus | met |
| sequencer_reset | Outputs unknown after reset in Icarus | at most 0 | 0 | tt | 0 to 0 | logic, Icarus | met |
| flow_violations | Sequencer routed by the kit's OpenROAD flow, violations | at most 0 | 0 | tt | 0 to 0 | logic, routed | met |
| slack_setup_slow | Sequencer setup slack, slow library, 5% derate | at least 0 ns | 14.79 ns | tt | 14.79 to 14.79 | logic, routed | met |
| slack_hold_slow | Sequencer hold slack, slow library, 5% derate | at least 0 ns | 0.3774 ns | tt | 0.3774 to 0.3774 | logic, routed | met |
| slack_setup_fast | Sequencer setup slack, fast library, 5% derate | at least 0 ns | 15.369 ns | tt | 15.369 to 15.369 | logic, routed | met |
| slack_hold_fast | Sequencer hold slack, fast library, 5% derate | at least 0 ns | 0.1296 ns | tt | 0.1296 to 0.1296 | logic, routed | met |
| testload_sink | Test load current at VOUT 1.2 V, 10 mA within 16% | at least 8.4, at most 11.6 mA | 11.24 mA | fast_cold | 8.9688 to 11.24 | schematic | met |
| selftest_sink | Battery current added by the test load during the self-test | at least 8.4, at most 11.6 mA | 11.382 mA | fast_cold | 8.9743 to 11.382 | extracted core | met |
| selftest_test_pin | TEST pin against VFB with the mux on, 20 pF and 100 Mohm on TEST | at most 10 mV | 5.5634 mV | slow_hot | 2.2882 to 5.5634 | extracted core | met |
| selftest_detects | Self-test with VOUT forced above the window ends in fail | at least 1 | 1 | tt | 1 to 1 | extracted core | met |
| abort_low | Output, lowest, with the self-test aborted during the load phase | at least 1.08 V | 1.1564 V | slow_hot | 1.1564 to 1.1723 | extracted core | met |
| abort_high | Output, highest, with the self-test aborted during the load phase | at most 1.32 V | 1.2464 V | fast | 1.2273 to 1.2464 | extracted core | met |
| startup_dark | Output before BIAS_OK, with GATE held at VBAT | at most 0.35 V | 0.22574 V | slow cload=5e-11 vdd=3.6 | 0.10755 to 0.22574 | extracted core | met |
| loop_gain_positive | Sign of the DC loop gain, no load and 10 mA, 50 and 200 pF | at least 1 | 1 | tt cload=5e-11 iload=0.0 vdd=2.2 | 1 to 1 | extracted core | met |
| loop_crossings | -180 degree crossings of the loop gain below the UGF, no load and 10 mA, 50 and 200 pF | at most 0 | 0 | tt cload=5e-11 iload=0.0 vdd=2.2 | 0 to 0 | extracted core | met |
| inner_return_ratio | Peak return ratio at the gate of the doublet's return replica, VFB and the reference AC-grounded, 10 mA, 200 pF, extracted core | at most -6 dB | -9.161 dB | slow cload=2e-10 iload=0.01 vdd=2.2 | -12.03 to -9.161 | extracted core | met |
| softstart_tau | Soft-start time constant, from the 20% and 80% crossings of the reference | at least 2, at most 3 us | 1.8818 us | fast_cold cload=2e-10 vdd=3.6 | 1.8818 to 2.9361 | extracted core | missed |
| testload_rise | Test load current edge, 10 to 90%, turning on | at least 2 us | 2.5762 us | fast_cold | 2.5762 to 4.5013 | schematic | met |
| testload_fall | Test load current edge, 90 to 10%, turning off | at least 2 us | 2.6317 us | fast_cold | 2.6317 to 4.3035 | schematic | met |
| ramp_dark | Output before BIAS_OK on a 1 ms supply ramp | at most 0.35 V | 0.036592 V | slow vdd=3.6 | 0.011932 to 0.036592 | extracted core | met |
| ramp_peak | Output peak on a 1 ms supply ramp | at most 1.32 V | 1.2033 V | fast vdd=3.6 | 1.2023 to 1.2033 | extracted core | met |
| release_counter_swing | Output below its settled level after the 10 to 0 mA edge's peak, 50 pF | at most 36 mV | 0.128 mV | slow_hot vdd=2.2 | 0.003 to 0.128 | extracted core | met |
| line_step_low | Output, lowest, VBAT stepped by 1 V in 1 us up and back, 50 pF | at least 1.08 V | 1.1325 V | slow_hot iload=0.0 vlow=2.2 | 1.1325 to 1.1749 | extracted core | met |
| line_step_high | Output, highest, VBAT stepped by 1 V in 1 us up and back, 50 pF | at most 1.32 V | 1.2859 V | slow_hot iload=0.0 vlow=2.2 | 1.2256 to 1.2859 | extracted core | met |
| idle_ripple | Output peak-to-peak at no load, 50 to 80 us after power-up, every mismatch sample | at most 10 mV | 4.3709 mV | slow vdd=3.6 sample 21 | 0.11627 to 4.3709 | extracted core | met |

The model's row compares its rejection at 100 kHz and 10 mA with the psrr
deck's on the extracted core at each corner's own supply, the worse of 50 and
200 pF (section 6). The flow's rows come from one run of flow/run.sh, which
no corner bears on, so the table files them under tt.

The loop, psrr and inner_loop benches take every point from an operating
point seeded by DC sweeps of the reference and the load (section 4). In the
run above the phase margin is 51.6 to 74.1 degrees at no load and 54.5 to
73.9 degrees at 10 mA, the DC loop gain is positive at all 40 points, and
no point crosses -180 degrees below its UGF; the inner loop's return ratio
is -9.2 to -12.0 dB. The rejection at 100 kHz and 10 mA is 34.3 to 38.0 dB,
so the stretch row is met. 20 us after the start of the supply ramp VOUT
is 1.1856 to 1.2016 V at no load and 1.1748 to 1.1986 V at 10 mA, the
lowest at slow_hot, 2.2 V, and it peaks at 1.2061 V at no load and 1.2009
V at 10 mA. The release's counter-swing below the settled output is at
most 0.13 mV, and the 1 V supply step keeps VOUT within 1.133 to 1.286 V.
The output's peak-to-peak at no load is at most 4.4 mV against 10 mV
(slow, 3.6 V, mismatch sample 21), up from 0.22 mV before the supply-edge
driver and the amplifier's fixed tail; its cause was not traced. The
quiescent current is 108.5 uA against 120 uA at tt.

The planted faults are patches that the sign-off command applies to a copy
of the project. Each is caught by the row or check named below, except the
swapped adaptive-bias mirrors, which now have the same width, so that the
swap changes nothing, and the missing GATE pull-up, which startup_dark
misses by 0.5 mV.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/no_gate_pullup.patch | the GATE pull-up of the soft-start left out | not caught: VOUT before BIAS_OK reaches 0.3495 V against startup_dark's 0.35 V; a listed miss on signoff/pending |
| tests/faults/adaptive_bias_swapped.patch | the drains of the adaptive-bias mirrors xma1 and xma2 swapped | not caught: both mirrors are 0.04 of the sense current, so no current changes; a listed miss on signoff/pending |
| tests/faults/miller_unit_missing.patch | one of the Miller capacitor's two units left out | phase_margin (the run of section 3) |
| tests/faults/no_substrate_tie.patch | no substrate ties in the core's NMOS rows | the kit's DRC (signoff/core.toml) |
| tests/faults/window_one_flop.patch | the window flags read from the first synchroniser flop | sequencer_bench |

The curves below are from the tt runs, drawn by `make plots`, which runs
`signoff sim signoff/wealdo.toml BENCH --corner tt` for startup, load_step,
psrr and loop and reruns their decks with a data dump.

![Start-up](doc/figures/startup.png)

![Load step](doc/figures/load_step.png)

![Supply rejection](doc/figures/rejection.png)

The corner crossings that the five corners miss, run once outside CI, are
in doc/crossings.rst, and the design failures met on the way, with their
causes and fixes, in doc/design_notes.rst.

## 4 Use

Two commands cover the work:

| Command | What it does |
|---|---|
| `make demo` | builds the sequencer and the core layout and runs the whole circuit with its self-test at tt, printing its figures |
| `make check` | runs what CI runs (`.ci/run`) |

Other targets are `make build` (the sequencer for ngspice's d_cosim and the
core layout), `make layout` (the core GDS under build/layout),
`make figures` (the layout picture), `make size` (the sizing of section 5),
`make test` (pytest), `make sequencer` (the sequencer's Icarus testbench and
reset test), `make flow` (the sequencer through the kit's OpenROAD flow),
`make sequencer-figure` (the routed sequencer's picture),
`make model-records` (the model's records of section 6) and `make plots`
(the curves of section 3). One bench at one corner runs with `signoff sim signoff/wealdo.toml BENCH --corner tt`, and one
bench at a crossing with `signoff sim crossings/crossings.toml BENCH --corner
NAME`. The loop, psrr and inner_loop benches are command benches:
benches/seeded_op.py runs their deck after DC sweeps of the reference from 0 V and of the load
from zero, whose last point seeds the operating point, because ngspice's own
operating point fails on the extracted core at most loads at 2.2 V and at
some corners at no load (design notes, on the AC benches' operating point).

The project needs these tools on the machine: ngspice 45 with its Icarus
bridge (ivlng), Icarus Verilog, KLayout, Magic and netgen, OpenROAD and Yosys
with the OpenROAD flow scripts under FLOW_HOME, the IHP SG13G2 kit under
PDK_ROOT, Python 3 with a venv (numpy, scipy, pytest, matplotlib
and klayout from requirements.txt), and `signoff`, the sign-off command that
judges every bench against the locked limits and checks the drawn core's
DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS
is signed off. While items stand in signoff/pending the verdict is SIGNOFF
OPEN. `.ci/run` installs the Debian packages it calls where they are
missing and stops on any other missing tool.

## 5 Sizing

`make size` writes sizing/sizes.txt from a geometric program over the
corners tt, slow, fast, slow_hot and fast_cold. ngspice sweeps of
sg13_hv_nmos and sg13_hv_pmos at each corner, the input pair at the body
bias it sees, are fitted to monomials inside one inversion region each with
VDS at least VDSAT + 0.15 V, and the RMS and worst errors are printed. Sense,
mirror, rppd and cmim values and the input pair's delay are measured at each
corner by short runs of the netlist's own devices at the voltages each copy
sees. Every constraint is a posynomial at most 1, built from one class that
refuses a difference, a max and a posynomial in a denominator. Lower bounds
of sums enter by monomial condensation about the last answer, and scipy's
SLSQP minimises the quiescent current in log variables from seeded starts,
with one slack on each limit so that limits that cannot be met together are
listed with the amount missed. The gate charge of a 0 to 10 mA edge credits
the transient driver alone, and the sizes file says so.

The small-signal network behind the figures has the tail, the
soft-started reference and the doublet replica's own reference as nodes,
with the input pair's body effect (its wells sit on VBAT), the sense
cascode's follow of VBAT and the supply current of the NMOS sinks one VSG
below VBAT, Rd as an RC line ahead of Cd and the divider's pole at VFB, and
the tail's share of the sense current reaches n1 through the mirror level
and the stage 1 output conductance (design notes, on the model's rejection
against the transistors). The tail and its copy carry a fixed current from
the driver's reference, and the replica carries a fixed part tied to the
stage 2 load's no-load current and its own share of the sense current into
a diode of M6's size. Cr is credited in the rejection bounds, less the load
mirror's error and the pole at ld, together with the ripple that the pair's
wells couple into the soft-started reference. The inner loop's return
ratio at xm7r's gate is held at -6.5 dB at 10 mA, and the output's
shortfall 20 us after the start of the supply ramp at 10 mA, Cd's load
voltage taken up through Rd with Rd Cd plus the soft-start's lag, at 24 mV
(design notes, on start-up under load). The network takes the
wiring of each core net from the extraction of the drawing before the
driver's supply-edge sides were added, which has not been measured again
(sizing/circuit.py), and with it the program meets every one of its
budgets (`make size`, about 3 minutes: no missed constraint). The netlists
do not carry the solved sizes yet: `.venv/bin/python -m sizing.check` lists
22 core elements apart from sizes.txt (signoff/pending, sizing_netlist).

At the netlist's own sizes, at tt and 3.6 V, the network gives a UGF of 530
and 481 kHz at no load (50 and 200 pF) against 618 and 553 kHz of the
extracted core, 3.17 and 3.15 MHz at 10 mA against 3.33 and 3.32 MHz, a
phase margin of 71.7 and 55.6 degrees at no load against 71.1 and 53.2,
and 69.8 and 64.3 degrees at 10 mA against 67.4 and 61.8, and a rejection
at 100 kHz and 10 mA of 37.7 dB against 35.1 dB (sizes.txt, Netlist
figures, row tt_3v6, against the loop and psrr benches at tt and 3.6 V in
`signoff run signoff/wealdo.toml`). Each is within the bounds of
tests/test_sizing.py (20% in UGF, 5 degrees, 3 dB), the rejection by 0.45
dB and the no-load UGF by 5.6%. Its start-up shortfall at 10 mA is 20.3 mV
at slow_hot against the transistors' 25.2 mV.

## 6 Model

The model (model/) gives the output accuracy, the supply rejection from 10
Hz to 10 MHz and the output noise of the regulator at one corner. It
evaluates the sizing's own small-signal network (sizing/constraints.py,
imported) with parameters from block runs that it makes at the corner
through the sign-off header and netlist, on the extracted core:

| Block run | Gives |
|---|---|
| regulator at 10 mA, from the AC benches' seeded operating point | gm, gmb, gds and capacitances of every core device, node levels, bias and adaptive currents, and the transistors' rejection and output noise |
| passive units | each cap_cmim and rppd size at the corner |
| input pair, source held | the pair's delay behind its gate at 1 MHz |
| input stage and divider, 30 mismatch copies in one run | input offset and divider ratio of each copy, and the nominal offset |
| input stage, .noise | input-referred noise, fitted as white plus flicker |

The output noise is the input stage's noise, the divider's and the
soft-start resistor's (with the reference source's 10 kohm) through the
closed loop's gain from the amplifier's input. It is an estimate from
.noise, because ngspice has no periodic noise analysis and its devices are
silent in transient. The model is the command bench `model` of
signoff/wealdo.toml, and the row model_rejection_100k holds its rejection
at 100 kHz and 10 mA within 3 dB of the transistors' psrr deck at the same
corner, the worse of 50 and 200 pF.

Its records, too long for CI, come from `make model-records` (the five
corners, and typical process at -40 and 105 C), which also draws
doc/figures/model_rejection.png and doc/figures/noise.png. The records and
figures that the documents give are of the revision before the driver and
layout changes and were not rerun since. On this revision the model row
(model_rejection_100k) holds the model 1.2 to 2.2 dB optimistic at 100 kHz
and 10 mA over the five corners (section 3); the cause of that lean is not
traced. In those earlier records the output noise at 10 mA and 50 pF is 130 to
187 nV/rtHz at 100 kHz against 134 to 195 of the transistors, and 248 to
294 uV RMS from 10 Hz to 10 MHz against 262 to 313. The transistors' noise
is ngspice's .noise of the whole regulator in the same run. The output at 10 mA is 1.1968 to 1.1980 V
systematic, with 24.0 to 25.3 mV at three sigma, from -40 to 105 C at
typical, against the transistors' operating point of 1.1967 to 1.1979 V.
Its three sigma comes from the mismatch copies of the input stage and the
divider alone; the mismatch runs of the whole regulator are the rows
vout_low_mismatch and vout_high_mismatch of section 3.

## 7 Documents

The documents of the design are listed below.

| File | Contents |
|---|---|
| doc/datasheet.rst | the datasheet: pins, electrical characteristics over the five corners, self-test, curves, open items |
| doc/characteristics.rst | the datasheet's electrical table, written by doc/characteristics.py from a sign-off run |
| doc/design_review.rst | the review findings, their fixes and the run that covers each |
| doc/design_notes.rst | design failures met in simulation, with cause and fix |
| signoff/pending | rows not met and parts not built, with reasons |
| doc/crossings.rst | the corner crossings run outside CI, with their results |
| doc/records/ | the recorded attempts of a row out of reach |

The clean-clone CI run of commit 6e2306f (`.ci/run` with an empty HOME,
beside a copy of the shared folder) took 3221 s of wall time on 8 cores,
over the 30-minute aim, and ended SIGNOFF PASS for the core configuration
and SIGNOFF OPEN for the whole configuration, with the open items of
signoff/pending; of the whole configuration's four planted faults two were
caught, and the other two stand on the pending list.

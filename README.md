# Wealdo

Wealdo is a capacitor-less low-dropout regulator for the 1.2 V core domain of
a microcontroller on IHP SG13G2. It turns a 2.2 to 3.6 V battery rail (VBAT)
into 1.20 V (VOUT) at 0 to 10 mA with 50 to 200 pF of on-chip load, from -40
to 105 C, and gives the production tester a self-test mode.

## 1 Design

A two-stage error amplifier drives the gate of an sg13_hv PMOS pass array
with a 10 pF Miller capacitor from GATE to VOUT. The loop compares VOUT/2
from an rppd divider with a 0.6 V reference (VREF) that the tester drives.
A sense finger of the pass array (1:100, its drain held near VOUT's level
by a cascode) raises the stage 1 tail and the stage 2 load with load
current. The stage 2 load copies the tail 1.1 times and takes its own share
of the sense current, so it always gains more than the pull-down and the
local loop through the sense finger stays degenerative. The unity-gain
frequency rises from 0.2 to 0.4 MHz at no load to 1.9 to 5 MHz at 10 mA
(section 3, row phase_margin and the loop bench's ugf_hz). A series RC at
the stage 1 output shapes the gain. A capacitor Cr on the stage 2 load's
gate node draws Cr dVBAT/dt through the load reference, which passes it to
GATE, so GATE follows supply ripple and the supply ramp without the
amplifier having to supply the Miller current.

Large load edges are handled by a transient gate driver. Two cmim
capacitors from VOUT feed common-gate inputs at fixed levels above VSS.
Only the edge current above twice the input bias is mirrored to GATE, x16
to pull down when VOUT falls and x24 to pull up when it rises, so the
driver idles off and plays no part in the small-signal loop or the offset.
Until the bias runs and VBAT can hold the input pair in conduction (a
replica of the pair in the bias block, near VBAT = 1.6 V), GATE is held at
VBAT and the reference soft-start capacitor is held at VSS and cut off from
VREF.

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
cap_cmim. The blocks are listed below, one subcircuit a file. The core
(soft-start, amplifier, driver, pass array, Miller capacitor, divider) is
drawn by layout/core.py and simulated from its extracted netlist; the other
blocks are simulated from their schematics with estimated wire loads.

| Cell | File | Contents |
|---|---|---|
| wealdo_bias | circuits/bias.spice | beta multiplier (1 uA at tt), start-up branch, bias outputs, BIAS_OK with a supply-level hold |
| wealdo_softstart | circuits/softstart.spice | VREF switch and soft-start RC, hold until BIAS_OK, GATE pull-up |
| wealdo_ea | circuits/ea.spice | PMOS pair with NMOS mirror, doublet, NMOS common source, adaptive bias, supply feed-forward |
| wealdo_driver | circuits/driver.spice | transient gate driver |
| wealdo_pass | circuits/pass.spice | pass array, 100 fingers of 10 um, sense finger and its cascode |
| wealdo_miller | circuits/miller.spice | Cc, 10 pF |
| wealdo_divider | circuits/divider.spice | ratio 0.5, 66 uA |
| wealdo_windowbias, wealdo_ladder, wealdo_comparator | circuits/windowbias.spice, ladder.spice, comparator.spice | output window for the self-test |
| wealdo_testmux | circuits/testmux.spice | 200 kohm and transmission gate from VFB to TEST |
| wealdo_testload | circuits/testload.spice | 10 mA sink, lv switch and rppd, gate ramped both ways |
| wealdo_shift | circuits/levelshift.spice | core to battery level shifter |
| wealdo_core, wealdo_window, wealdo_open, wealdo | circuits/core.spice, window.spice, wealdo.spice | wiring only |
| wealdo_seq | rtl/wealdo_seq.sv | self-test sequencer, core domain |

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

The core layout below is 331 by 417 um (0.138 mm2), drawn by `make layout`
and pictured by `make figures`.

![Core layout](doc/figures/core_layout.png)

## 2 Self-test

The sequencer runs on the tester clock. After test_en it enables the window
and the mux, waits 20 us, samples UV and OV, turns the 10 mA load on, waits
20 us, samples, turns the load off, waits 10 us, samples and raises done,
with pass set when all three samples were inside the window, whose trip
points the rows window_low and window_high of section 3 give. The load
phase is 20 us because the test load's current edge takes 2.6 to 4.5 us
and TEST, behind 200 kohm and the tester's 20 pF, must settle before the
sample. Dropping test_en returns every output low at once. The test load's
gate RC (6.5 us) still ramps the 10 mA off, so an aborted self-test keeps
VOUT within 1.08 to 1.32 V (rows abort_low and abort_high of section 3).

## 3 Results

All figures are from the schematic with the kit's models, estimated wire loads
and junction areas, from one whole run of `signoff run signoff/wealdo.toml`
in CI on a clean clone of this revision. The corners are tt (3.0 V, 27 C),
slow (ss, 2.2 V, -40 C, resistors and capacitors wcs) and fast (ff, 3.6 V,
105 C, bcs). Each row gives the worst value over the corners and over the
supply, load and capacitance points that it takes, the corner and point of
that value, and the range of all its values. The rows from testload_sink on
are the project's own, added for the review findings and cases; the rest are the
specification's. The stretch row gates nothing. The two sequencer rows are
Icarus runs of the logic.

| Row | Description | Limit | Worst | At (corner, point) | Range | View | Status |
|---|---|---|---|---|---|---|---|
| vout_low | Output voltage, lowest over 0 to 10 mA | at least 1.152 V | 1.199 V | fast vdd=2.2 | 1.199 to 1.1996 | schematic | met |
| vout_high | Output voltage, highest over 0 to 10 mA | at most 1.248 V | 1.2021 V | slow vdd=2.2 | 1.2003 to 1.2021 | schematic | met |
| vout_low_mismatch | Output voltage, lowest, mean less 3 sigma of mismatch | at least 1.152 V | 1.1825 V | fast vdd=3.6, 3sigma of 30 samples | 1.1825 to 1.213 | schematic | met |
| vout_high_mismatch | Output voltage, highest, mean plus 3 sigma of mismatch | at most 1.248 V | 1.2167 V | slow vdd=2.2, 3sigma of 30 samples | 1.1836 to 1.2167 | schematic | met |
| rejection_1k | Supply rejection at 1 kHz (PSRR -40 dB) | at least 40 dB | 56.231 dB | slow cload=2e-10 iload=0.0 | 56.231 to 64.354 | schematic | met |
| rejection_100k | Supply rejection at 100 kHz, 10 mA (PSRR -22 dB) | at least 22 dB | 22.719 dB | fast cload=2e-10 iload=0.01 | 22.719 to 26.892 | schematic | met |
| rejection_100k_stretch | Supply rejection at 100 kHz, 10 mA, stretch (PSRR -26 dB) | at least 26 dB | 22.719 dB | fast cload=2e-10 iload=0.01 | 22.719 to 26.892 | schematic | missed (stretch) |
| phase_margin | Loop phase margin, no load and 10 mA, 50 and 200 pF | at least 45 deg | 62.125 deg | slow cload=2e-10 iload=0.01 | 62.125 to 79.939 | schematic | met |
| undershoot | Undershoot, 0 to 10 mA in 1 us, 50 pF | at most 200 mV | 233.84 mV | fast | 182.89 to 233.84 | schematic | missed |
| overshoot | Overshoot, 10 to 0 mA in 1 us, 50 pF | at most 200 mV | 235.97 mV | fast | 197.17 to 235.97 | schematic | missed |
| startup_settled | Output 20 us after a 10 us supply ramp starts | at least 1.164, at most 1.236 V | 1.2051 V | tt cload=5e-11 vdd=2.2 | 1.1962 to 1.2051 | schematic | met |
| startup_peak | Output peak during and after the supply ramp | at most 1.32 V | 1.3115 V | fast cload=2e-10 vdd=3.6 | 1.2026 to 1.3115 | schematic | met |
| bias_start | Reference current at 90% of final, from ramp start | at most 15 us | 5.8064 us | slow | 4.2809 to 5.8064 | schematic | met |
| bias_started | Reference current after start-up | at least 0.5 uA | 0.72296 uA | slow | 0.72296 to 1.5164 | schematic | met |
| quiescent | Battery current, no load, test mode off | at most 120 uA | 83.289 uA | tt | 83.289 | schematic | met |
| window_low | Under-voltage trip, falling output, 3 sigma of mismatch | at least 1.11, at most 1.17 V | 1.131 V | fast, 3sigma of 30 samples | 1.131 to 1.1486 | schematic | met |
| window_high | Over-voltage trip, rising output, 3 sigma of mismatch | at least 1.23, at most 1.29 V | 1.2755 V | fast, 3sigma of 30 samples | 1.2542 to 1.2755 | schematic | met |
| function_typical | Whole circuit regulates and its self-test passes, typical | at least 1 | 1 | tt | 1 | schematic | met |
| function | Whole circuit regulates and its self-test passes | at least 1 | 1 | tt | 1 | schematic | met |
| model_rejection_100k | Model against transistors, rejection at 100 kHz, 10 mA | at most 3 dB | - | not run | - | - | not measured, pending |
| sequencer_bench | Self-checking sequencer testbench, failed checks | at most 0 | 0 | tt | 0 | Icarus (logic) | met |
| sequencer_reset | Outputs unknown after reset in Icarus | at most 0 | 0 | tt | 0 | Icarus (logic) | met |
| flow_violations | Sequencer routed by the kit's OpenROAD flow, violations | at most 0 | - | not run | - | - | not measured, pending |
| slack_setup_slow | Sequencer setup slack, slow library, 5% derate | at least 0 ns | - | not run | - | - | not measured, pending |
| slack_hold_slow | Sequencer hold slack, slow library, 5% derate | at least 0 ns | - | not run | - | - | not measured, pending |
| slack_setup_fast | Sequencer setup slack, fast library, 5% derate | at least 0 ns | - | not run | - | - | not measured, pending |
| slack_hold_fast | Sequencer hold slack, fast library, 5% derate | at least 0 ns | - | not run | - | - | not measured, pending |
| testload_sink | Test load current at VOUT 1.2 V, 10 mA within 16% | at least 8.4, at most 11.6 mA | 11.312 mA | fast | 9.635 to 11.312 | schematic | met |
| selftest_sink | Battery current added by the test load during the self-test | at least 8.4, at most 11.6 mA | 11.274 mA | fast | 9.2951 to 11.274 | schematic | met |
| selftest_test_pin | TEST pin against VFB with the mux on, 20 pF and 100 Mohm on TEST | at most 10 mV | 7.9282 mV | slow | 6.2492 to 7.9282 | schematic | met |
| selftest_detects | Self-test with VOUT forced above the window ends in fail | at least 1 | 1 | tt | 1 | schematic | met |
| abort_low | Output, lowest, with the self-test aborted during the load phase | at least 1.08 V | 1.1094 V | fast | 1.1094 to 1.1444 | schematic | met |
| abort_high | Output, highest, with the self-test aborted during the load phase | at most 1.32 V | 1.3094 V | slow | 1.2577 to 1.3094 | schematic | met |
| startup_dark | Output before BIAS_OK, with GATE held at VBAT | at most 0.35 V | 0.30294 V | slow cload=5e-11 vdd=3.6 | 0.12045 to 0.30294 | schematic | met |

No figure is from an extracted layout or from the model yet. The open items
are listed in signoff/pending, which CI prints.

The curves below are from the schematic at tt, drawn by `make plots`, which
runs `signoff sim signoff/wealdo.toml BENCH --corner tt` for startup,
load_step and psrr and reruns their decks with a data dump.

![Start-up](doc/figures/startup.png)

![Load step](doc/figures/load_step.png)

![Supply rejection](doc/figures/rejection.png)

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
reset test) and `make plots` (the curves of section 3). One bench at one
corner runs with `signoff sim signoff/wealdo.toml BENCH --corner tt`, and one
bench at a crossing with `signoff sim crossings/crossings.toml BENCH --corner
NAME`.

The project needs these tools on the machine: ngspice 45 with its Icarus
bridge (ivlng), Icarus Verilog, KLayout, Magic and netgen, the IHP SG13G2
kit under PDK_ROOT, Python 3 with a venv (numpy, scipy, pytest, matplotlib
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

The program is infeasible as posed: the UGF at no load misses 300 kHz by 32%
at fast_cold, the UGF at 10 mA misses 1.6 MHz by 6% at slow_hot, and the
doublet's start-up charge misses 20 mV by 5%. The netlists therefore keep
the sizes set by simulation, and `.venv/bin/python -m sizing.check` lists the
core elements that differ from sizes.txt (signoff/pending, sizing_netlist).
At the netlist's sizes, at tt and 3.6 V, the sizing's model gives a UGF of
254 and 249 kHz at no load (50 and 200 pF) against 291 and 281 kHz of the
extracted core, 3.26 MHz at 10 mA against 3.31 MHz, and a phase margin at no
load of 77.7 and 67.6 degrees against 77.6 and 67.0 (`signoff sim
signoff/wealdo.toml loop --corner tt --at vdd=3.6`). At 10 mA its phase
margin is 6 degrees optimistic (64.3 and 58.2 against 58.2 and 52.8) and its
rejection at 100 kHz is 30.6 dB against 27.5 dB (`signoff sim
signoff/wealdo.toml psrr --corner tt --at vdd=3.6`). With the solved sizes
patched into copies of the schematic decks, `.venv/bin/python -m
sizing.solved` gives 2.32 MHz, 72.4 and 69.8 degrees and 26.8 dB at 10 mA
against the predicted 2.59 MHz, 73.1 and 70.1 degrees and 28.7 dB. These
comparisons are tests in tests/test_sizing.py; the ones outside their
bounds are listed there as expected failures with their figures.

## 6 Documents

| File | Contents |
|---|---|
| doc/design_review.rst | the review findings, their fixes and the run that covers each |
| doc/design_notes.rst | design failures met in simulation, with cause and fix |
| signoff/pending | rows not met and parts not built, with reasons |
| crossings/crossings.toml | the corner crossings run outside CI |

CI_TIME_LINE

# Wealdo

Wealdo is a capacitor-less low-dropout regulator for the 1.2 V core domain of
a microcontroller on IHP SG13G2. It turns a 2.2 to 3.6 V battery rail (VBAT)
into 1.20 V (VOUT) at 0 to 10 mA with 50 to 200 pF of on-chip load, from -40
to 105 C, and gives the production tester a self-test mode.

## 1 Design

A two-stage error amplifier drives the gate of an sg13_hv PMOS pass device
with a 10 pF Miller capacitor from GATE to VOUT. The loop compares VOUT/2 from
an rppd divider with a 0.6 V reference (VREF) that the tester drives. A 1:1000
sense copy of the pass device raises both amplifier stages with load current
(adaptive bias), so the unity-gain frequency rises from 276 to 285 kHz at no
load to 1.96 MHz at 10 mA (schematic, `signoff sim signoff/wealdo.toml loop
--corner tt`, 50 and 200 pF). A series RC at the stage 1 output shapes the
gain, and a dead-zone booster supplies tens of microamperes to GATE only when
VOUT is far off. Until the bias is running, GATE is held at VBAT and the
reference soft-start capacitor at VSS.

```
 VBAT ──┬────────────────┬──────────────────────────────────┬──────────────────────┐
        │                │                                  │                      │
     [bias]──IB, BIAS_OK─▶[soft-start]─VREF_SS─▶[error amp + adaptive bias]─GATE─▶[pass PMOS]──┬── VOUT ── core domain
        │       VREF ────▶                      [booster]──▶ GATE    ▲ sense    Cc (cmim)     │
        │                                                  VFB ◀─[divider]◀── VSENSE ─────────┤
        │                                                   └─200k─[test mux]──▶ TEST         │
        └── level shifters ◀── TEST_EN, WINDOW_EN           [window: ladder + 2 comparators]─▶ UV, OV ─▶ [sequencer]
                                                            [test load: lv switch + rppd]◀── LOAD_EN ◀──┘
```

Every analog device on VBAT is sg13_hv, resistors are rppd and capacitors
cap_cmim. The blocks are listed below, one subcircuit a file.

| Cell | File | Contents |
|---|---|---|
| wealdo_bias | circuits/bias.spice | beta multiplier (1 uA at tt), start-up branch, bias outputs, BIAS_OK |
| wealdo_softstart | circuits/softstart.spice | VREF soft-start RC (2.4 us), hold until BIAS_OK, GATE pull-up |
| wealdo_ea | circuits/ea.spice | PMOS pair with NMOS mirror, doublet, NMOS common source, adaptive bias |
| wealdo_booster | circuits/booster.spice | dead-zone gate booster |
| wealdo_pass | circuits/pass.spice | pass device, 1000 um, and its sense copy |
| wealdo_miller | circuits/miller.spice | Cc, 10 pF |
| wealdo_divider | circuits/divider.spice | ratio 0.5, 66 uA |
| wealdo_windowbias, wealdo_ladder, wealdo_comparator | circuits/windowbias.spice, ladder.spice, comparator.spice | output window for the self-test |
| wealdo_testmux | circuits/testmux.spice | 200 kohm and transmission gate from VFB to TEST |
| wealdo_testload | circuits/testload.spice | 10 mA sink, lv switch and rppd, gate ramped both ways |
| wealdo_shift | circuits/levelshift.spice | core to battery level shifter |
| wealdo_core, wealdo_window, wealdo | circuits/core.spice, window.spice, wealdo.spice | wiring only |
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

## 2 Self-test

The sequencer runs on the tester clock. After test_en it enables the window
and the mux, waits 20 us, samples UV and OV, turns the 10 mA load on, waits
10 us, samples, turns the load off, waits 10 us, samples and raises done, with
pass set when all three samples were inside the window, whose trip points
the rows window_low and window_high of section 3 give. Dropping test_en
returns every output low at once. The test load's gate RC (4.7 us) still
ramps the 10 mA off, so an aborted self-test keeps VOUT within 1.08 to
1.32 V (rows abort_low and abort_high of section 3).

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
| `make demo` | builds the sequencer and runs the whole circuit with its self-test at tt, printing its figures |
| `make check` | runs what CI runs (`.ci/run`) |

Other targets are `make build` (the sequencer for ngspice's d_cosim),
`make size` (the sizing of section 5), `make test` (pytest),
`make sequencer` (the sequencer's Icarus testbench and reset test) and
`make plots` (the curves of section 3). One
bench at one corner runs with `signoff sim signoff/wealdo.toml BENCH --corner tt`.

The project needs these tools on the machine: ngspice 45 with its Icarus
bridge (ivlng), Icarus Verilog, the IHP SG13G2 kit under PDK_ROOT, Python 3
with a venv (numpy, scipy, pytest, matplotlib from requirements.txt), and
`signoff`, the sign-off command that judges every bench against the locked
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off.
While items stand in signoff/pending the verdict is SIGNOFF OPEN.

## 5 Sizing

`make size` sweeps sg13_hv_nmos, sg13_hv_pmos and sg13_lv_nmos in ngspice at
tt, slow and fast, fits gm, gds, Cgs, Cgd, Cdb and VGS to monomials, and solves
the pole-split loop, the rejection at 1 kHz and 100 kHz, the booster's gate
charge, the quiescent current, the headroom at 2.2 V and the capacitor area
against all three corners at once, in log variables with scipy's SLSQP. It
writes sizing/sizes.txt, which also sets the netlist's value of every core
device beside the solved one. The netlists were tuned by simulation and do
not follow the solved values: the core run once with the solved sizes gained
5 dB of rejection at 100 kHz but fell to 45.2 degrees of phase margin at
slow, worsened the load step at tt and fast and missed the aborted
self-test's 1.32 V at slow, edges that the sizing does not model (design
notes, on the solved sizes; signoff/pending, sizing_netlist).

## 6 Documents

| File | Contents |
|---|---|
| doc/design_review.rst | the review findings, their fixes and the run that covers each |
| doc/design_notes.rst | design failures met in simulation, with cause and fix |
| signoff/pending | rows not met and parts not built, with reasons |

The last CI run of these circuits and benches (`.ci/run` on a clean clone
with an empty HOME) took 386 s of wall time on 8 cores and ended SIGNOFF OPEN.
An earlier run of the same circuits took 595 s while other simulations
shared the machine.

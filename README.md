# Wealdo

Wealdo is a capacitor-less low-dropout regulator for the 1.2 V core domain of
a microcontroller on IHP SG13G2. It turns a 2.2 to 3.6 V battery rail (VBAT)
into 1.20 V (VOUT) at 0 to 10 mA with 50 to 200 pF of on-chip load, from -40
to 105 C, and gives the production tester a self-test mode. Its datasheet
is doc/datasheet.rst.

## 1 Design

A two-stage error amplifier drives the gate of an sg13_hv PMOS pass array
with a 10 pF Miller capacitor from GATE to VOUT. The loop compares VOUT/2
from an rppd divider with a 0.6 V reference (VREF) that the tester drives.
A sense finger of the pass array (1:100, its drain held near VOUT's level
by a cascode) raises the stage 1 tail and the stage 2 load with load
current. The stage 2 load copies the tail 1.1 times and takes its own share
of the sense current, so it always gains more than the pull-down and the
local loop through the sense finger stays degenerative. The unity-gain
frequency rises from 0.18 to 0.41 MHz at no load to 2.2 to 4.9 MHz at 10 mA
and 3.6 V (the loop bench's ugf_hz in the CI run of section 3). A series RC at
the stage 1 output shapes the gain. A capacitor Cr on the stage 2 load's
gate node draws Cr dVBAT/dt through the load reference, which passes it to
GATE, so GATE follows supply ripple and the supply ramp without the
amplifier having to supply the Miller current.

Large load edges are handled by a transient gate driver. Two cmim
capacitors from VOUT feed common-gate inputs at fixed levels above VSS.
Only the edge current above twice the input bias is mirrored to GATE, x16
to pull down when VOUT falls and x24 to pull up when it rises, so the
driver idles off and plays no part in the small-signal loop or the offset.
The pull-up is held off for 15 to 55 us after the bias runs, so that it
does not fight the loop during the soft-start (design notes, on the
driver's pull-up against the soft-start). Until the bias runs and VBAT can
hold the input pair in conduction (a replica of the pair in the bias block,
near VBAT = 1.6 V), GATE is held at VBAT and the reference soft-start
capacitor is held at VSS and cut off from VREF.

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
| wealdo_seq | rtl/wealdo_seq.sv | self-test sequencer, core domain; flow/ runs it through the kit's OpenROAD flow |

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

The core layout below is 332 by 442 um (0.147 mm2), drawn by `make layout`
and pictured by `make figures`. The amplifier's reference (the soft-start
output) runs beside VSS with GATE's spacing in every channel (design notes,
on a -180 degree crossing below the UGF).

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

The table below gives every row of the sign-off configuration from one whole
run of `signoff run signoff/wealdo.toml` by `.ci/run` on a clean clone of
this revision, at the corners tt (3.0 V, 27 C), slow (ss, 2.2 V, -40 C, wcs
passives), fast (ff, 3.6 V, 105 C, bcs), slow_hot (ss, 2.2 V, 105 C, wcs)
and fast_cold (ff, 3.6 V, -40 C, bcs). Each row gives the worst value over
the corners and over the supply, load and capacitance points that it takes,
the corner and point of that value, and the range of all its values. The
core (soft-start, amplifier, driver, pass array, Miller capacitor,
divider) is simulated from its extracted layout in every row whose bench
contains it, and the View column says so; the bias, window, mux, test load
and level shifters are schematics with estimated wire loads. The rows from
testload_sink on are the project's own; the rest are the specification's.
The stretch row gates nothing. Rows not met stand on signoff/pending, which
CI prints, with their reasons.

| Row | Description | Limit | Worst | At (corner, point) | Range | View | Status |
|---|---|---|---|---|---|---|---|
| vout_low | Output voltage, lowest over 0 to 10 mA | at least 1.152 V | 1.1973 V | fast vdd=2.2 | 1.1973 to 1.1985 | extracted core | met |
| vout_high | Output voltage, highest over 0 to 10 mA | at most 1.248 V | 1.2023 V | slow vdd=2.2 | 1.1982 to 1.2023 | extracted core | met |
| vout_low_mismatch | Output voltage, lowest, mean less 3 sigma of mismatch | at least 1.152 V | 1.1746 V | fast vdd=3.6, 3sigma of 30 samples | 1.1746 to 1.2232 | extracted core | met |
| vout_high_mismatch | Output voltage, highest, mean plus 3 sigma of mismatch | at most 1.248 V | 1.2256 V | slow vdd=2.2, 3sigma of 30 samples | 1.1778 to 1.2256 | extracted core | met |
| rejection_1k | Supply rejection at 1 kHz (PSRR -40 dB) | at least 40 dB | 57.454 dB | slow_hot cload=5e-11 iload=0.0 vdd=2.2 | 57.454 to 66.993 | extracted core | met |
| rejection_100k | Supply rejection at 100 kHz, 10 mA (PSRR -22 dB) | at least 22 dB | 24.072 dB | slow_hot cload=2e-10 iload=0.01 vdd=2.2 | 24.072 to 30.137 | extracted core | met |
| rejection_100k_stretch | Supply rejection at 100 kHz, 10 mA, stretch (PSRR -26 dB) | at least 26 dB | 24.072 dB | slow_hot cload=2e-10 iload=0.01 vdd=2.2 | 24.072 to 30.137 | extracted core | missed (stretch) |
| phase_margin | Loop phase margin, no load and 10 mA, 50 and 200 pF | at least 45 deg | 45.517 deg | slow cload=2e-10 iload=0.01 vdd=3.6 | 45.517 to 79.061 | extracted core | met |
| undershoot | Undershoot, 0 to 10 mA in 1 us, 50 pF | at most 200 mV | 183.15 mV | slow_hot vdd=2.2 | 117.89 to 183.15 | extracted core | met |
| overshoot | Overshoot, 10 to 0 mA in 1 us, 50 pF | at most 200 mV | 173.79 mV | fast vdd=2.2 | 92.903 to 173.79 | extracted core | met |
| startup_settled | Output 20 us after a 10 us supply ramp starts | at least 1.164, at most 1.236 V | 1.1838 V | slow_hot cload=5e-11 vdd=3.6 | 1.1838 to 1.203 | extracted core | met |
| startup_peak | Output peak during and after the supply ramp | at most 1.32 V | 1.2351 V | fast cload=2e-10 vdd=3.6 | 1.1985 to 1.2351 | extracted core | met |
| bias_start | Reference current at 90% of final, from ramp start | at most 15 us | 5.8667 us | slow | 3.5383 to 5.8667 | schematic | met |
| bias_started | Reference current after start-up | at least 0.5 uA | 0.72296 uA | slow | 0.72296 to 1.5164 | schematic | met |
| quiescent | Battery current, no load, test mode off | at most 120 uA | 84.681 uA | tt | 84.681 | extracted core | met |
| window_low | Under-voltage trip, falling output, 3 sigma of mismatch | at least 1.11, at most 1.17 V | 1.149 V | fast, 3sigma of 30 samples | 1.1312 to 1.149 | schematic | met |
| window_high | Over-voltage trip, rising output, 3 sigma of mismatch | at least 1.23, at most 1.29 V | 1.2758 V | slow, 3sigma of 30 samples | 1.2538 to 1.2758 | schematic | met |
| function_typical | Whole circuit regulates and its self-test passes, typical | at least 1 | 1 | tt | 1 | extracted core | met |
| function | Whole circuit regulates and its self-test passes | at least 1 | 1 | tt | 1 | extracted core | met |
| model_rejection_100k | Model against transistors, rejection at 100 kHz, 10 mA | at most 3 dB | 0.308 dB | fast_cold | 0.04463 to 0.308 | model, extracted core | met |
| sequencer_bench | Self-checking sequencer testbench, failed checks | at most 0 | 0 | tt | 0 | Icarus (logic) | met |
| sequencer_reset | Outputs unknown after reset in Icarus | at most 0 | 0 | tt | 0 | Icarus (logic) | met |
| flow_violations | Sequencer routed by the kit's OpenROAD flow, violations | at most 0 | 0 | tt | 0 | OpenROAD (logic) | met |
| slack_setup_slow | Sequencer setup slack, slow library, 5% derate | at least 0 ns | 14.775 ns | tt | 14.775 | OpenROAD (logic) | met |
| slack_hold_slow | Sequencer hold slack, slow library, 5% derate | at least 0 ns | 0.3607 ns | tt | 0.3607 | OpenROAD (logic) | met |
| slack_setup_fast | Sequencer setup slack, fast library, 5% derate | at least 0 ns | 15.364 ns | tt | 15.364 | OpenROAD (logic) | met |
| slack_hold_fast | Sequencer hold slack, fast library, 5% derate | at least 0 ns | 0.124 ns | tt | 0.124 | OpenROAD (logic) | met |
| testload_sink | Test load current at VOUT 1.2 V, 10 mA within 16% | at least 8.4, at most 11.6 mA | 11.24 mA | fast_cold | 8.9688 to 11.24 | schematic | met |
| selftest_sink | Battery current added by the test load during the self-test | at least 8.4, at most 11.6 mA | 11.408 mA | fast_cold | 9.035 to 11.408 | extracted core | met |
| selftest_test_pin | TEST pin against VFB with the mux on, 20 pF and 100 Mohm on TEST | at most 10 mV | 2.422 mV | slow_hot | 1.0019 to 2.422 | extracted core | met |
| selftest_detects | Self-test with VOUT forced above the window ends in fail | at least 1 | 1 | tt | 1 | extracted core | met |
| abort_low | Output, lowest, with the self-test aborted during the load phase | at least 1.08 V | 1.1259 V | slow_hot | 1.1259 to 1.1553 | extracted core | met |
| abort_high | Output, highest, with the self-test aborted during the load phase | at most 1.32 V | 1.2483 V | slow_hot | 1.2235 to 1.2483 | extracted core | met |
| startup_dark | Output before BIAS_OK, with GATE held at VBAT | at most 0.35 V | 0.23007 V | slow cload=5e-11 vdd=3.6 | 0.10782 to 0.23007 | extracted core | met |
| loop_gain_positive | Sign of the DC loop gain, no load and 10 mA, 50 and 200 pF | at least 1 | 1 | tt cload=5e-11 iload=0.0 vdd=2.2 | 1 | extracted core | met |
| softstart_tau | Soft-start time constant, from the 20% and 80% crossings of the reference | at least 2, at most 3 us | 1.8817 us | fast_cold cload=2e-10 vdd=3.6 | 1.8817 to 2.9388 | extracted core | missed, pending |
| testload_rise | Test load current edge, 10 to 90%, turning on | at least 2 us | 2.5762 us | fast_cold | 2.5762 to 4.5013 | schematic | met |
| testload_fall | Test load current edge, 90 to 10%, turning off | at least 2 us | 2.6317 us | fast_cold | 2.6317 to 4.3035 | schematic | met |
| ramp_dark | Output before BIAS_OK on a 1 ms supply ramp | at most 0.35 V | 0.13333 V | fast vdd=3.6 | 0.012392 to 0.13333 | extracted core | met |
| ramp_peak | Output peak on a 1 ms supply ramp | at most 1.32 V | 1.2122 V | slow_hot vdd=3.6 | 1.2098 to 1.2122 | extracted core | met |
| idle_ripple | Output peak-to-peak at no load, 50 to 80 us after power-up, every mismatch sample | at most 10 mV | 0.24455 mV | slow vdd=3.6 sample 2 | 0.0088791 to 0.24455 | extracted core | met |

The model's row compares its rejection at 100 kHz and 10 mA with the psrr
deck's on the extracted core at each corner's own supply, the worse of 50 and
200 pF (section 6). The flow's rows come from one run of flow/run.sh, which
no corner bears on, so the table files them under tt. The sign-off command
notes that the regulation and idle benches found their first operating
point, with VBAT still at 0 V before their supply ramp, only by ngspice's
transient op; both read VOUT 35 to 100 us after the ramp starts.

The AC rows are measured at all 40 points on the extracted core, each from
an operating point seeded by DC sweeps of the reference and the load (section
4; design notes, on the AC benches' operating point). The rejection at 1 kHz
is 57.5 to 67.0 dB, and at 100 kHz and 10 mA 24.1 dB (slow hot cload 2e-10
iload 0.01 vdd 2.2) to 30.1 dB (fast cold cload 5e-11 iload 0.01 vdd 3.6).
The phase margin is 66.2 degrees (slow hot cload 2e-10 iload 0.0 vdd 3.6)
to 79.1 degrees (slow cload 5e-11 iload 0.0 vdd 2.2) at no load and at least
45.5 degrees (slow cload 2e-10 iload 0.01 vdd 3.6) at 10 mA, 49.8 degrees at
worst at 2.2 V (fast cold cload 2e-10 iload 0.01). The UGF at 10 mA is 1.82
MHz (slow hot cload 2e-10 iload 0.01 vdd 2.2) to 4.82 MHz (fast cold cload
5e-11 iload 0.01 vdd 3.6), and the DC loop gain is positive everywhere, 83
dB (fast cload 2e-10 iload 0.01 vdd 2.2) to 95 dB (slow cload 5e-11 iload
0.01 vdd 3.6). 16 of the 40 points, all at 10 mA, show one -180 degree
crossing of the loop gain between 1.8 and 6.3 kHz, where the loop gain is
still near 80 dB: the opened loop has a pair of right-half-plane poles from
a loop that the break at VSENSE leaves closed, and the closed loop is stable
because of that gain. The design notes trace it once to the reference input
(on a -180 degree crossing below the UGF) and once, in the model, to the
local loop through the sense finger (on the -180 degree crossing in the
model); which is right is not settled. No row gates it. These figures are the
loop and psrr runs of the CI run of this section.

One weakness of the transient driver is not caught by any row: the
load-step curve below rings between 1.12 and 1.33 V for about 1 us on the
release at tt, its two sides firing in turn (design notes, on its ringing).
The relaxation oscillation that one of 30 mismatch samples showed at no
load, slow and 3.6 V came from the pull-up's input mirror, which is now
four times larger; the row idle_ripple holds every one of those 30 samples
to 10 mV peak to peak (design notes, on the driver's relaxation
oscillation).

The drawn core's own configuration, `signoff run signoff/core.toml` (tt,
slow, fast), passes DRC, LVS and extraction and holds its rows: the output
of the extracted core alone at no load and at 10 mA, the extracted GATE
wiring of 215 fF against 300 fF, and zero violations of the two kit rules
that the project measures itself (LU.b on every part of every N+ area, and
the space beside wide lines). Its planted fault, a layout with no substrate
ties in the NMOS rows, is caught by the kit's DRC.

The planted faults are patches that the sign-off command applies to a copy
of the project, each caught by the row or check named below.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/no_gate_pullup.patch | the GATE pull-up of the soft-start left out | startup_dark |
| tests/faults/adaptive_bias_swapped.patch | the widths of the adaptive-bias mirrors xma1 and xma2 swapped | phase_margin (37.5 deg at slow and 38.5 deg at fast_cold, 3.6 V, 10 mA, 200 pF) |
| tests/faults/no_substrate_tie.patch | no substrate ties in the core's NMOS rows | the kit's DRC (signoff/core.toml) |
| tests/faults/window_one_flop.patch | the window flags read from the first synchroniser flop | sequencer_bench (4 failed checks) |

The swapped mirrors move the model's figures too: at tt its tail share of
the sense current goes from 0.051 to 0.108, its load share from 0.110 to
0.051, and its phase margin at 10 mA and 200 pF from 59.4 to 51.8 degrees,
while its rejection at 100 kHz still lies 0.2 dB from the transistors'
(`signoff sim signoff/wealdo.toml model --corner tt` on a patched copy).
The phase margin figures are from `signoff sim signoff/wealdo.toml loop
--corner slow,fast_cold` on a patched copy with the core drawn again.

In the first 150 ns of the 0 to 10 mA edge the driver's pull-down gives
2.49 pC and stage 2 0.20 pC at slow_hot, 1.91 and 0.19 pC at fast and 1.77
and 0.21 pC at tt (`signoff sim crossings/crossings.toml gate_charge
--corner slow_hot,fast,tt --schematic`); on that schematic run the
undershoot at slow_hot and 2.2 V is 153.8 mV.

The crossings that the five corners miss were run once outside CI, each
with the command in the last column, with the core extracted. The
load_step, startup and slow_ramp runs are of this revision. The psrr and
loop runs are of the revision before the driver's start-up hold of the
pull-up, which is off at their operating point, and the bias, testload and
window runs of an earlier one, whose differences, the core's layout and the
driver, they do not contain. Every row is met there except the soft-start
time constant at the two crossings with bcs passives.

| Bench | Crossing | Figures (worst point) | Result | Command |
|---|---|---|---|---|
| psrr | slow_bcs | rejection at 1 kHz 60.8 dB (cload 5e-11 iload 0.0 vdd 2.2), at 100 kHz and 10 mA 28.1 dB (cload 2e-10 iload 0.01 vdd 2.2) | met at all 8 points | `signoff sim crossings/crossings.toml psrr --corner slow_bcs` |
| psrr | fast_wcs | rejection at 1 kHz 57.6 dB (cload 2e-10 iload 0.0 vdd 3.6), at 100 kHz and 10 mA 25.2 dB (cload 2e-10 iload 0.01 vdd 2.2) | met at all 8 points | `signoff sim crossings/crossings.toml psrr --corner fast_wcs` |
| psrr | fast_hot_low | rejection at 1 kHz 60.2 dB (cload 2e-10 iload 0.0 vdd 3.6), at 100 kHz and 10 mA 25.1 dB (cload 2e-10 iload 0.01 vdd 2.2) | met at all 8 points | `signoff sim crossings/crossings.toml psrr --corner fast_hot_low` |
| psrr | slow_cold_high | rejection at 1 kHz 58.2 dB (cload 2e-10 iload 0.0 vdd 2.2), at 100 kHz and 10 mA 28.5 dB (cload 2e-10 iload 0.01 vdd 2.2) | met at all 8 points | `signoff sim crossings/crossings.toml psrr --corner slow_cold_high` |
| loop | slow_bcs | phase margin 49.2 degrees (cload 2e-10 iload 0.01 vdd 3.6), DC loop gain sign +1 at all 8 points | met | `signoff sim crossings/crossings.toml loop --corner slow_bcs` |
| loop | fast_wcs | phase margin 59.2 degrees (cload 2e-10 iload 0.01 vdd 3.6), DC loop gain sign +1 at all 8 points | met | `signoff sim crossings/crossings.toml loop --corner fast_wcs` |
| loop | fast_hot_low | phase margin 61.7 degrees (cload 2e-10 iload 0.01 vdd 3.6), DC loop gain sign +1 at all 8 points | met | `signoff sim crossings/crossings.toml loop --corner fast_hot_low` |
| loop | slow_cold_high | phase margin 45.5 degrees (cload 2e-10 iload 0.01 vdd 3.6), DC loop gain sign +1 at all 8 points | met | `signoff sim crossings/crossings.toml loop --corner slow_cold_high` |
| load_step | slow_bcs | undershoot 131.6 mV (vdd 2.2), overshoot 116.5 mV (vdd 2.2) | met | `signoff sim crossings/crossings.toml load_step --corner slow_bcs` |
| load_step | fast_wcs | undershoot 172.1 mV (vdd 2.2), overshoot 165.5 mV (vdd 2.2) | met | `signoff sim crossings/crossings.toml load_step --corner fast_wcs` |
| load_step | fast_hot_low | undershoot 161.5 mV (vdd 2.2), overshoot 173.8 mV (vdd 2.2) | met | `signoff sim crossings/crossings.toml load_step --corner fast_hot_low` |
| load_step | slow_cold_high | undershoot 139.2 mV (vdd 2.2), overshoot 102.3 mV (vdd 2.2) | met | `signoff sim crossings/crossings.toml load_step --corner slow_cold_high` |
| startup | slow_bcs | settled 1.1957 V (cload 5e-11 vdd 3.6), peak 1.2042 V, soft-start 1.88 to 1.94 us | softstart_tau missed (1.88 to 1.94 us); the rest met | `signoff sim crossings/crossings.toml startup --corner slow_bcs` |
| startup | fast_wcs | settled 1.1838 V (cload 2e-10 vdd 3.6), peak 1.2031 V, soft-start 2.83 to 2.92 us | met | `signoff sim crossings/crossings.toml startup --corner fast_wcs` |
| startup | fast_hot_low | settled 1.1914 V (cload 2e-10 vdd 3.6), peak 1.2351 V, soft-start 1.94 to 1.97 us | softstart_tau missed (1.94 to 1.97 us); the rest met | `signoff sim crossings/crossings.toml startup --corner fast_hot_low` |
| startup | slow_cold_high | settled 1.1853 V (cload 5e-11 vdd 2.2), peak 1.2044 V, soft-start 2.76 to 2.86 us | met | `signoff sim crossings/crossings.toml startup --corner slow_cold_high` |
| slow_ramp | slow_bcs | peak 1.2119 V (vdd 2.2), output before BIAS_OK 0.037 V (vdd 3.6) | met | `signoff sim crossings/crossings.toml slow_ramp --corner slow_bcs` |
| slow_ramp | fast_wcs | peak 1.2108 V (vdd 3.6), output before BIAS_OK 0.149 V (vdd 3.6) | met | `signoff sim crossings/crossings.toml slow_ramp --corner fast_wcs` |
| slow_ramp | fast_hot_low | peak 1.2118 V (vdd 3.6), output before BIAS_OK 0.133 V (vdd 3.6) | met | `signoff sim crossings/crossings.toml slow_ramp --corner fast_hot_low` |
| slow_ramp | slow_cold_high | peak 1.2099 V (vdd 2.2), output before BIAS_OK 0.049 V (vdd 3.6) | met | `signoff sim crossings/crossings.toml slow_ramp --corner slow_cold_high` |
| bias | slow_bcs | start 5.87 us, reference 0.922 uA | met | `signoff sim crossings/crossings.toml bias --corner slow_bcs` |
| window | slow_bcs | trip points 1.1396 and 1.2647 V, nominal (no mismatch samples) | inside both windows | `signoff sim crossings/crossings.toml window --corner slow_bcs --samples 0` |
| testload | slow_bcs | sink 11.21 mA, edges 3.06 and 2.16 us | met | `signoff sim crossings/crossings.toml testload --corner slow_bcs` |
| bias | fast_wcs | start 3.71 us, reference 1.204 uA | met | `signoff sim crossings/crossings.toml bias --corner fast_wcs` |
| window | fast_wcs | trip points 1.14 and 1.2644 V, nominal (no mismatch samples) | inside both windows | `signoff sim crossings/crossings.toml window --corner fast_wcs --samples 0` |
| testload | fast_wcs | sink 8.99 mA, edges 3.81 and 5.47 us | met | `signoff sim crossings/crossings.toml testload --corner fast_wcs` |
| bias | fast_hot_low | start 5.50 us, reference 1.367 uA | met | `signoff sim crossings/crossings.toml bias --corner fast_hot_low` |
| window | fast_hot_low | trip points 1.1397 and 1.2636 V, nominal (no mismatch samples) | inside both windows | `signoff sim crossings/crossings.toml window --corner fast_hot_low --samples 0` |
| testload | fast_hot_low | sink 10.88 mA, edges 2.84 and 3.75 us | met | `signoff sim crossings/crossings.toml testload --corner fast_hot_low` |
| bias | slow_cold_high | start 3.91 us, reference 0.849 uA | met | `signoff sim crossings/crossings.toml bias --corner slow_cold_high` |
| window | slow_cold_high | trip points 1.1398 and 1.2652 V, nominal (no mismatch samples) | inside both windows | `signoff sim crossings/crossings.toml window --corner slow_cold_high --samples 0` |
| testload | slow_cold_high | sink 9.25 mA, edges 4.06 and 3.08 us | met | `signoff sim crossings/crossings.toml testload --corner slow_cold_high` |
| bias | typical_cold | start 4.32 us, reference 0.894 uA | met | `signoff sim crossings/crossings.toml bias --corner typical_cold` |
| window | typical_cold | trip points 1.1398 and 1.265 V, nominal (no mismatch samples) | inside both windows | `signoff sim crossings/crossings.toml window --corner typical_cold --samples 0` |
| testload | typical_cold | sink 10.16 mA, edges 3.32 and 2.91 us | met | `signoff sim crossings/crossings.toml testload --corner typical_cold` |
| bias | typical_hot | start 4.39 us, reference 1.275 uA | met | `signoff sim crossings/crossings.toml bias --corner typical_hot` |
| window | typical_hot | trip points 1.1399 and 1.2641 V, nominal (no mismatch samples) | inside both windows | `signoff sim crossings/crossings.toml window --corner typical_hot --samples 0` |
| testload | typical_hot | sink 9.85 mA, edges 3.64 and 4.10 us | met | `signoff sim crossings/crossings.toml testload --corner typical_hot` |

The curves below are from the tt runs, drawn by `make plots`, which runs
`signoff sim signoff/wealdo.toml BENCH --corner tt` for startup, load_step
and psrr and reruns their decks with a data dump.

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
reset test), `make flow` (the sequencer through the kit's OpenROAD flow),
`make sequencer-figure` (the routed sequencer's picture),
`make model-records` (the model's records of section 6) and `make plots`
(the curves of section 3). One bench at one corner runs with `signoff sim signoff/wealdo.toml BENCH --corner tt`, and one
bench at a crossing with `signoff sim crossings/crossings.toml BENCH --corner
NAME`. The loop and psrr benches are command benches: benches/seeded_op.py
runs their deck after DC sweeps of the reference from 0 V and of the load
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

The program is infeasible as posed (`make size`, its table of missed
constraints): the UGF at no load misses 300 kHz by 28% at fast_cold, the
UGF at 10 mA misses 1.6 MHz by 6% at slow_hot, the doublet's start-up
charge misses 20 mV by 5%, and the phase margin at 200 pF misses 55 degrees
by 4%. The netlists therefore keep
the sizes set by simulation, and `.venv/bin/python -m sizing.check` lists the
core elements that differ from sizes.txt (signoff/pending, sizing_netlist).
The small-signal network behind the figures has the tail and the
soft-started reference as nodes, with the input pair's body effect (its
wells sit on VBAT), the sense cascode's follow of VBAT and the supply
current of the NMOS sinks one VSG below VBAT, and the tail's share of the
sense current reaches n1 through the mirror level and the stage 1 output
conductance (design notes, on the model's rejection against the
transistors). At the netlist's sizes, at tt and 3.6 V, it gives a UGF of
251 and 244 kHz at no load (50 and 200 pF) against 292 and 281 kHz of the
extracted core, 3.22 and 3.18 MHz at 10 mA against 3.28 and 3.25 MHz, a
phase margin at no load of 78.1 and 68.5 degrees against 77.4 and 66.7, and
a rejection at 100 kHz and 10 mA of 28.3 dB against 28.2 dB (sizes.txt,
Netlist figures, against the loop and psrr runs that pytest makes at tt and
3.6 V). At 10 mA its phase margin is 6.0 to 6.1 degrees optimistic (65.9
and 60.5 against 59.8 and 54.5); these comparisons are tests in
tests/test_sizing.py, and the phase margin, outside its 5 degree bound, is
listed there as an expected failure with these figures. With the solved
sizes patched into copies of the schematic cells and run through the AC
benches' own seeded command (`.venv/bin/python -m sizing.solved`, tt, 3.6
V), the sizing's figures agree within the test bounds (50 and 200 pF): UGF
2.60 and 2.59 MHz against 2.34 and 2.33 MHz at 10 mA and 298 and 289 kHz
against 339 and 325 kHz at no load, phase margin 72.0 and 69.2 against 72.3
and 69.7 degrees at 10 mA and 77.6 and 67.4 against 77.0 and 65.5 at no
load, and rejection at 100 kHz and 10 mA 27.7 against 26.8 dB.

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
doc/figures/model_rejection.png and doc/figures/noise.png. The run of this
revision gave the rejection at 10 mA and 200 pF below, model against
transistors (dB).

| Corner | 10 Hz | 1 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| tt | 81.4 / 85.0 | 65.1 / 64.8 | 28.0 / 27.9 | 10.8 / 11.0 |
| slow | 80.3 / 76.9 | 63.5 / 62.9 | 28.7 / 28.5 | 11.9 / 12.3 |
| fast | 81.8 / 85.8 | 65.4 / 65.3 | 26.5 / 26.4 | 9.0 / 9.1 |
| slow_hot | 72.1 / 71.2 | 60.9 / 60.5 | 24.1 / 24.1 | 6.2 / 6.3 |
| fast_cold | 79.9 / 84.9 | 67.3 / 67.0 | 30.4 / 30.1 | 14.7 / 15.0 |

From 1 kHz to 10 MHz the model lies within 0.6 dB of the transistors at
every corner; below 100 Hz, where the rejection rests on the DC loop gain,
it is 0.9 to 5.0 dB apart. The output noise at 10 mA and 50 pF is 130 to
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
| crossings/crossings.toml | the corner crossings run outside CI |

The clean-clone CI run of these circuits, benches and scripts (`.ci/run`
with an empty HOME) took 1562 s of wall time on 8 cores and ended SIGNOFF PASS for the
core configuration and SIGNOFF OPEN for the whole configuration, with the
open items of signoff/pending; its three planted faults were each caught.

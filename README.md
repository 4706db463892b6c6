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
(adaptive bias), so the unity-gain frequency rises from about 270 kHz at no
load to about 1.7 MHz at 10 mA. A series RC at the stage 1 output shapes the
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
pass set when all three samples were inside the window (1.143 to 1.263 V).
Dropping test_en returns every output low at once. The test load's gate RC
still ramps the 10 mA off over about 5 us, so an aborted self-test keeps VOUT
within 1.08 to 1.32 V (abort bench).

## 3 Results

All figures are from the schematic with the kit's models, estimated wire loads
and junction areas, from one whole run of `signoff run signoff/wealdo.toml`.
The corners are tt (3.0 V, 27 C), slow (ss, 2.2 V, -40 C, resistors and
capacitors wcs) and fast (ff, 3.6 V, 105 C, bcs). The worst value over the
corners, and over the supply, load and capacitance points that each row
names, is given against the specification's limit.

RESULTS_TABLE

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
not yet follow the solved values everywhere (signoff/pending, sizing_netlist).

## 6 Documents

| File | Contents |
|---|---|
| doc/design_review.rst | the review findings, their fixes and the run that covers each |
| doc/design_notes.rst | design failures met in simulation, with cause and fix |
| signoff/pending | rows not met and parts not built, with reasons |

The CI run of this revision took CI_TIME of wall time on 8 cores.

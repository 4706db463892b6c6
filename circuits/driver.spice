* ----------------------------------------------------------------------------
* driver.spice    Transient gate driver
* ----------------------------------------------------------------------------
* Each Cf feeds the source of a common-gate device, and only the edge current
* above twice the input bias reaches GATE, through two mirrors and an
* output of x16 (pull-down) or x24 (pull-up). The outputs idle off, so the
* path adds no offset and no Miller load to the small-signal loop. Both
* inputs sit at fixed levels above VSS, so VBAT's ramp and ripple do not
* reach them.
*
* The pull-up's turned-round mirror draws its current through a copy of the
* pass array's sense diode at twice its width, so the pull-up cannot pass
* more than twice the sense current. That lets it go once the pass device is
* down to about 50 uA, below its no-load current, in place of driving GATE
* hundreds of mV past that level. Each side that fires also takes its output
* current away from the other side's input, so the two never drive GATE
* against each other.
*
* Sizes were set by simulation. sizing/sizes.txt holds a solved Cf, which
* this netlist does not carry yet (python -m sizing.check lists the
* differences); the other devices are not set by the sizing.

.subckt wealdo_driver VBAT VSS VOUT IB_DRV BIAS_OK ISENSE GATE RISE FALL

* reference
xmr0  IB_DRV IB_DRV VBAT VBAT sg13_hv_pmos w=4u l=8u ng=1     ; 1 uA from the bias
xmr1  vbn    IB_DRV VBAT VBAT sg13_hv_pmos w=2u l=8u ng=1     ; 0.5 uA into the low replica, 16 um2 for matching
xmr2  vbn    vbn    nref VSS  sg13_hv_nmos w=8u l=1u ng=1     ; replica of xmn1, sets x1 one VGS up
xmr3  nref   nref   VSS  VSS  sg13_hv_nmos w=2u l=8u ng=1     ; replica of the x1 sink, 16 um2
xmr4  vbp    IB_DRV VBAT VBAT sg13_hv_pmos w=2u l=8u ng=1     ; 0.5 uA into the high replica, as xmr1
xmr5  vbp    vbp    VSS  VSS  sg13_hv_nmos w=8u l=2u ng=1     ; replica of xmd3, x2 sits one VSG above b2

* falling VOUT, pull-down
xcf1  VOUT   x1     cap_cmim w=63.2u l=63.2u                  ; Cf 6 pF
xms1  x1     nref   VSS  VSS  sg13_hv_nmos w=2u l=8u ng=1     ; 0.5 uA sink, VDS equal to its diode's
xmn1  a1     vbn    x1   VSS  sg13_hv_nmos w=8u l=1u ng=1     ; common gate, wide for tens of uA on an edge
xmd1  a1     a1     VBAT VBAT sg13_hv_pmos w=8u l=1u ng=1     ; edge current up, wide so a1 keeps xmn1 saturated
xmm1  d1     a1     VBAT VBAT sg13_hv_pmos w=8u l=1u ng=1     ; turned round
xmt1  d1     nref   VSS  VSS  sg13_hv_nmos w=4u l=8u ng=1     ; 1 uA threshold, holds xmo1 off at idle
xmd2  d1     d1     VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1    ; output diode, short for a fast onset
xmo1  GATE   d1     VSS  VSS  sg13_hv_nmos w=32u l=0.5u ng=4   ; x16, idles off, so its length sets no offset

* rising VOUT, pull-up
xcf2  VOUT   x2     cap_cmim w=57.7u l=57.7u                  ; Cf 10 pF in 2 units, the release swings GATE further
xcf3  VOUT   x2     cap_cmim w=57.7u l=57.7u                  ; unit, as xcf2
xms2  x2     IB_DRV VBAT VBAT sg13_hv_pmos w=2u l=8u ng=1     ; 0.5 uA source, as xmr1
xmp1  b2     vbp    x2   VBAT sg13_hv_pmos w=16u l=1u ng=2    ; common gate, wide for tens of uA on an edge
xmd3  b2     b2     VSS  VSS  sg13_hv_nmos w=8u l=2u ng=1     ; edge current down, 16 um2: at 4 um2 a mismatch sample idled with the pull-up on
xmm3  d3     b2     stop VSS  sg13_hv_nmos w=8u l=2u ng=1     ; turned round, matched to xmd3 as above
xmk3  stop   ISENSE VSS  VSS  sg13_hv_nmos w=80u l=1u ng=8    ; two sense diodes, stops the pull-up below the no-load pass current
xmt3  d3     IB_DRV VBAT VBAT sg13_hv_pmos w=4u l=8u ng=1     ; 1 uA threshold, holds xmo2 off at idle
xmd4  d3     d3     VBAT VBAT sg13_hv_pmos w=4u l=0.5u ng=1    ; output diode, short so that d3 lets go fast
xmo2  GATE   d3     VBAT VBAT sg13_hv_pmos w=96u l=0.5u ng=12  ; x24, idles off as xmo1

* rising VBAT, pull-up
* Cs feeds a common-gate input of its own, which the VOUT inputs' Cf cannot
* shunt. The input idles at 2 uA and is mirrored twice over against a 5 uA
* threshold, so it crosses within a few ns of a 1 V/us edge. The diode nodes
* idle near VBAT, and the output turns on within 60 to 100 ns, where the x24
* output takes hundreds. Cascoding the threshold sources let d5 idle 0.45 V
* below VBAT at slow_hot, where the outputs leaked 0.1 uA and cost 11 dB of
* rejection at 1 kHz. RISE, a second diode, drives a copy in the amplifier
* that charges Cr.
xcs5  x5     VBAT   cap_cmim w=40.8u l=40.8u                  ; Cs 2.5 pF, 2.5 uA at 1 V/us against 0.08 uA of ripple, x5 on the top plate
xms5  x5     IB_DRV VBAT VBAT sg13_hv_pmos w=8u l=8u ng=1     ; 2 uA source
xmp5  b5     vbp    x5   VBAT sg13_hv_pmos w=16u l=1u ng=2    ; common gate, as xmp1
xmd5  b5     b5     VSS  VSS  sg13_hv_nmos w=8u l=2u ng=1     ; input diode, 16 um2 as xmd3
xmm5  d5     b5     VSS  VSS  sg13_hv_nmos w=16u l=2u ng=2    ; x2, turned round, twice the current to slew d5
xmt5  d5     IB_DRV VBAT VBAT sg13_hv_pmos w=20u l=8u ng=2    ; 5 uA threshold, holds xmo5 off at idle
xmd7  d5     d5     VBAT VBAT sg13_hv_pmos w=2u l=0.5u ng=1   ; output diode
xmo5  GATE   d5     VBAT VBAT sg13_hv_pmos w=8u l=0.5u ng=1   ; x4, about 10 uA at 1 V/us
xmm7  RISE   b5     VSS  VSS  sg13_hv_nmos w=16u l=2u ng=2    ; x2, as xmm5 for the copy in the amplifier
xmt7  RISE   IB_DRV VBAT VBAT sg13_hv_pmos w=20u l=8u ng=2    ; 5 uA threshold, as xmt5
xmd9  RISE   RISE   VBAT VBAT sg13_hv_pmos w=2u l=0.5u ng=1   ; diode of the copy, kept off d5 for its long wiring
xmsw5 d5     en     VBAT VBAT sg13_hv_pmos w=2u l=0.5u ng=1   ; start-up hold, as xmsw
xmsw7 RISE   en     VBAT VBAT sg13_hv_pmos w=2u l=0.5u ng=1   ; start-up hold, as xmsw

* falling VBAT, pull-down
* As the rising side, with FALL driving the copy that discharges Cr. While
* the pull-down runs, xmx4 raises the VOUT pull-up's threshold, so ringing
* on VOUT does not fire the pull-up against it. The pull-down has no stop,
* so its size is a balance: at no load GATE's other currents are about
* 1 uA, and 1 uA too little or too much moves VOUT by about 50 mV over
* the edge. x3 holds VOUT within 1.13 to 1.29 V at every corner; x3.1 took
* it above 1.32 V at slow_hot from 3.6 V with the amplifier before its fixed
* tail.
xcs4  x4     VBAT   cap_cmim w=51.6u l=51.6u                  ; Cs 4 pF, 4 uA at 1 V/us against 0.13 uA of ripple
xms4  x4     nref   VSS  VSS  sg13_hv_nmos w=8u l=8u ng=1     ; 2 uA sink
xmn4  a4     vbn    x4   VSS  sg13_hv_nmos w=32u l=1u ng=4    ; common gate, four xmn1 for four times the current
xmd6  a4     a4     VBAT VBAT sg13_hv_pmos w=8u l=2u ng=1     ; input diode, 16 um2
xmm6  d4     a4     VBAT VBAT sg13_hv_pmos w=8u l=2u ng=1     ; 1:1, turned round
xmt4  d4     nref   VSS  VSS  sg13_hv_nmos w=10u l=8u ng=1    ; 2.5 uA threshold, holds xmo4 off at idle
xmd8  d4     d4     VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1   ; output diode, short wiring as xmd7
xmo4  GATE   d4     VSS  VSS  sg13_hv_nmos w=6u l=0.5u ng=1   ; x3, about 10 uA at 1 V/us, see above
xmx4  b2     d4     VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1   ; 1:1 of xmd8, holds the pull-up input off
xmm8  FALL   a4     VBAT VBAT sg13_hv_pmos w=8u l=2u ng=1     ; 1:1, as xmm6 for the copy in the amplifier
xmt8  FALL   nref   VSS  VSS  sg13_hv_nmos w=10u l=8u ng=1    ; 2.5 uA threshold, as xmt4
xmd10 FALL   FALL   VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1   ; diode of the copy, as xmd9

* exclusion
xmx1  a1     d3     VBAT VBAT sg13_hv_pmos w=4u l=0.5u ng=1    ; 1:1 of xmd4, holds the pull-down input off
xmx2  b2     d1     VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1    ; 1:1 of xmd2, holds the pull-up input off

* start-up hold of the pull-up
* The soft-start lifts VOUT fast enough to fire the pull-up, which then holds
* GATE against the loop while n1 and the doublet wind up; once VOUT stops
* rising the pull-up lets go and the wound-up loop overshoots (1.38 V on a
* 1 ms supply ramp). So the pull-up is held off until a timer runs out after
* BIAS_OK: Ct starts at VBAT and is discharged by a small sink, and the
* detector frees the pull-up once Ct has fallen one |VT| below VBAT.
xmtr  tmr    BIAS_OK VBAT VBAT sg13_hv_pmos w=1u l=0.5u ng=1   ; holds Ct at VBAT until the bias runs
xct   tmr    VBAT   cap_cmim w=57.7u l=57.7u                  ; Ct 5 pF to VBAT, so a fast VBAT ramp does not cut the hold short
xmts  tmr    nref   VSS  VSS  sg13_hv_nmos w=1u l=16u ng=1     ; about 0.125 uA, some 25 us to one |VT|
xmdt  en     tmr    VBAT VBAT sg13_hv_pmos w=1u l=1u ng=1      ; detector, one |VT| below VBAT
xmdl  en     nref   VSS  VSS  sg13_hv_nmos w=1u l=16u ng=1     ; detector load, as xmts
xmsw  d3     en     VBAT VBAT sg13_hv_pmos w=4u l=0.5u ng=1    ; ties d3 to VBAT while en is low

.ends wealdo_driver

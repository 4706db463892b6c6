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

.subckt wealdo_driver VBAT VSS VOUT IB_DRV BIAS_OK ISENSE GATE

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

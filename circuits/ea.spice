* ----------------------------------------------------------------------------
* ea.spice    Two-stage error amplifier with adaptive bias
* ----------------------------------------------------------------------------
* VINP is the soft-started reference, VFB the divided output. ISENSE is the
* pass array's 1:100 sense finger, which raises the tail and the stage 2 load
* with load current. The load reference copies the tail 1.1 times, against a
* pull-down at balance of exactly the tail (xm6 is two xm3 per square at half
* the tail), and adds its own share of the sense current. The load therefore
* gains more than the pull-down whenever the sense current rises, and the
* local loop through the sense finger stays degenerative at every corner.
*
* Sizes were set by simulation. sizing/sizes.txt holds the solved sizes of
* xm1/xm2, xm3/xm4, xm6, the xm7 devices, xma1, xma2, xmcm, Rd, Cd and Cr,
* which this netlist does not carry yet (python -m sizing.check lists the
* differences); the other devices are not set by the sizing.

.subckt wealdo_ea VBAT VSS VINP VFB IB_EA IB_DRV ISENSE GATE RISE FALL

* adaptive bias
xmad  ISENSE ISENSE VSS  VSS sg13_hv_nmos w=40u l=1u ng=4     ; sense diode, 0.66 to 100 uA
xma1  IB_EA  ISENSE VSS  VSS sg13_hv_nmos w=1.6u l=1u ng=1    ; 0.04 x sense into the tail reference
xma2  ld     ISENSE VSS  VSS sg13_hv_nmos w=1.6u l=1u ng=1    ; 0.04 x sense into the load reference, sets n1's load swing

* stage 1 tail
xm5d  IB_EA  IB_EA  VBAT VBAT sg13_hv_pmos w=4u l=2u ng=1     ; 1 uA reference plus adaptive part
xm5   tail   IB_EA  VBAT VBAT sg13_hv_pmos w=4u l=2u ng=1     ; 1:1, 1 to 5 uA
xm5x  tail   IB_DRV VBAT VBAT sg13_hv_pmos w=4u l=8u ng=1     ; 1 uA fixed, 1:1 with the driver's reference; tail 2 to 6 uA

* stage 1 pair and mirror
xm1   mir    VINP   tail VBAT sg13_hv_pmos w=16u l=4u ng=2    ; weak inversion, 64 um2 for offset
xm2   n1     VFB    tail VBAT sg13_hv_pmos w=16u l=4u ng=2    ; matched to xm1
xm3   mir    mir    VSS  VSS  sg13_hv_nmos w=4u l=2u ng=1     ; 8 um2, larger moves the mirror pole below 10 x UGF at slow
xm4   n1     mir    VSS  VSS  sg13_hv_nmos w=4u l=2u ng=1     ; matched to xm3

* gain-shaping doublet
* Cd returns to a replica of the n1 level, not to VSS, so that it never has
* to be slewed to 0.6 V by stage 1. The replica meets n1 at no load and
* follows a small share of the load, so Cd holds near 0 V at no load and
* about 0.1 V at 10 mA.
xrd1  n1     rd1    VSS  rppd w=0.5u l=72u                    ; Rd 150 kohm in 4 units, zero near 42 kHz, n1 pole above 30 MHz
xrd2  rd1    rd2    VSS  rppd w=0.5u l=72u                    ; unit, as xrd1
xrd3  rd2    rd3    VSS  rppd w=0.5u l=72u                    ; unit, as xrd1
xrd4  rd3    nd     VSS  rppd w=0.5u l=72u                    ; unit, as xrd1
xcd1  nd     nrep   cap_cmim w=74.5u l=74.5u                  ; Cd 25 pF in 3 units under the kit's largest MIM, Rd Cd short enough for the start-up at 10 mA
xcd2  nd     nrep   cap_cmim w=74.5u l=74.5u                  ; unit, as xcd1
xcd3  nd     nrep   cap_cmim w=74.5u l=74.5u                  ; unit, as xcd1

* doublet return, a replica of the stage 2 gate level
* The replica carries xm7's no-load current from the fixed reference and
* only 0.015 of the sense current, against xm7's 0.084. Fed from ld, it
* returned n1's load-driven level through Cd at almost unity gain, an inner
* loop that put a -180 degree crossing into the main loop at 10 mA; now the
* return ratio at xm7r's gate stays below -8 dB, at the cost of Cd's share
* of the load swing, which settles with Rd Cd, about 5 us, after a load change.
xmrf  nrep   IB_DRV VBAT VBAT sg13_hv_pmos w=8.8u l=8u ng=1   ; 2.2 uA fixed, xm7's no-load current
xmrc  nr     ISENSE VSS  VSS  sg13_hv_nmos w=0.6u l=1u ng=1   ; 0.015 x sense
xmrd  nr     nr     VBAT VBAT sg13_hv_pmos w=8u l=1u ng=1     ; replica reference, as xm7d
xm7r  nrep   nr     VBAT VBAT sg13_hv_pmos w=8u l=1u ng=1     ; 1:1 of xmrd
xm6r  nrep   nrep   VSS  VSS  sg13_hv_nmos w=4u l=1u ng=2     ; as xm6, so nrep meets n1 at no load

* stage 2
xm6   GATE   n1     VSS  VSS  sg13_hv_nmos w=4u l=1u ng=2     ; twice xm3 per square, pulls GATE to 0.3 V at 2.2 V
xm7d  ld     ld     VBAT VBAT sg13_hv_pmos w=8u l=1u ng=1     ; load reference, wide for 20 uA at 2.2 V
xm7   GATE   ld     VBAT VBAT sg13_hv_pmos w=8u l=1u ng=1     ; 1:1, load 2.2 to about 11 uA

* load reference, a copy of the tail
xm5c  ncp    IB_EA  VBAT VBAT sg13_hv_pmos w=4u l=2u ng=1     ; 1:1 with xm5
xm5y  ncp    IB_DRV VBAT VBAT sg13_hv_pmos w=4u l=8u ng=1     ; 1:1 with xm5x
xmcd  ncp    ncp    VSS  VSS  sg13_hv_nmos w=4u l=4u ng=1     ; tail copy diode
xmcm  ld     ncp    VSS  VSS  sg13_hv_nmos w=4.4u l=4u ng=1   ; x1.1, 10% above the pull-down's share of the tail

* supply feed-forward
* The load's gate node is held one VSG below VBAT, so Cr draws Cr dVBAT/dt
* through xm7d and xm7 passes it to GATE, the current GATE needs to follow
* VBAT on the supply ramp.
xcr1  ld     VSS    cap_cmim w=57.7u l=57.7u                  ; Cr 10 pF in 2 units, equal to Cc
xcr2  ld     VSS    cap_cmim w=57.7u l=57.7u                  ; unit, as xcr1

* Cr on supply edges
* On a fast edge the driver's supply outputs charge or discharge Cr, so ld
* follows VBAT and the load stays near its bias. Without them Cr's current
* reaches GATE a few hundred ns late on a rise, and on a fall holds ld above
* VBAT with the load off for microseconds.
xmce  ld     RISE   VBAT VBAT sg13_hv_pmos w=6u l=0.5u ng=1   ; x3 of the driver's RISE diode, most of Cr dVBAT/dt
xmcf  ld     FALL   VSS  VSS  sg13_hv_nmos w=6u l=0.5u ng=1   ; x3 of the driver's FALL diode, most of Cr dVBAT/dt

.ends wealdo_ea

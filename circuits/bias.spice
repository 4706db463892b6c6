* ----------------------------------------------------------------------------
* bias.spice    Beta-multiplier reference and bias outputs
* ----------------------------------------------------------------------------
* Output currents are sunk from the receiving block's own PMOS diode.
* Weak inversion makes gm track 1/R, so the loop bandwidth follows rppd only.

.subckt wealdo_bias VBAT VSS IB_EA IB_DRV IB_WIN BIAS_OK

* beta multiplier, K = 8, 1 uA at tt
xmn1  ngate ngate VSS    VSS sg13_hv_nmos w=10u l=2u ng=1     ; weak inversion at 1 uA, sets nUT
xmn2  pgate ngate nsrc   VSS sg13_hv_nmos w=80u l=2u ng=8     ; K = 8, 75 mV across R
xmp1  ngate pgate VBAT   VBAT sg13_hv_pmos w=4u l=4u ng=1     ; long L for mirror accuracy at 2.2 V
xmp2  pgate pgate VBAT   VBAT sg13_hv_pmos w=4u l=4u ng=1     ; matched to xmp1
xr1   nsrc  r1    VSS    rppd w=1u l=72u                      ; 4 x 18.7 kohm, nUT ln8 / 1 uA
xr2   r1    r2    VSS    rppd w=1u l=72u                      ; unit, as xr1
xr3   r2    r3    VSS    rppd w=1u l=72u                      ; unit, as xr1
xr4   r3    VSS   VSS    rppd w=1u l=72u                      ; unit, as xr1

* start-up branch
xms1  pgate start VSS    VSS sg13_hv_nmos w=1u l=1u ng=1      ; pulls the PMOS gates down until current flows
xms2  start VSS   VBAT   VBAT sg13_hv_pmos w=0.3u l=50u ng=1  ; weak pull-up, 0.3 to 1.4 uA over 2.2 to 3.6 V
xms3  start ngate VSS    VSS sg13_hv_nmos w=40u l=2u ng=4     ; 4 uA once started, beats xms2

* output mirrors
xmo1  IB_EA  ngate VSS   VSS sg13_hv_nmos w=10u l=2u ng=1     ; 1 uA, stage 1 tail reference, set by simulation (sizes.txt solves 1.15 uA)
xmo3  IB_DRV ngate VSS   VSS sg13_hv_nmos w=10u l=2u ng=1     ; 1 uA, gate driver reference
xmo4  IB_WIN ngate VSS   VSS sg13_hv_nmos w=10u l=2u ng=1     ; 1 uA, window reference

* bias-ready flag
xmk1  ready pgate VBAT   VBAT sg13_hv_pmos w=8u l=4u ng=1     ; 2 uA up
xmk2  ready ngate VSS    VSS sg13_hv_nmos w=10u l=2u ng=1     ; 1 uA down, so ready rises only with the bias running
xmk3  ready start VSS    VSS sg13_hv_nmos w=1u l=1u ng=1      ; holds ready low while no current flows and start is high
xmk4  ready udn   VSS    VSS sg13_hv_nmos w=1u l=1u ng=1      ; holds ready low until the amplifier has headroom
xmi1  readyn ready VBAT  VBAT sg13_hv_pmos w=1u l=0.5u ng=1   ; minimum inverter
xmi2  readyn ready VSS   VSS sg13_hv_nmos w=1u l=0.5u ng=1    ; minimum inverter, with xmi1
xmi3  BIAS_OK readyn VBAT VBAT sg13_hv_pmos w=2u l=0.5u ng=1  ; drives two gates in the core
xmi4  BIAS_OK readyn VSS  VSS sg13_hv_nmos w=1u l=0.5u ng=1   ; half of xmi3, minimum nmos

* supply level for the amplifier
* A copy of the stage 1 tail feeds a replica of the input pair with its gate
* near the 0.6 V reference, so ready waits until VBAT can hold the pair in
* conduction. Below that the loop would sit in dropout with n1 and the
* doublet at their rail, and overshoot once VBAT passed 1.2 V.
xmu1  ut    pgate VBAT   VBAT sg13_hv_pmos w=4u l=4u ng=1     ; 1 uA, as the tail
xmu2  ud    ngate ut     VBAT sg13_hv_pmos w=2u l=4u ng=1     ; pair replica at about ten times its density, for margin
xmu3  ud    ngate VSS    VSS  sg13_hv_nmos w=5u l=2u ng=1     ; 0.5 uA, so ud rises once the replica conducts
xmv1  udn   ud    VBAT   VBAT sg13_hv_pmos w=1u l=0.5u ng=1   ; minimum inverter
xmv2  udn   ud    VSS    VSS  sg13_hv_nmos w=1u l=0.5u ng=1   ; minimum inverter, with xmv1

* wire loads
xcw1  ngate VSS cparasitic c=10f
xcw2  pgate VSS cparasitic c=10f

.ends wealdo_bias

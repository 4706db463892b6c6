* ----------------------------------------------------------------------------
* booster.spice    Dead-zone gate booster
* ----------------------------------------------------------------------------
* Each side of the sensing pair is compared with 0.75 of the tail and only
* the excess is mirrored to GATE, so the booster stays off within about 40 mV
* at VFB (80 mV at VOUT) and then rises smoothly to 40 uA. The output mirrors
* use short gates because their gate nodes slew on the excess current alone.

.subckt wealdo_booster VBAT VSS VINP VFB IB_BST GATE

* references
* Mirrors and thresholds are 16 um2 or more, because 20% of current mismatch
* would close the dead zone at three sigma.
xmb0  IB_BST IB_BST VBAT VBAT sg13_hv_pmos w=4u l=4u ng=1     ; 1 uA reference diode
xmbp  nbias  IB_BST VBAT VBAT sg13_hv_pmos w=4u l=4u ng=1     ; 1 uA into the NMOS reference
xmbn  nbias  nbias  VSS  VSS  sg13_hv_nmos w=4u l=4u ng=1     ; NMOS reference for the threshold sink

* sensing pair
xmbt  btail  IB_BST VBAT VBAT sg13_hv_pmos w=8u l=4u ng=1     ; 2 uA tail
xmb1  sfb    VFB    btail VBAT sg13_hv_pmos w=4u l=1u ng=1    ; weak inversion, sharp threshold
xmb2  sref   VINP   btail VBAT sg13_hv_pmos w=4u l=1u ng=1    ; matched to xmb1
xmb3  sfb    sfb    VSS  VSS  sg13_hv_nmos w=4u l=4u ng=1     ; 16 um2 mirror diode, xmb5 copies it
xmb4  sref   sref   VSS  VSS  sg13_hv_nmos w=4u l=4u ng=1     ; matched to xmb3

* pull-down side, VOUT low
xmb5  pfold  sfb    VSS  VSS  sg13_hv_nmos w=4u l=4u ng=1     ; copy of the VFB side
xmb7  pfold  pfold  VBAT VBAT sg13_hv_pmos w=4u l=4u ng=1     ; 16 um2 mirror diode
xmb8  ddn    pfold  VBAT VBAT sg13_hv_pmos w=4u l=4u ng=1     ; sources the VFB-side current
xmby  ddn    nbias  VSS  VSS  sg13_hv_nmos w=6u l=4u ng=1     ; 1.5 uA threshold
xmdd  ddn    ddn    VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1   ; takes only the excess over threshold
xmdo  GATE   ddn    VSS  VSS  sg13_hv_nmos w=80u l=0.5u ng=8  ; x80, 40 uA at full unbalance, small gate

* pull-up side, VOUT high
xmb9  dup    sref   VSS  VSS  sg13_hv_nmos w=4u l=4u ng=1     ; sinks the reference-side current
xmbz  dup    IB_BST VBAT VBAT sg13_hv_pmos w=5.2u l=4u ng=1   ; 1.3 uA threshold, early enough to track a 10 us ramp
xmud  dup    dup    VBAT VBAT sg13_hv_pmos w=1u l=0.5u ng=1   ; takes only the excess over threshold
xmuo  GATE   dup    VBAT VBAT sg13_hv_pmos w=80u l=0.5u ng=8  ; x80, 56 uA at full unbalance, small gate

.ends wealdo_booster

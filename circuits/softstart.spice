* ----------------------------------------------------------------------------
* softstart.spice    Reference soft-start and gate hold
* ----------------------------------------------------------------------------
* Until BIAS_OK the soft-start capacitor is held at VSS and GATE at VBAT, so
* the loop always starts from an empty reference with the pass device off.
* The reference reaches the RC through a switch that BIAS_OK closes, because
* the hold device needs VBAT above its threshold, and on a slow supply ramp
* VREF would otherwise fill the capacitor before the loop is released.

.subckt wealdo_softstart VBAT VSS VREF VREF_SS BIAS_OK GATE

* soft-start RC, 2.4 us with the 10 kohm reference source
* The reference is still short of 0.6 V while VBAT ramps, so the gate lag that
* a 10 us ramp forces on stage 2 does not lift VOUT past 1.32 V.
xmsw  VREF   BIAS_OK s0   VSS  sg13_hv_nmos w=2u l=0.5u ng=1   ; a few kohm, in series with 238 kohm
xrs1  s0     s1      VSS rppd w=0.5u l=110u                    ; 4 x 57 kohm
xrs2  s1     s2      VSS rppd w=0.5u l=110u                    ; unit, as xrs1
xrs3  s2     s3      VSS rppd w=0.5u l=110u                    ; unit, as xrs1
xrs4  s3     VREF_SS VSS rppd w=0.5u l=110u                    ; unit, as xrs1
xcs1  VREF_SS VSS    cap_cmim w=57.7u l=57.7u                  ; 2 x 5 pF
xcs2  VREF_SS VSS    cap_cmim w=57.7u l=57.7u                  ; unit, as xcs1

* hold until the bias runs
xmi1  okn    BIAS_OK VBAT VBAT sg13_hv_pmos w=1u l=0.5u ng=1   ; minimum inverter, drives xmh alone
xmi2  okn    BIAS_OK VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1   ; minimum inverter, with xmi1
xmh   VREF_SS okn    VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1   ; discharges 10 pF in well under 1 us
xmpu  GATE   BIAS_OK VBAT VBAT sg13_hv_pmos w=4u l=0.5u ng=1   ; holds GATE at VBAT until the bias runs

.ends wealdo_softstart

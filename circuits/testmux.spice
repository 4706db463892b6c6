* ----------------------------------------------------------------------------
* testmux.spice    Feedback node to the test pin
* ----------------------------------------------------------------------------

.subckt wealdo_testmux VBAT VSS VFB TEST EN EN_N

* Isolation resistor at the VFB end
xriso  VFB   MID  VSS rppd w=0.5u l=19.2u b=19                  $ 200 kohm, parks the pin capacitance off VFB

* Transmission gate
xpassn MID   EN   TEST VSS  sg13_hv_nmos w=1u l=0.45u            $ small, off-leakage stays in the pA range
xpassp MID   EN_N TEST VBAT sg13_hv_pmos w=1u l=0.45u           $ as xpassn

* Wire to the pad
xcw    TEST  VSS  cparasitic c=50f

.ends wealdo_testmux

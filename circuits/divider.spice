* ----------------------------------------------------------------------------
* divider.spice    Feedback divider, ratio 0.5
* ----------------------------------------------------------------------------
* Equal unit strings, so the ratio holds over every resistor corner.

.subckt wealdo_divider VSENSE VFB VSS

xrt1  VSENSE t1   VSS rppd w=2u l=34u                          ; 2 x 4.5 kohm above, 66 uA at 1.2 V
xrt2  t1     VFB  VSS rppd w=2u l=34u                          ; unit, as xrt1
xrb1  VFB    b1   VSS rppd w=2u l=34u                          ; 2 x 4.5 kohm below
xrb2  b1     VSS  VSS rppd w=2u l=34u                          ; unit, as xrb1

.ends wealdo_divider

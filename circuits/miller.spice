* ----------------------------------------------------------------------------
* miller.spice    Miller capacitor, gate to output
* ----------------------------------------------------------------------------

.subckt wealdo_miller GATE VOUT

xc1   GATE VOUT cap_cmim w=57.7u l=57.7u                       ; Cc 10 pF in 2 units
xc2   GATE VOUT cap_cmim w=57.7u l=57.7u                       ; unit, as xc1

.ends wealdo_miller

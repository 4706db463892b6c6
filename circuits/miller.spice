* ----------------------------------------------------------------------------
* miller.spice    Miller capacitor, gate to output
* ----------------------------------------------------------------------------
* Cc was set by simulation; sizing/sizes.txt holds a solved 11.9 pF, which
* this netlist does not carry yet.

.subckt wealdo_miller GATE VOUT

xc1   GATE VOUT cap_cmim w=57.7u l=57.7u                       ; Cc 10 pF in 2 units
xc2   GATE VOUT cap_cmim w=57.7u l=57.7u                       ; unit, as xc1

.ends wealdo_miller

* ----------------------------------------------------------------------------
* pass.spice    PMOS pass device with sense copy
* ----------------------------------------------------------------------------

.subckt wealdo_pass VBAT GATE VOUT ISENSE

xmp   VOUT   GATE VBAT VBAT sg13_hv_pmos w=1000u l=0.5u ng=100  ; 43 mA at slow, 2.2 V, gate 0.3 V
xms   ISENSE GATE VBAT VBAT sg13_hv_pmos w=1u l=0.5u ng=1       ; 1:1000 sense copy

xcw1  GATE   VBAT cparasitic c=50f
xcw2  VOUT   VBAT cparasitic c=50f

.ends wealdo_pass

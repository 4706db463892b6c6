* ----------------------------------------------------------------------------
* pass.spice    PMOS pass array with sense finger
* ----------------------------------------------------------------------------
* The array was sized by simulation. sizing/sizes.txt holds a solved array
* of 3000 um at 0.45 um, which this netlist does not carry yet; the sense
* finger and cascode are not set by the sizing.

.subckt wealdo_pass VBAT GATE VOUT VCAS ISENSE

* pass array and sense copy, one array of 10 um fingers
xmp   VOUT   GATE VBAT VBAT sg13_hv_pmos w=1000u l=0.5u ng=100  ; 43 mA at slow, 2.2 V, gate 0.3 V
xms   sdrain GATE VBAT VBAT sg13_hv_pmos w=10u l=0.5u ng=1      ; one more finger of the array, 1:100

* sense drain cascode
* The gate sits at the 0.6 V reference, so the sense drain rests about one
* VSG above it, near VOUT, and the copy sees the array's own VSD.
xmc   ISENSE VCAS sdrain VBAT sg13_hv_pmos w=20u l=0.5u ng=2    ; holds sdrain near 1.2 V up to 100 uA

.ends wealdo_pass

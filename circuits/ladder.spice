* ----------------------------------------------------------------------------
* ladder.spice    Window ladder on the output
* ----------------------------------------------------------------------------

.subckt wealdo_ladder VOUT VSS EN TAP_LOW TAP_HIGH

* Upper string, 19 units
xr01 VOUT   n01      VSS rppd w=2u l=22u                     $ 2.9 kohm unit, 10 uA in all, 44 um2 for matching
xr02 n01    n02      VSS rppd w=2u l=22u                     $ unit, as xr01
xr03 n02    n03      VSS rppd w=2u l=22u                     $ unit, as xr01
xr04 n03    n04      VSS rppd w=2u l=22u                     $ unit, as xr01
xr05 n04    n05      VSS rppd w=2u l=22u                     $ unit, as xr01
xr06 n05    n06      VSS rppd w=2u l=22u                     $ unit, as xr01
xr07 n06    n07      VSS rppd w=2u l=22u                     $ unit, as xr01
xr08 n07    n08      VSS rppd w=2u l=22u                     $ unit, as xr01
xr09 n08    n09      VSS rppd w=2u l=22u                     $ unit, as xr01
xr10 n09    n10      VSS rppd w=2u l=22u                     $ unit, as xr01
xr11 n10    n11      VSS rppd w=2u l=22u                     $ unit, as xr01
xr12 n11    n12      VSS rppd w=2u l=22u                     $ unit, as xr01
xr13 n12    n13      VSS rppd w=2u l=22u                     $ unit, as xr01
xr14 n13    n14      VSS rppd w=2u l=22u                     $ unit, as xr01
xr15 n14    n15      VSS rppd w=2u l=22u                     $ unit, as xr01
xr16 n15    n16      VSS rppd w=2u l=22u                     $ unit, as xr01
xr17 n16    n17      VSS rppd w=2u l=22u                     $ unit, as xr01
xr18 n17    n18      VSS rppd w=2u l=22u                     $ unit, as xr01
xr19 n18    TAP_LOW  VSS rppd w=2u l=22u                     $ unit, as xr01

* Middle, 2 units
xr20 TAP_LOW  n20      VSS rppd w=2u l=22u                   $ unit, as xr01
xr21 n20      TAP_HIGH VSS rppd w=2u l=22u                   $ unit, as xr01

* Lower string, 19 units
xr22 TAP_HIGH n22    VSS rppd w=2u l=22u                     $ unit, as xr01
xr23 n22    n23      VSS rppd w=2u l=22u                     $ unit, as xr01
xr24 n23    n24      VSS rppd w=2u l=22u                     $ unit, as xr01
xr25 n24    n25      VSS rppd w=2u l=22u                     $ unit, as xr01
xr26 n25    n26      VSS rppd w=2u l=22u                     $ unit, as xr01
xr27 n26    n27      VSS rppd w=2u l=22u                     $ unit, as xr01
xr28 n27    n28      VSS rppd w=2u l=22u                     $ unit, as xr01
xr29 n28    n29      VSS rppd w=2u l=22u                     $ unit, as xr01
xr30 n29    n30      VSS rppd w=2u l=22u                     $ unit, as xr01
xr31 n30    n31      VSS rppd w=2u l=22u                     $ unit, as xr01
xr32 n31    n32      VSS rppd w=2u l=22u                     $ unit, as xr01
xr33 n32    n33      VSS rppd w=2u l=22u                     $ unit, as xr01
xr34 n33    n34      VSS rppd w=2u l=22u                     $ unit, as xr01
xr35 n34    n35      VSS rppd w=2u l=22u                     $ unit, as xr01
xr36 n35    n36      VSS rppd w=2u l=22u                     $ unit, as xr01
xr37 n36    n37      VSS rppd w=2u l=22u                     $ unit, as xr01
xr38 n37    n38      VSS rppd w=2u l=22u                     $ unit, as xr01
xr39 n38    n39      VSS rppd w=2u l=22u                     $ unit, as xr01
xr40 n39    BOTTOM   VSS rppd w=2u l=22u                     $ unit, as xr01

* Enable switch
xswitch BOTTOM EN VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4     $ about 75 ohm, moves a trip under 1 mV

* Tap wires to the comparators
xcwl TAP_LOW  VSS cparasitic c=20f
xcwh TAP_HIGH VSS cparasitic c=20f

.ends wealdo_ladder

* ----------------------------------------------------------------------------
* cell.spice    Synthetic cells for the netlist reader test
* ----------------------------------------------------------------------------

.subckt test_leaf VBAT VSS IN OUT

xm1   OUT  IN   VSS  VSS  sg13_hv_nmos w=12u l=0.8u ng=3    ; three fingers
xm2   OUT  IN   VBAT VBAT sg13_hv_pmos w=4u
+     l=2u ng=1
xr1   OUT  r1   VSS  rppd w=0.5u l=26u
xr2   r1   IN   VSS  rppd w=0.5u l=26u b=0
xc1   OUT  VSS  cap_cmim w=10u l=20u
xc2   OUT  VSS  cap_cmim w=10u l=20u
xcw1  OUT  VSS  cparasitic c=5f

.ends test_leaf

.subckt test_top VBAT VSS IN OUT
xa    VBAT VSS IN  mid  test_leaf
xb    VBAT VSS mid OUT  test_leaf
xm9   OUT  OUT VSS VSS  sg13_lv_nmos w=1.5u l=0.13u
.ends test_top

* ----------------------------------------------------------------------------
* garbled.spice    One unreadable device line
* ----------------------------------------------------------------------------

.subckt test_garbled VBAT VSS IN OUT
xm1   OUT  IN   VSS  VSS  sg13_hv_nmos w=12u l=0.8u ng=3
xm2   OUT  IN   VBAT VBAT sg13_hv_pmos w=4u l=2x ng=1
.ends test_garbled

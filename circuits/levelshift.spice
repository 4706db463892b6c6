* ----------------------------------------------------------------------------
* levelshift.spice    Core to battery level shifter
* ----------------------------------------------------------------------------

.subckt wealdo_shift VBAT VOUT VSS IN OUT OUT_N

* Core buffers
* Both pull-downs are driven from core gates, so each sees a sharp edge
* and contention ends early whatever the edge at IN.
xmn_inv  IN_N  IN    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1  $ drives one hv gate and xmn_buf, edge under 1 ns
xmp_inv  IN_N  IN    VOUT  VOUT  sg13_lv_pmos w=1u   l=0.13u ng=1  $ twice the nmos for a mid-rail trip
xmn_buf  IN_P  IN_N  VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as xmn_inv
xmp_buf  IN_P  IN_N  VOUT  VOUT  sg13_lv_pmos w=1u   l=0.13u ng=1  $ as xmp_inv

* Pull-downs
* Gate drive is only VOUT (1.08 V at slow), a few hundred mV above the hv
* threshold, so each pull-down sinks at least 3.7 times the current of the
* load it overrides at every corner and supply.
xmn_set  SET_N IN_P  VSS   VSS   sg13_hv_nmos w=2u   l=0.45u ng=2  $ 45 uA at 1.08 V, ss 105 C, against 12 uA
xmn_rst  RST_N IN_N  VSS   VSS   sg13_hv_nmos w=2u   l=0.45u ng=2  $ mirror of xmn_set

* Cross-coupled loads
xmp_set  SET_N RST_N VBAT  VBAT  sg13_hv_pmos w=0.3u l=2u   ng=1  $ long and narrow, at most 21 uA (3.6 V, ff, -40 C)
xmp_rst  RST_N SET_N VBAT  VBAT  sg13_hv_pmos w=0.3u l=2u   ng=1  $ mirror of xmp_set

* Output buffers
xmn_out  OUT   SET_N VSS   VSS   sg13_hv_nmos w=0.6u l=0.45u ng=1  $ 20 fF load plus wire in under 0.6 ns at slow
xmp_out  OUT   SET_N VBAT  VBAT  sg13_hv_pmos w=1.2u l=0.4u  ng=1  $ twice the nmos for a mid-rail trip
xmn_outn OUT_N RST_N VSS   VSS   sg13_hv_nmos w=0.6u l=0.45u ng=1  $ mirror of xmn_out
xmp_outn OUT_N RST_N VBAT  VBAT  sg13_hv_pmos w=1.2u l=0.4u  ng=1  $ mirror of xmp_out

* Wire loads
xcw_out  OUT   VSS cparasitic c=5f
xcw_outn OUT_N VSS cparasitic c=5f

.ends wealdo_shift

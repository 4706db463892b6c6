* ----------------------------------------------------------------------------
* core.spice    Regulator core, wiring only
* ----------------------------------------------------------------------------

.subckt wealdo_core VBAT VSS VREF IB_EA IB_DRV BIAS_OK VOUT VSENSE VFB

xss   VBAT VSS VREF vref_ss BIAS_OK gate           wealdo_softstart
xea   VBAT VSS vref_ss VFB IB_EA IB_DRV isense gate rise fall wealdo_ea
xdrv  VBAT VSS VOUT IB_DRV BIAS_OK isense gate rise fall    wealdo_driver
xpass VBAT gate VOUT vref_ss isense                wealdo_pass
xcc   gate VOUT                                    wealdo_miller
xdiv  VSENSE VFB VSS                               wealdo_divider

.ends wealdo_core

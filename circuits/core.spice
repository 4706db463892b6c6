* ----------------------------------------------------------------------------
* core.spice    Regulator core, wiring only
* ----------------------------------------------------------------------------

.subckt wealdo_core VBAT VSS VREF IB_EA IB_EA2 IB_BST BIAS_OK VOUT VSENSE VFB

xss   VBAT VSS VREF vref_ss BIAS_OK gate           wealdo_softstart
xea   VBAT VSS vref_ss VFB IB_EA IB_EA2 isense gate wealdo_ea
xbst  VBAT VSS vref_ss VFB IB_BST gate             wealdo_booster
xpass VBAT gate VOUT isense                        wealdo_pass
xcc   gate VOUT                                    wealdo_miller
xdiv  VSENSE VFB VSS                               wealdo_divider

.ends wealdo_core

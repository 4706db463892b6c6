* ----------------------------------------------------------------------------
* wealdo.spice    Wealdo top level, wiring only
* ----------------------------------------------------------------------------
* VSENSE is tied to VOUT here, at the load. Decks include this file and the
* two wiring levels below it; the leaf cells come from their own files.

.include circuits/core.spice
.include circuits/window.spice

.subckt wealdo VBAT VSS VREF VOUT TEST TEST_EN LOAD_EN WINDOW_EN UV OV

xbias VBAT VSS ib_ea ib_ea2 ib_bst ib_win bias_ok    wealdo_bias
xcore VBAT VSS VREF ib_ea ib_ea2 ib_bst bias_ok VOUT VOUT vfb wealdo_core

* test mode
xshw  VBAT VOUT VSS WINDOW_EN win_en win_en_n        wealdo_shift
xshm  VBAT VOUT VSS TEST_EN mux_en mux_en_n          wealdo_shift
xwin  VBAT VSS VOUT VREF ib_win win_en win_en_n UV OV wealdo_window
xmux  VBAT VSS vfb TEST mux_en mux_en_n              wealdo_testmux
xload VOUT VSS LOAD_EN                               wealdo_testload

* wire loads
xcw1  VOUT  VSS cparasitic c=200f
xcw2  vfb   VSS cparasitic c=20f
xcw3  VREF  VSS cparasitic c=50f

.ends wealdo

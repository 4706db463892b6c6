* ----------------------------------------------------------------------------
* wealdo.spice    Wealdo top level, wiring only
* ----------------------------------------------------------------------------
* Decks include this file and the two wiring levels below it; the leaf cells
* come from their own files. wealdo_open brings VSENSE out so that the loop
* bench can break the loop there with every next stage in place.

.include circuits/core.spice
.include circuits/window.spice

.subckt wealdo_open VBAT VSS VREF VOUT VSENSE TEST TEST_EN LOAD_EN WINDOW_EN UV OV

xbias VBAT VSS ib_ea ib_drv ib_win bias_ok           wealdo_bias
xcore VBAT VSS VREF ib_ea ib_drv bias_ok VOUT VSENSE vfb wealdo_core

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

.ends wealdo_open

* VSENSE tied to VOUT at the load
.subckt wealdo VBAT VSS VREF VOUT TEST TEST_EN LOAD_EN WINDOW_EN UV OV
xreg  VBAT VSS VREF VOUT VOUT TEST TEST_EN LOAD_EN WINDOW_EN UV OV wealdo_open
.ends wealdo

* core_alone.sp    Drawn core alone, output at no load and 10 mA
* ----------------------------------------------------------------------------
* The core is fed by the schematic bias block, wired as in the top level, and
* VSENSE is tied to VOUT at the load.

.include circuits/bias.spice

* supplies and reference
vbat  vsrc 0 pwl(0 0 10u {vdd})
rbat  vsrc vbat 0.5
vref  vrsrc 0 0.6
rref  vrsrc vref 10k

* bias and core
xbias vbat 0 ib_ea ib_drv ib_win bias_ok wealdo_bias
xdut  vbat 0 vref ib_ea ib_drv bias_ok vout vout vfb wealdo_core
xwd   ib_win ib_win vbat vbat sg13_hv_pmos w=2u l=4u

* on-chip load
.param cload = 200e-12
.param cside = {sqrt(cload/1.5e-3)}
xcl   vout 0 cap_cmim w={cside} l={cside}
iload vout 0 pwl(0 0 40u 0 45u 10m)

.control
save v(vout)
tran 20n 60u
meas tran vout_idle_v avg v(vout) from=34u to=39u
meas tran vout_load_v avg v(vout) from=54u to=59u
.endc
.end

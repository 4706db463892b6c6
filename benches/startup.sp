* startup.sp    Battery ramp, 0 to vdd in 10 us
* ----------------------------------------------------------------------------
* VREF is a settled DC source before the ramp starts, so the soft-start
* capacitor must be held by the core itself. The load is a resistor that
* draws iload at 1.20 V, so it never drives the unpowered rail below VSS.

.include circuits/wealdo.spice

* supplies and reference
vbat  vsrc 0 pwl(0 0 10u {vdd})
rbat  vsrc vbat 0.5
vref  vrsrc 0 0.6
rref  vrsrc vref 10k

* regulator, test mode off
xdut  vbat 0 vref vout test ten len wen uv ov wealdo
rten  ten 0 1k
rlen  len 0 1k
rwen  wen 0 1k
rtest test 0 100meg
ctest test 0 20p

.param cload = 200e-12
.param cside = {sqrt(cload/1.5e-3)}
xcl   vout 0 cap_cmim w={cside} l={cside}

.param iload = 0
.param rload = {iload > 0 ? 1.2/iload : 1e12}
rload vout 0 {rload}

.control
save v(vout) v(vbat) v(xdut.xreg.xcore.gate) v(xdut.xreg.bias_ok) v(xdut.xreg.xcore.vref_ss)
tran 10n 40u
meas tran vout_20us_v find v(vout) at=20u
meas tran vout_peak_v max v(vout) from=0 to=40u
meas tran bias_ok_s when v(xdut.xreg.bias_ok)=1.0 rise=1
let bias_ok_us = bias_ok_s*1e6
meas tran vout_dark_v max v(vout) from=0 to=bias_ok_s
echo "bias_ok_us = $&bias_ok_us"

* soft-start time constant, from the 20% and 80% crossings of the reference
meas tran ss_20_s when v(xdut.xreg.xcore.vref_ss)=0.12 rise=1
meas tran ss_80_s when v(xdut.xreg.xcore.vref_ss)=0.48 rise=1
let softstart_us = (ss_80_s - ss_20_s)*1e6/1.3863
echo "softstart_us = $&softstart_us"
let vsg = v(vbat) - v(xdut.xreg.xcore.gate)
meas tran vsg_peak_v max vsg from=0 to=40u
.endc
.end

* load_step.sp    Load step, 0 to 10 mA and back in 1 us
* ----------------------------------------------------------------------------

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

* 50 pF on chip, 1 us load edges
.param cside = {sqrt(50e-12/1.5e-3)}
xcl   vout 0 cap_cmim w={cside} l={cside}
iload vout 0 pwl(0 0 50u 0 51u 10m 90u 10m 91u 0)

.control
save v(vout) v(xdut.xreg.xcore.gate)
tran 10n 130u
meas tran vbefore_rise avg v(vout) from=45u to=50u
meas tran vlow min v(vout) from=50u to=90u
meas tran vbefore_fall avg v(vout) from=85u to=90u
meas tran vhigh max v(vout) from=90u to=130u
meas tran gate_idle avg v(xdut.xreg.xcore.gate) from=45u to=50u
meas tran gate_full avg v(xdut.xreg.xcore.gate) from=85u to=90u
let undershoot_mv = (vbefore_rise - vlow)*1e3
let overshoot_mv = (vhigh - vbefore_fall)*1e3
let gate_swing_v = gate_idle - gate_full
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "gate_swing_v = $&gate_swing_v"
.endc
.end

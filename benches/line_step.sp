* line_step.sp    Supply steps of 1 V in 1 us, up and back
* ----------------------------------------------------------------------------
* The regulator starts at vlow, takes its load, and sees VBAT step to
* vlow + 1 V and back once the driver's start-up hold has run out. A ripple
* of 100 mV peak to peak at 100 kHz follows, which must not fire the driver.

.include circuits/wealdo.spice

.param vlow  = 2.2
.param iload = 0

* supplies and reference
vbat  vstep 0 pwl(0 0 10u {vlow} 120u {vlow} 121u {vlow + 1} 170u {vlow + 1} 171u {vlow})
vrip  vsrc vstep sin(0 0.05 100k 220u)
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

* 50 pF on chip, load taken before the steps
.param cside = {sqrt(50e-12/1.5e-3)}
xcl   vout 0 cap_cmim w={cside} l={cside}
iload vout 0 pwl(0 0 70u 0 71u {iload})

.control
save v(vout) v(vbat) v(xdut.xreg.xcore.gate) v(xdut.xreg.xcore.xdrv_d1) v(xdut.xreg.xcore.xdrv_d3)
tran 10n 260u

* steps
meas tran vout_settled_v avg v(vout) from=110u to=120u
meas tran vout_min_v min v(vout) from=110u to=220u
meas tran vout_max_v max v(vout) from=110u to=220u
meas tran gate_low_v avg v(xdut.xreg.xcore.gate) from=160u to=170u
meas tran gate_high_v avg v(xdut.xreg.xcore.gate) from=210u to=220u
let gate_step_v = gate_low_v - gate_high_v
echo "gate_step_v = $&gate_step_v"

* Driver output diodes during the steps and the ripple. Either side conducts
* once its diode node is about 0.5 V from its rail.
let pull_down_vgs = v(xdut.xreg.xcore.xdrv_d1)
let pull_up_vsg = v(vbat) - v(xdut.xreg.xcore.xdrv_d3)
meas tran step_down_vgs_v max pull_down_vgs from=110u to=220u
meas tran step_up_vsg_v max pull_up_vsg from=110u to=220u
meas tran ripple_down_vgs_v max pull_down_vgs from=225u to=260u
meas tran ripple_up_vsg_v max pull_up_vsg from=225u to=260u
meas tran ripple_vout_pp pp v(vout) from=225u to=260u
let ripple_vout_mv = ripple_vout_pp*1e3
echo "ripple_vout_mv = $&ripple_vout_mv"
.endc
.end

* load_step.sp    Load step, 0 to 10 mA and back in 1 us
* ----------------------------------------------------------------------------

.include circuits/wealdo.spice

.include benches/load_step.inc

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

* release counter-swing, against the level settled 30 to 40 us after it
meas tran vsettled avg v(vout) from=120u to=130u
meas tran t_peak max_at v(vout) from=90u to=130u
meas tran vdip min v(vout) from=t_peak to=130u
let counter_swing_mv = (vsettled - vdip)*1e3
echo "counter_swing_mv = $&counter_swing_mv"

* gate overrun past its settled no-load level
meas tran gate_settled avg v(xdut.xreg.xcore.gate) from=120u to=130u
meas tran gate_peak max v(xdut.xreg.xcore.gate) from=90u to=130u
let gate_overrun_mv = (gate_peak - gate_settled)*1e3
echo "gate_overrun_mv = $&gate_overrun_mv"

.endc
.end

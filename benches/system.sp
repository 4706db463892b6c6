* system.sp    Whole circuit with the sequencer, self-test at 1 MHz
* ----------------------------------------------------------------------------
* The first self-test must pass. Before the second, a bench source through
* 1 kohm lifts VOUT above the window, and that self-test must fail.

.include circuits/wealdo.spice

* supplies and reference
vbat   vsrc 0 pwl(0 0 10u {vdd})
rbat   vsrc vbat 0.5
vref   vrsrc 0 0.6
rref   vrsrc vref 10k

* regulator
xdut   vbat 0 vref vout test mux_en load_en window_en uv ov wealdo
.param cside = {sqrt(200e-12/1.5e-3)}
xcl    vout 0 cap_cmim w={cside} l={cside}

* tester pin
rtest  test 0 100meg
ctest  test 0 20p

* forced over-voltage before the second self-test, connected at 115 us
vforce fsrc 0 1.45
vfctl  fctl 0 pwl(0 0 115u 0 115.5u 1)
sforce fsrc vout fctl 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

* tester and sequencer, test enable high for each self-test
vten   ten_src  0 pwl(0 0 40u 0 40.02u 1.2 110u 1.2 110.02u 0 120u 0 120.02u 1.2)
.include benches/tester.inc

.control
cd $ROOT
save v(vout) v(test) v(xdut.xreg.vfb) v(done) v(pass) v(load_en) v(mux_en) i(vbat)
tran 20n 190u

* first self-test
meas tran vout_idle_v avg v(vout) from=35u to=40u
meas tran t_mux when v(mux_en)=0.6 rise=1
meas tran t_load_on when v(load_en)=0.6 rise=1
meas tran t_load_off when v(load_en)=0.6 fall=1
let t_load_end = t_load_off - 0.5e-6
let t_load_read = t_load_off - 3e-6
meas tran vout_load_v avg v(vout) from=t_load_read to=t_load_end
meas tran vout_test_min_v min v(vout) from=40u to=109u
meas tran vout_test_max_v max v(vout) from=40u to=109u
let t_mux_end = t_mux + 10e-6
meas tran vout_mux_peak_v max v(vout) from=t_mux to=t_mux_end
meas tran done_first find v(done) at=109u
meas tran pass_first find v(pass) at=109u
let ibat = -i(vbat)
meas tran ibat_idle avg ibat from=t_mux_end to=t_load_on
meas tran ibat_load avg ibat from=t_load_read to=t_load_end
let load_ma = (ibat_load - ibat_idle)*1e3
echo "load_ma = $&load_ma"
let tread = t_load_read
meas tran test_v find v(test) at=tread
meas tran vfb_v find v(xdut.xreg.vfb) at=tread
let test_error_mv = abs(test_v - vfb_v)*1e3
echo "test_error_mv = $&test_error_mv"

* second self-test, output forced high
meas tran vout_forced_v avg v(vout) from=125u to=135u
meas tran done_second find v(done) at=189u
meas tran pass_second find v(pass) at=189u

* verdict
let ok_idle   = abs(vout_idle_v - 1.2) le 0.048
let ok_load   = abs(vout_load_v - 1.2) le 0.048
let ok_range  = (vout_test_min_v ge 1.08) and (vout_test_max_v le 1.32)
let ok_first  = (done_first gt 0.6) and (pass_first gt 0.6)
let ok_sink   = abs(load_ma - 10) le 1.6
let ok_test   = test_error_mv le 10
let ok_second = (done_second gt 0.6) and (pass_second lt 0.6)
let function_ok = ok_idle and ok_load and ok_range and ok_first and ok_sink and ok_test and ok_second
echo "ok_idle = $&ok_idle"
echo "ok_load = $&ok_load"
echo "ok_range = $&ok_range"
echo "ok_first = $&ok_first"
echo "ok_sink = $&ok_sink"
echo "ok_test = $&ok_test"
echo "ok_second = $&ok_second"
echo "function_ok = $&function_ok"
.endc
.end

* abort.sp    Self-test aborted with the test load on
* ----------------------------------------------------------------------------
* Test enable drops about 6.5 us into the load phase. The sequencer returns every
* output low at once, and the test load gate must still ramp off slowly
* enough that VOUT stays inside 1.08 to 1.32 V.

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

* tester and sequencer, test enable dropped at 69 us
vten   ten_src  0 pwl(0 0 40u 0 40.02u 1.2 69u 1.2 69.02u 0)
.include benches/tester.inc

.control
cd $ROOT
save v(vout) v(load_en) v(mux_en) v(window_en)
tran 20n 100u

meas tran t_load_on when v(load_en)=0.6 rise=1
meas tran t_load_off when v(load_en)=0.6 fall=1
let load_on_us = (69e-6 - t_load_on)*1e6
let load_drop_ns = (t_load_off - 69e-6)*1e9
echo "load_on_us = $&load_on_us"
echo "load_drop_ns = $&load_drop_ns"
meas tran mux_after max v(mux_en) from=70u to=100u
meas tran window_after max v(window_en) from=70u to=100u
let outputs_low = (mux_after lt 0.1) and (window_after lt 0.1)
echo "outputs_low = $&outputs_low"

meas tran vout_abort_min_v min v(vout) from=40u to=100u
meas tran vout_abort_max_v max v(vout) from=40u to=100u
meas tran vout_end_v avg v(vout) from=95u to=100u
.endc
.end

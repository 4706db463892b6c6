* slow_ramp.sp    Battery ramp, 0 to vdd in 1 ms
* ----------------------------------------------------------------------------

.include circuits/wealdo.spice

* At the default truncation tolerance ngspice stopped on a time step too small
* at BIAS_OK's edge at slow and 2.2 V, and at trtol=1 at fast_cold and 3.6 V
* once the driver gained its pull-up stop, where the bias block's ready flag
* flips; the tighter tolerance resolves both edges.
.option trtol=0.5

* Supplies and reference
vbat    vsrc    0       pwl(0 0 1m {vdd})
rbat    vsrc    vbat    0.5
vref    vrsrc   0       0.6
rref    vrsrc   vref    10k

* Regulator, test mode off, no load
xdut    vbat 0 vref vout test ten len wen uv ov wealdo
rten    ten     0       1k
rlen    len     0       1k
rwen    wen     0       1k
rtest   test    0       100meg
ctest   test    0       20p

.param cload = 200e-12
.param cside = {sqrt(cload/1.5e-3)}
xcl     vout    0       cap_cmim w={cside} l={cside}

.control
save v(vout) v(vbat) v(xdut.xreg.bias_ok)
tran 250n 1.1m 0 250n

* BIAS_OK is judged against half of VBAT, where the soft-start inverter
* switches. On this ramp the bias starts near VBAT = 0.7 V, and a fixed 1.0 V
* level would be crossed only once VBAT passes it, with the loop in dropout.
let ok_margin = v(xdut.xreg.bias_ok) - 0.5*v(vbat)
meas tran bias_ok_s   when ok_margin=0 rise=last
meas tran vout_dark_v max v(vout) from=0 to=bias_ok_s
meas tran vout_peak_v max v(vout) from=0 to=1.1m
let bias_ok_ms = bias_ok_s*1e3
echo "bias_ok_ms = $&bias_ok_ms"
.endc
.end

* regulation.sp    Output voltage over line and load
* ----------------------------------------------------------------------------
* The whole circuit with test mode off. The load steps slowly from 0 to
* 10 mA and back, and VOUT is read once settled at each level.

.include circuits/wealdo.spice

* The level shifters flip regeneratively as VOUT crosses the hv threshold
* during the VBAT ramp. At the default truncation tolerance the 20 ns steps
* ran into one such flip and a mismatch sample stopped on a time step too
* small; a tighter tolerance resolves the flip (about 1.7 times the run time).
* At trtol=1 another sample stopped the same way at 8.9 us (tt, 2.2 V, seed
* 15, once the stage 1 output was drawn short); 0.5 resolves it at about 5%
* more run time and gives the same averages to 0.01 mV.
.option trtol=0.3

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

* on-chip load
.param cload = 200e-12
.param cside = {sqrt(cload/1.5e-3)}
xcl   vout 0 cap_cmim w={cside} l={cside}
iload vout 0 pwl(0 0 40u 0 45u 10m 70u 10m 75u 0)

.control
save v(vout)
* ngspice caps its time step at the 50 ns print step; with 20 ns the
* averages below came out the same to 0.1 mV at slow, 2.2 and 3.6 V, in 60%
* more time, and this bench runs 190 times in CI
tran 50n 100u
meas tran vidle1 avg v(vout) from=35u to=40u
meas tran vfull  avg v(vout) from=65u to=70u
meas tran vidle2 avg v(vout) from=95u to=100u
let vout_min_v = min(min(vidle1, vfull), vidle2)
let vout_max_v = max(max(vidle1, vfull), vidle2)
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
.endc
.end

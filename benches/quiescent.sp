* quiescent.sp    Battery current, no load, test mode off
* ----------------------------------------------------------------------------

.include circuits/wealdo.spice

* supplies and reference
vbat  vsrc 0 pwl(0 0 10u {vdd})
rbat  vsrc vbat 0.5
vref  vrsrc 0 0.6
rref  vrsrc vref 10k

* regulator, test mode off, no load
xdut  vbat 0 vref vout test ten len wen uv ov wealdo
rten  ten 0 1k
rlen  len 0 1k
rwen  wen 0 1k
rtest test 0 100meg
ctest test 0 20p
xcl   vout 0 cap_cmim w=365u l=365u

.control
save i(vbat) v(vout)
tran 20n 60u
let ibat = -i(vbat)*1e6
meas tran iq_ua avg ibat from=50u to=60u
meas tran vout_v avg v(vout) from=50u to=60u
.endc
.end

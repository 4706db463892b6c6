* psrr.sp    Supply rejection, ripple on VBAT
* ----------------------------------------------------------------------------

.include circuits/wealdo.spice

* Every node gets 1 Tohm to ground. Without it, gmin and source stepping
* hit singular matrices at the rppd models' inner nodes and ngspice falls
* back to a transient op, whose capacitors have not settled. On the extracted
* core the points at 2.2 V and 10 mA still fall back, and the check below
* stops them (signoff/pending).
.option rshunt=1e12

* supplies and reference
vbat  vsrc 0 dc {vdd} ac 1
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
.param iload = 0
.param cside = {sqrt(cload/1.5e-3)}
xcl   vout 0 cap_cmim w={cside} l={cside}
iload vout 0 dc {iload}

.control
op
let vdc = v(vout)
echo "vout_op_v = $&vdc"
if abs(vdc - 1.2) > 0.01
  echo "operating point off regulation: vout $&vdc"
  quit 1
end
ac dec 20 100 10meg
let rej = -db(v(vout)/v(vsrc))
meas ac rejection_1k_db find rej at=1k
meas ac rejection_100k_db find rej at=100k
meas ac rejection_1meg_db find rej at=1meg
.endc
.end

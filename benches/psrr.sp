* psrr.sp    Supply rejection, ripple on VBAT
* ----------------------------------------------------------------------------

.include circuits/wealdo.spice

* Every node gets 10 Gohm to ground. Without a shunt, gmin and source
* stepping hit singular matrices at the rppd models' inner nodes. With 1 Tohm
* the extracted core's disabled window and the driver's input nodes are so
* weakly held that the seeded solution below drifted by up to 7 mV; 10 Gohm
* moves the DC loop gain by 0.3 dB (86.2 against 86.5 dB, tt, 2.2 V, 10 mA).
*
* signoff runs this deck through benches/seeded_op.py: on the extracted core
* ngspice's own operating point fails at most loads at 2.2 V and at some
* corners at no load, so DC sweeps of the reference source vref from 0 V and
* then of the load from zero seed it as nodesets (design notes). The check
* below still stops a point whose solution is off regulation.
.option rshunt=1e10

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

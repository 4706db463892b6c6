* idle.sp    Output at no load after power-up
* ----------------------------------------------------------------------------
* The transient driver's outputs idle off by twice its input bias. Where
* mismatch eats that margin, one side conducts at idle, its gain enters the
* loop, and VOUT swings in a relaxation oscillation (design notes, on the
* driver's relaxation oscillation). The regulation bench averages VOUT over
* 5 us windows and misses it, so this deck powers up at no load with 200 pF
* and prints VOUT's peak-to-peak over the last 30 us, where a settled output
* moves by about a millivolt. The operating point at t = 0 has VBAT at 0 V;
* where ngspice reaches it only by its transient op under mismatch, signoff
* notes so, and the run starts from that unpowered state.

.include circuits/wealdo.spice

* At the default truncation tolerance two of the 30 samples stopped on a time
* step too small near 7.2 us, where the window enable's level shifter flips as
* VOUT passes 0.68 V on the soft-start; the tighter tolerance resolves it.
.option trtol=1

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

* on-chip load, no load current
.param cload = 200e-12
.param cside = {sqrt(cload/1.5e-3)}
xcl   vout 0 cap_cmim w={cside} l={cside}

.control
tran 20n 80u
meas tran idle_vout_v avg v(vout) from=50u to=80u
meas tran idle_pp pp v(vout) from=50u to=80u
let idle_pp_mv = idle_pp*1000
echo "idle_pp_mv = $&idle_pp_mv"
.endc
.end

* inner_loop.sp    Regulating top level for the replica's return ratio
* ----------------------------------------------------------------------------
* The circuit only. benches/inner_loop.py breaks the doublet's return replica
* at its gate in a copy of the cells, grounds VFB and the reference for AC,
* and writes the control lines.

.include circuits/wealdo.spice

* shunt as in the loop bench
.option rshunt=1e10

* supplies and reference
vbat  vsrc 0 dc {vdd}
rbat  vsrc vbat 0.5
vref  vrsrc 0 0.6
rref  vrsrc vref 10k

* regulator, test mode off, loop closed
xdut  vbat 0 vref vout vout test ten len wen uv ov wealdo_open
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
.end

* ----------------------------------------------------------------------------
* load_step.inc    Regulator and load edges of the load-step decks
* ----------------------------------------------------------------------------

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

* 50 pF on chip, 1 us load edges
.param cside = {sqrt(50e-12/1.5e-3)}
xcl   vout 0 cap_cmim w={cside} l={cside}
iload vout 0 pwl(0 0 50u 0 51u 10m 90u 10m 91u 0)

* testload.sp    Test load current at three output levels
* ----------------------------------------------------------------------------

* Output sources, reversed so that the sink current reads positive
vlow    0       VOUT_LOW   -1.08
vmid    0       VOUT_MID   -1.2
vhigh   0       VOUT_HIGH  -1.32

* Load enables from the sequencer, 20 ns edges at each output level
venl    enlsrc  0   pulse(0 1.08 5u 20n 20n 30u 100u)
renl    enlsrc  ENL 1k
venm    enmsrc  0   pulse(0 1.2  5u 20n 20n 30u 100u)
renm    enmsrc  ENM 1k
venh    enhsrc  0   pulse(0 1.32 5u 20n 20n 30u 100u)
renh    enhsrc  ENH 1k

xlow    VOUT_LOW  0 ENL wealdo_testload
xmid    VOUT_MID  0 ENM wealdo_testload
xhigh   VOUT_HIGH 0 ENH wealdo_testload

.control
tran 20n 60u 0 0.1u
let ilow  = 1000*i(vlow)
let imid  = 1000*i(vmid)
let ihigh = 1000*i(vhigh)

* Settled sink current and off leakage
meas tran sink_1v08_ma avg ilow  from=30u to=35u
meas tran sink_1v2_ma  avg imid  from=30u to=35u
meas tran sink_1v32_ma avg ihigh from=30u to=35u
let ileak = 1e6*ihigh
meas tran leak_1v32_na avg ileak from=55u to=60u

* Edges at 1.2 V, 10 to 90 percent of the settled current
let low  = 0.1*sink_1v2_ma
let high = 0.9*sink_1v2_ma
let micro = time*1e6
setscale micro
meas tran rise_us trig imid val=low  rise=1 targ imid val=high rise=1
meas tran fall_us trig imid val=high fall=1 targ imid val=low  fall=1
.endc

.end

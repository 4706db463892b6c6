* loop.sp    Loop gain, broken at VSENSE
* ----------------------------------------------------------------------------
* Middlebrook's two injections: a series voltage source and a shunt current
* source at the break, combined so that neither side's impedance matters.

.include circuits/wealdo.spice

* supplies and reference
vbat  vbat 0 dc {vdd}
vref  vrsrc 0 0.6
rref  vrsrc vref 10k

* bias and core, with the loop opened between VOUT and VSENSE
xbias vbat 0 ib_ea ib_ea2 ib_bst ib_win bias_ok wealdo_bias
xwd   ib_win ib_win vbat vbat sg13_hv_pmos w=2u l=4u
xcore vbat 0 vref ib_ea ib_ea2 ib_bst bias_ok vout vsense vfb wealdo_core
vdrv  brk vout dc 0
vinj  vsense brk dc 0 ac 1
iinj  0 brk dc 0 ac 0

* on-chip load
.param cload = 200e-12
.param iload = 0
.param cside = {sqrt(cload/1.5e-3)}
xcl   vout 0 cap_cmim w={cside} l={cside}
iload vout 0 dc {iload}

.control
* At slow and no load, gmin and source stepping fail and ngspice's transient
* op finds the point (design notes, on the loop bench's operating point);
* the check below stops the run if this first point is off regulation.
op
let vdc = v(vout)
if abs(vdc - 1.2) > 0.1
  echo "operating point off regulation: vout $&vdc"
  quit 1
end

* voltage injection
ac dec 40 10 100meg
let tv = -v(brk)/v(vsense)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 100meg
let ti = i(vdrv)/(-i(vinj))

let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tdb=0 fall=1
meas ac phase_deg find tph when tdb=0 fall=1
let phase_margin_deg = 180 + phase_deg
echo "phase_margin_deg = $&phase_margin_deg"
meas ac f180 when tph=-180 fall=1
meas ac gain_180 find tdb when tph=-180 fall=1
let gain_margin_db = -gain_180
echo "gain_margin_db = $&gain_margin_db"
.endc
.end

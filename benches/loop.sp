* loop.sp    Loop gain of the top level, broken at VSENSE
* ----------------------------------------------------------------------------
* Middlebrook's two injections: a series voltage source and a shunt current
* source at the break, combined so that neither side's impedance matters.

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
vbat  vsrc 0 dc {vdd}
rbat  vsrc vbat 0.5
vref  vrsrc 0 0.6
rref  vrsrc vref 10k

* regulator, test mode off, loop opened between VOUT and VSENSE
xdut  vbat 0 vref vout vsense test ten len wen uv ov wealdo_open
rten  ten 0 1k
rlen  len 0 1k
rwen  wen 0 1k
rtest test 0 100meg
ctest test 0 20p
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
op
let vdc = v(vout)
echo "vout_op_v = $&vdc"
if abs(vdc - 1.2) > 0.01
  echo "operating point off regulation: vout $&vdc"
  quit 1
end

* voltage injection
ac dec 20 1m 100meg
let tv = -v(brk)/v(vsense)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1m 100meg
let ti = i(vdrv)/(-i(vinj))

* loop gain, phase wrapped into -180 to 180 degrees
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*ph(t)
let dc_loop_gain_db = tdb[0]
let dc_real = real(t[0])
let dc_loop_gain_sign = dc_real/abs(dc_real)
echo "dc_loop_gain_db = $&dc_loop_gain_db"
echo "dc_loop_gain_sign = $&dc_loop_gain_sign"
meas ac ugf_hz when tdb=0 fall=1
meas ac phase_deg find tph when tdb=0 fall=1
let phase_margin_deg = 180 + phase_deg
echo "phase_margin_deg = $&phase_margin_deg"

* T on the negative real axis: -180 degree crossings below the UGF, and the
* first one above it for the gain margin
let freq = real(frequency)
let n = length(t)
let k = 1
let crossings = 0
let lowest = 0
let gain_margin_db = 1000
let above = 0
while k < n
  if real(t[k]) < 0
    if imag(t[k])*imag(t[k-1]) <= 0
      if freq[k] < ugf_hz
        if crossings = 0
          let lowest = freq[k]
        end
        let crossings = crossings + 1
      else
        if above = 0
          let gain_margin_db = -tdb[k]
          let above = 1
        end
      end
    end
  end
  let k = k + 1
end
echo "crossings_below_ugf = $&crossings"
echo "lowest_crossing_hz = $&lowest"
echo "gain_margin_db = $&gain_margin_db"
.endc
.end

* bias.sp    Reference start-up on a battery ramp
* ----------------------------------------------------------------------------
* The reference current is read as the IB_WIN copy, sunk from a PMOS diode
* like the one in the window, through a 0 V sense source.

* supply ramp, 0 to vdd in 10 us
vbat  vsrc 0 pwl(0 0 10u {vdd})
rbat  vsrc vbat 0.5

* bias and its next-stage loads
xbias vbat 0 ib_ea ib_drv ib_win bias_ok wealdo_bias
xd1   ib_ea  ib_ea  vbat vbat sg13_hv_pmos w=4u l=2u
xd3   ib_drv ib_drv vbat vbat sg13_hv_pmos w=4u l=2u
xd4   win_d  win_d  vbat vbat sg13_hv_pmos w=4u l=2u
vsense win_d ib_win 0
cok   bias_ok 0 20f

.control
save i(vsense) v(bias_ok) v(vbat)
tran 20n 40u
let iref = i(vsense)*1e6
meas tran iref_ua find iref at=39u
let level = 0.9*iref_ua
meas tran start_s when iref=level rise=1
meas tran ok_s when v(bias_ok)=1.0 rise=1
let start_us = start_s*1e6
let ok_us = ok_s*1e6
echo "iref_ua = $&iref_ua"
echo "start_us = $&start_us"
echo "bias_ok_us = $&ok_us"
.endc
.end

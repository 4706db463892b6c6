* window.sp    Window trip points on a slow output ramp
* ----------------------------------------------------------------------------

.include circuits/window.spice

* Supplies and reference
vbat    supply   0        pwl(0 0 10u {vdd})
rbat    supply   VBAT     0.5
vlogic  logicsrc 0        {vcore}
rlogic  logicsrc CORE     10
vref    refsrc   0        0.6
rref    refsrc   VREF     10k

* Output ramp, 2 mV/us across each limit band and 20 mV/us between them
vout    outsrc   0        pwl(0     1.20
+                             30u   1.20
+                             31u   1.22
+                             71u   1.30
+                             73.5u 1.35
+                             82u   1.18
+                             122u  1.10
+                             124.5u 1.05)
rout    outsrc   VOUT     1

* Window
* Placed ahead of the bias and shifter so that its mismatch draws stay the
* same whatever other cells the bench holds.
xdut    VBAT 0 VOUT VREF IB_WIN win_en win_en_n UV OV   wealdo_window

* Bias and its other next stages
xbias   VBAT 0 ib_ea ib_drv IB_WIN bias_ok              wealdo_bias
xdea    ib_ea   ib_ea   VBAT VBAT sg13_hv_pmos w=4u l=2u
xddrv   ib_drv  ib_drv  VBAT VBAT sg13_hv_pmos w=2u l=4u
xokp    ok_n    bias_ok VBAT VBAT sg13_hv_pmos w=1u l=0.5u
xokn    ok_n    bias_ok 0    0    sg13_hv_nmos w=1u l=0.5u
xokg    VBAT    bias_ok VBAT VBAT sg13_hv_pmos w=4u l=0.5u

* Core-domain enable, 10 ns edge through 1 kohm
* WINDOW_EN rises once the bias has started on the battery ramp, and VOUT
* starts to move 10 us later, after both comparators have settled.
ven     ensrc    0        pwl(0 0 20u 0 20.01u {vcore})
ren     ensrc    WINDOW_EN 1k
xshift  VBAT CORE 0 WINDOW_EN win_en win_en_n           wealdo_shift

* Synchroniser inputs and wires
xcuv    UV       0        cparasitic c=10f
xcov    OV       0        cparasitic c=10f

* Without rshunt the transient stops with a time step too small as the level
* shifter flips at fast_cold. 10 fA/V to ground on each node moves no figure.
.options rshunt=1e14

.tran 0.1u 124.5u 0 0.2u

.meas tran high_trip_v find v(VOUT) when v(OV)=0.6 rise=1 td=27u
.meas tran low_trip_v  find v(VOUT) when v(UV)=0.6 rise=1 td=27u

.end

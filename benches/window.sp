* window.sp    Window trip points on a slow output ramp
* ----------------------------------------------------------------------------

.include circuits/window.spice

* Supplies and reference
vbat    supply  0       {vdd}
rbat    supply  VBAT    0.5
vref    refsrc  0       0.6
rref    refsrc  VREF    10k

* Output ramp, 2 mV/us across each limit band and 20 mV/us between them
vout    outsrc  0       pwl(0     1.20
+                           5u    1.20
+                           6u    1.22
+                           46u   1.30
+                           48.5u 1.35
+                           57u   1.18
+                           97u   1.10
+                           99.5u 1.05)
rout    outsrc  VOUT    1

* Enables and bias sink
ven     ensrc   0       {vdd}
ren     ensrc   EN      1k
venn    ennsrc  0       0
renn    ennsrc  EN_N    1k
iwin    IB_WIN  0       1u
rwin    IB_WIN  0       100meg

* Synchroniser inputs and wires
xcuv    UV      0       cparasitic c=10f
xcov    OV      0       cparasitic c=10f

xdut    VBAT 0 VOUT VREF IB_WIN EN EN_N UV OV wealdo_window

.tran 0.1u 99.5u 0 0.2u

.meas tran high_trip_v find v(VOUT) when v(OV)=0.6 rise=1 td=2u
.meas tran low_trip_v  find v(VOUT) when v(UV)=0.6 rise=1 td=2u

.end

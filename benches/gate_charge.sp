* gate_charge.sp    Gate charge of the load step's edges
* ----------------------------------------------------------------------------

.include circuits/wealdo.spice

.include benches/load_step.inc

.control
save @n.xdut.xreg.xcore.xea.xm6.nsg13_hv_nmos[ids] @n.xdut.xreg.xcore.xea.xm7.nsg13_hv_pmos[ids]
save v(vout) @n.xdut.xreg.xcore.xdrv.xmo1.nsg13_hv_nmos[ids] @n.xdut.xreg.xcore.xdrv.xmo2.nsg13_hv_pmos[ids]
tran 10n 100u

* Gate charge of the first 150 ns of the rising edge, from the pull-down
* devices' drain currents. Device names exist only in the schematic, so this
* deck runs with --schematic.
let i_stage2 = @n.xdut.xreg.xcore.xea.xm6.nsg13_hv_nmos[ids] - @n.xdut.xreg.xcore.xea.xm7.nsg13_hv_pmos[ids]
let i_driver = @n.xdut.xreg.xcore.xdrv.xmo1.nsg13_hv_nmos[ids] - @n.xdut.xreg.xcore.xdrv.xmo2.nsg13_hv_pmos[ids]
meas tran q_stage2 integ i_stage2 from=50u to=50.15u
meas tran q_driver integ i_driver from=50u to=50.15u
let q_stage2_pc = q_stage2*1e12
let q_driver_pc = q_driver*1e12
echo "q_stage2_pc = $&q_stage2_pc"
echo "q_driver_pc = $&q_driver_pc"

* Release, 90 us on: each side's charge apart, since the pull-up must stop
* near the no-load gate level and the pull-down should then stay off.
let i_pull_up = @n.xdut.xreg.xcore.xdrv.xmo2.nsg13_hv_pmos[ids]
let i_pull_down = @n.xdut.xreg.xcore.xdrv.xmo1.nsg13_hv_nmos[ids]
meas tran q_up integ i_pull_up from=90u to=95u
meas tran q_down integ i_pull_down from=90u to=95u
meas tran i_up_peak max i_pull_up from=90u to=95u
meas tran t_up_off when i_pull_up=1e-6 fall=last from=90u to=95u
meas tran t_vout_peak max_at v(vout) from=90u to=95u
let q_release_up_pc = q_up*1e12
let q_release_down_pc = q_down*1e12
let pull_up_peak_ua = i_up_peak*1e6
let pull_up_late_ns = (t_up_off - t_vout_peak)*1e9
echo "q_release_up_pc = $&q_release_up_pc"
echo "q_release_down_pc = $&q_release_down_pc"
echo "pull_up_peak_ua = $&pull_up_peak_ua"
echo "pull_up_late_ns = $&pull_up_late_ns"
.endc
.end

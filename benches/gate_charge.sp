* gate_charge.sp    Gate charge of the load step's rising edge
* ----------------------------------------------------------------------------

.include circuits/wealdo.spice

.include benches/load_step.inc

.control
save @n.xdut.xreg.xcore.xea.xm6.nsg13_hv_nmos[ids] @n.xdut.xreg.xcore.xea.xm7.nsg13_hv_pmos[ids]
save @n.xdut.xreg.xcore.xdrv.xmo1.nsg13_hv_nmos[ids] @n.xdut.xreg.xcore.xdrv.xmo2.nsg13_hv_pmos[ids]
tran 10n 60u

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
.endc
.end

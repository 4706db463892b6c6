* ----------------------------------------------------------------------------
* testload.spice    Switched 10 mA test load on VOUT
* ----------------------------------------------------------------------------

.subckt wealdo_testload VOUT VSS LOAD_EN

* Gate ramp
* Both edges go through the RC, so a sudden drop of LOAD_EN still releases
* the load over about 3.3 us (10 to 90%, testload bench at tt) and the
* regulator sees no step.
xrgate  LOAD_EN GATE VSS rppd w=0.5u l=24u b=39                 $ 500 kohm
xcgate1 GATE    VSS  cap_cmim w=66u l=66u                        $ 13 pF in 2 units, 6.5 us, a current edge of at least 2 us at every corner
xcgate2 GATE    VSS  cap_cmim w=66u l=66u                        $ unit, as xcgate1

* Load path
xswitch DRAIN GATE VSS VSS sg13_lv_nmos w=160u l=0.13u ng=32     $ about 5 ohm, so the resistor sets the current while the gate ramps
xr1     VOUT DRAIN VSS rppd w=10u l=17.5u                        $ four 463 ohm strips, centred on 10 mA over the five corners
xr2     VOUT DRAIN VSS rppd w=10u l=17.5u                       $ unit, as xr1
xr3     VOUT DRAIN VSS rppd w=10u l=17.5u                       $ unit, as xr1
xr4     VOUT DRAIN VSS rppd w=10u l=17.5u                       $ unit, as xr1

.ends wealdo_testload

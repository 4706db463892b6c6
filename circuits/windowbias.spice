* ----------------------------------------------------------------------------
* windowbias.spice    Switched bias diode for the window comparators
* ----------------------------------------------------------------------------

.subckt wealdo_windowbias VBAT VSS IB_WIN EN PBIAS

* Bias diode
xdiode  PBIAS PBIAS VBAT   VBAT sg13_hv_pmos w=2u  l=4u              $ same as comparator tails, 1 uA each
xswitch PBIAS EN    IB_WIN VSS  sg13_hv_nmos w=2u  l=0.45u           $ drops a few mV at 1 uA

* Off state
xpullup PBIAS EN    VBAT   VBAT sg13_hv_pmos w=1u  l=0.45u           $ holds every tail off with EN low

* Wire to both comparators
xcw     PBIAS VSS cparasitic c=10f

.ends wealdo_windowbias

* ----------------------------------------------------------------------------
* window.spice    Output window, ladder and two comparators
* ----------------------------------------------------------------------------

.subckt wealdo_window VBAT VSS VOUT VREF IB_WIN EN EN_N UV OV

xbias  VBAT VSS IB_WIN EN PBIAS                         wealdo_windowbias
xladder VOUT VSS EN TAP_LOW TAP_HIGH                    wealdo_ladder

* UV when TAP_LOW < VREF, OV when TAP_HIGH > VREF
xlow   VBAT VSS VOUT VREF     TAP_LOW PBIAS EN EN_N UV  wealdo_comparator
xhigh  VBAT VSS VOUT TAP_HIGH VREF    PBIAS EN EN_N OV  wealdo_comparator

.ends wealdo_window

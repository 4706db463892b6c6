# ----------------------------------------------------------------------------
# timing.tcl    Routed sequencer slack at one library
# ----------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set corner  $::env(FLOW_CORNER)

# ----------------------------------------------------------------------------
# Design, one library, parasitics
# ----------------------------------------------------------------------------

read_liberty $::env(FLOW_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $::env(FLOW_SDC)

# Clock propagated ahead of the SPEF, as in the flow's final report
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

report_parasitic_annotation -report_unannotated
check_setup -verbose

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

foreach {check min_max} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $min_max]]
    puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
}

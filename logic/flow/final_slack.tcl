# =============================================================================
# final_slack.tcl : routed logic's worst slack at one Liberty corner
# =============================================================================

# Loading
set corner  $::env(SLACK_CORNER)
set results $::env(RESULTS_DIR)

foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Instances, taps and fillers apart
set logic_instances 0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {![$master isFiller] && [$master getType] ne "CORE_WELLTAP" && ![string match TAPCELL* [$master getName]]} {
        incr logic_instances
    }
}

# Figures
puts [format "slack corner = %s" $corner]
puts [format "slack setup_ps = %.2f" [worst_slack -max]]
puts [format "slack hold_ps = %.2f" [worst_slack -min]]
puts [format "slack clocks = %d" [llength [all_clocks]]]
puts [format "slack instances = %d" $logic_instances]

report_checks -path_delay max -format full_clock_expanded -digits 1
report_checks -path_delay min -format full_clock_expanded -digits 1

set results $::env(RESULTS_DIR)
set corner $::env(LOGIC_CORNER)
set factor [dict get {slow 1.11 fast 0.89} $corner]

read_liberty $::env([string toupper $corner]_LIB_FILES)
read_db $results/5_route.odb

# parasitics
# the extraction rules are nominal. Wires are taken 11% up at the slow corner and 11% down at the fast one.
# adjust_rc keeps its factors for later extractions in the same session, which is why each corner runs alone.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
set spef $results/7_$corner.spef
write_spef $spef

# constraints on the built tree
# the parasitics are read again after the constraints, because a load set after them is timed wrongly until then
read_spef $spef
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
read_spef $spef
if {![check_setup -verbose]} {
    error "unclocked or unconstrained paths at the $corner corner"
}

# slack
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
if {![string is double -strict $setup] || ![string is double -strict $hold]
    || abs($setup) > 1e3 || abs($hold) > 1e3} {
    error "no constrained path at the $corner corner"
}
report_checks -path_delay min_max -group_path_count 5 > $::env(REPORTS_DIR)/7_$corner.rpt

set channel [open $::env(LOGIC_FIGURES) a]
puts $channel [format "slack_%s_ns = %.3f" $corner [expr {min($setup, $hold)}]]
close $channel

set results $::env(RESULTS)
set corner $::env(CORNER)

read_db $results/6_final.odb
read_liberty $::env(LIB)
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]

# a register without a clock, such as a window flag, never reaches the worst slack
if {![check_setup -verbose]} {
    puts stderr "flow: check_setup finds untimed or unconstrained paths at $corner"
    exit 1
}

report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(REPORT_DIR)/timing_${corner}_setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > $::env(REPORT_DIR)/timing_${corner}_hold.rpt

# an unconstrained design gives no finite slack, which must not pass
foreach {side name} {max setup min hold} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        puts stderr "flow: no $name path timed at $corner"
        exit 1
    }
    puts [format "%s_%s_ns = %.3f" $name $corner $slack]
}

# usage: openroad -no_init -exit flow/slack.tcl, with RESULTS naming the flow's results folder
set results $::env(RESULTS)
set root [file dirname [file dirname [file normalize [info script]]]]
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set ::clock_tree_built 1
source $root/flow/khasm_trim.sdc
set_propagated_clock [all_clocks]

report_checks -path_delay min_max -corner slow -format full_clock_expanded
report_checks -path_delay min_max -corner fast -format full_clock_expanded

# every RANGE output must be timed from RANGE by its max delay, which a false path would drop from the worst slack
set range_outputs [lmap port [get_ports {OFS[*] GAIN[*] RSEL}] { get_full_name $port }]
foreach corner {slow fast} {
    report_checks -from [get_ports RANGE] -path_delay max -corner $corner -format end \
        -group_path_count 100 -endpoint_path_count 1
    set timed {}
    foreach end [find_timing_paths -from [get_ports RANGE] -path_delay max -corner $corner \
                     -group_path_count 100 -endpoint_path_count 1] {
        if {[$end is_path_delay]} { lappend timed [get_full_name [$end pin]] }
    }
    set missing {}
    foreach port $range_outputs {
        if {$port ni $timed} { lappend missing $port }
    }
    if {[llength $missing]} {
        error "RANGE has no max delay to [join $missing {, }] at $corner"
    }
}

foreach corner {slow fast} {
    puts "slack $corner setup [sta::worst_slack -corner $corner -max]"
    puts "slack $corner hold [sta::worst_slack -corner $corner -min]"
}

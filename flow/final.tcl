# Routed sigvtm_dig: slack at the slow and fast corners, and what is left to violate
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set flow [file dirname [file normalize [info script]]]

# SPEF with scaled resistances and capacitances
proc scale_spef {source target factor} {
    set in [open $source]
    set out [open $target w]
    set section ""
    while {[gets $in line] >= 0} {
        if {[regexp {^\*D_NET (\S+) (\S+)$} $line -> net total]} {
            set line "*D_NET $net [expr {$total * $factor}]"
            set section ""
        } elseif {[regexp {^\*(CAP|RES|CONN|END)\M} $line -> section]} {
        } elseif {$section in {CAP RES} && [regexp {^(.*\s)(\S+)$} $line -> head value]} {
            set line "$head[expr {$value * $factor}]"
        }
        puts $out $line
    }
    close $in
    close $out
}

# corners
# The flow's extraction has one set of rules, so the slow corner takes its RC 11% up and the fast
# corner 11% down.
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $flow/constraint.sdc
set_propagated_clock [all_clocks]

scale_spef $results/6_final.spef slow.spef 1.11
scale_spef $results/6_final.spef fast.spef 0.89
read_spef -corner slow slow.spef
read_spef -corner fast fast.spef

# slack
set setup {}
set hold {}
foreach corner {slow fast} {
    set corner_setup [sta::worst_slack -corner $corner -max]
    set corner_hold [sta::worst_slack -corner $corner -min]
    puts [format "setup_slack_%s_ns = %.4f" $corner $corner_setup]
    puts [format "hold_slack_%s_ns = %.4f" $corner $corner_hold]
    lappend setup $corner_setup
    lappend hold $corner_hold
}
report_checks -path_delay max -corner slow -format full_clock_expanded > setup_slow.rpt
report_checks -path_delay min -corner fast -format full_clock_expanded > hold_fast.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > electrical.rpt

# violations
set drc [open $reports/5_route_drc.rpt]
set routing [llength [regexp -all -inline -line {^\s*violation type:} [read $drc]]]
close $drc
set antenna [check_antennas]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
                      + [sta::max_fanout_violation_count]}]

# DRC deck markers
# The deck's density rules hold for a whole die or 800 um windows, and are judged where the macro is
# placed, so their markers are counted apart.
set lyrdb [open $reports/6_drc.lyrdb]
set markers [read $lyrdb]
close $lyrdb
set density_rules {}
foreach {-> rule description} [regexp -all -inline {<name>([^<]*)</name>\s*<description>([^<]*)</description>} $markers] {
    if {[regexp -nocase {density|coverage ratio} $description]} {
        lappend density_rules $rule
    }
}
set drc 0
set density 0
foreach {-> rule} [regexp -all -inline {<category>'?([^<']*)'?</category>} $markers] {
    if {$rule in $density_rules} {
        incr density
    } else {
        incr drc
    }
}

# cells
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![[$instance getMaster] isFiller] && [[$instance getMaster] getType] ne "CORE_WELLTAP"} {
        incr cells
    }
}

puts "routing_violations = $routing"
puts "antenna_violations = $antenna"
puts "electrical_violations = $electrical"
puts "drc_violations = $drc"
puts "density_markers = $density"
puts "cells = $cells"
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]

#!/usr/bin/env tclsh
# Tests of the decoder flow's figures and of the two logic benches, on inputs with known answers

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root flow report.tcl]
source [file join $root tb sim.tcl]

set passed 0
set failed 0
set scratch [file join $root build tests logic]
file mkdir $scratch

proc check {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        puts "FAIL $name: $value"
        incr ::failed
    } elseif {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        puts "FAIL $name: got $value, expected $expected"
        incr ::failed
    } else {
        puts "ok   $name"
        incr ::passed
    }
}

proc refuses {name script pattern} {
    if {![catch {uplevel 1 $script} value]} {
        puts "FAIL $name: gave $value instead of an error"
        incr ::failed
    } elseif {![string match -nocase $pattern $value]} {
        puts "FAIL $name: error '$value' does not match '$pattern'"
        incr ::failed
    } else {
        puts "ok   $name"
        incr ::passed
    }
}

proc case {name} {
    return [flow_report::read_file [file join $::cases $name]]
}

# one bench script in a folder of its own, returning the figure that it prints
proc bench_figure {folder figure script args} {
    set ::env(SIGNOFF_DIR) [file join $::scratch $folder]
    file delete -force $::env(SIGNOFF_DIR)
    set status [catch {exec tclsh [file join $::root tb $script] {*}$args 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    if {$status} { error $output }
    if {![regexp -line "^$figure = (\\d+)\$" $output -> value]} { error "no $figure in: $output" }
    return $value
}

# routing violations
check "route violations, clean route" {flow_report::route_violations [case flow_route.log]} 0 0
check "route violations, last pass and antenna check" {flow_report::route_violations [case flow_route_left.log]} 3 0
refuses "router log cut before the end" {flow_report::route_violations [case flow_route_cut.log]} "*end of detailed routing*"
refuses "missing router log" {case flow_no_such.log} "*no report*"

# worst slack of one corner
check "worst slack, hold the lower" {flow_report::worst_slack [case flow_sta_hold.rpt]} 0.1201 1e-9
check "worst slack, setup the lower and negative" {flow_report::worst_slack [case flow_sta_setup.rpt]} -0.05 1e-9
refuses "unknown worst slack" {flow_report::worst_slack [case flow_sta_inf.rpt]} "*not a number*"

# clock-to-output delays, with the extremes first and then last in the report
foreach {order report} {first flow_sta_hold.rpt last flow_sta_setup.rpt} {
    set figures [flow_report::delay_figures [flow_report::output_delays [case $report]]]
    check "latest output, $order" {dict get $figures max} 1.4 1e-9
    check "earliest output, $order" {dict get $figures min} 1.05 1e-9
    check "spread of the late arrivals, $order" {dict get $figures spread} 0.15 1e-9
}
refuses "timing report without one output" {flow_report::output_delays [case flow_sta_missing.rpt]} "*output t\\\[7\\\]*"
refuses "garbled output delay" {flow_report::output_delays [case flow_sta_garbled.rpt]} "*not a number*"

# reset test on stand-ins: outputs unknown before the first edge, or through the whole reset
check "reset test, flops that clear only at an edge" {
    bench_figure reset_sync reset_unknowns run_reset.tcl [file join $cases reset_dec_sync.sv]
} 38 0
check "reset test, no reset at all" {
    bench_figure reset_none reset_unknowns run_reset.tcl [file join $cases reset_dec_none.sv]
} 133 0
refuses "reset test without its RTL" {
    bench_figure reset_missing reset_unknowns run_reset.tcl [file join $cases no_such.sv]
} "*no source*"

# self-checking bench on stand-ins, over the code sweep alone: odd codes 1 LSB low, 224 to 239 16 LSB high
check "logic bench, b\[0\] stuck low" {
    bench_figure logic_b0 logic_fails run_logic.tcl -rtl [file join $cases logic_dec_b0_low.sv] -random 0
} 128 0
check "logic bench, t\[14\] on from 224" {
    bench_figure logic_t14 logic_fails run_logic.tcl -rtl [file join $cases logic_dec_t14_early.sv] -random 0
} 16 0
refuses "logic bench without its RTL" {
    bench_figure logic_missing logic_fails run_logic.tcl -rtl [file join $cases no_such.sv]
} "*no source*"

# simulator output that must be refused
refuses "count missing" {sim::count [case logic_nofigure.log] logic_fails} "*no single logic_fails*"
refuses "count garbled" {sim::count [case logic_garbled.log] logic_fails} "*not a count*"
refuses "run without its end" {sim::count [case logic_unfinished.log] logic_fails} "*did not finish*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

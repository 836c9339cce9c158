# OpenSTA on the routed decoder at one corner: worst slacks and every output's arrival

proc fail {message} {
    puts "Error: $message"
    exit 1
}

foreach name {FLOW_LIB FLOW_RESULTS FLOW_SDC} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set results $::env(FLOW_RESULTS)
foreach path [list $::env(FLOW_LIB) $::env(FLOW_SDC) $results/6_final.v $results/6_final.spef] {
    if {![file exists $path]} { fail "no file $path" }
}

if {[catch {
    read_liberty $::env(FLOW_LIB)
    read_verilog $results/6_final.v
    link_design gyra_dec
    read_sdc $::env(FLOW_SDC)
    set_propagated_clock [all_clocks]
    read_spef $results/6_final.spef
} message]} {
    fail $message
}

set outputs [get_ports {t[*] b[*]}]
if {[llength $outputs] != 19} { fail "expected 19 outputs, found [llength $outputs]" }

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
foreach port $outputs {
    report_checks -to $port -path_delay min_max -format end -digits 4
}

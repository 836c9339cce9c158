# Figures from the decoder flow's logs and timing reports

namespace eval flow_report {}

proc flow_report::read_file {path} {
    if {![file exists $path]} { error "no report $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc flow_report::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *inf* $value]
            || [string match -nocase *nan* $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# detailed routing and antenna check
# The router prints its count after every pass and the antenna check may run twice, so in both the
# last count holds.
proc flow_report::route_violations {text} {
    if {![string match "*Complete detail routing*" $text]} {
        error "the router log does not reach the end of detailed routing"
    }
    set drc [regexp -all -inline -line {Number of violations = (\S+?)\.?$} $text]
    if {[llength $drc] == 0} { error "the router log holds no violation count" }
    set antenna [regexp -all -inline -line {Found (\S+) net violations\.} $text]
    if {[llength $antenna] == 0} { error "the router log holds no antenna check" }
    set drc [number [lindex $drc end] "route violation count"]
    set antenna [number [lindex $antenna end] "antenna violation count"]
    return [expr {$drc + $antenna}]
}

# worst slack of one corner: the lower of setup and hold
proc flow_report::worst_slack {text} {
    set slacks {}
    foreach kind {max min} {
        set found [regexp -all -inline -line "^worst slack $kind (\\S+)\\s*$" $text]
        if {[llength $found] != 2} { error "no single worst $kind slack in the timing report" }
        lappend slacks [number [lindex $found 1] "worst $kind slack"]
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# arrival of every output, in the end format of report_checks
# Returns a dict of port -> {max ARRIVAL min ARRIVAL}, with all 19 ports and both delays.
proc flow_report::output_delays {text} {
    set delays {}
    set kind ""
    foreach line [split $text \n] {
        if {[string match "max_delay/setup*" $line]} {
            set kind max
        } elseif {[string match "min_delay/hold*" $line]} {
            set kind min
        } elseif {[regexp {^(\S+) \(output\)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> port required actual slack]} {
            if {$kind eq ""} { error "output $port comes before any path group" }
            if {[dict exists $delays $port $kind]} { error "output $port has two $kind delays" }
            dict set delays $port $kind [number $actual "$kind delay of $port"]
        }
    }
    set ports {}
    for {set k 0} {$k < 15} {incr k} { lappend ports "t\[$k\]" }
    for {set k 0} {$k < 4} {incr k} { lappend ports "b\[$k\]" }
    foreach port $ports {
        foreach kind {max min} {
            if {![dict exists $delays $port $kind]} { error "no $kind delay of output $port" }
        }
    }
    if {[dict size $delays] != 19} { error "the timing report names [dict size $delays] outputs, not 19" }
    return $delays
}

# latest and earliest output, and the spread of the late arrivals
proc flow_report::delay_figures {delays} {
    set late {}
    set early {}
    dict for {port pair} $delays {
        lappend late [dict get $pair max]
        lappend early [dict get $pair min]
    }
    set latest [tcl::mathfunc::max {*}$late]
    return [list max $latest min [tcl::mathfunc::min {*}$early] \
                spread [expr {$latest - [tcl::mathfunc::min {*}$late]}]]
}

# Icarus runs of the logic benches and the figures that they print

namespace eval sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc sim::work_dir {name} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $sim::root build logic $name]
    }
    file mkdir $dir
    return $dir
}

# compile and run one bench, and return what it printed
proc sim::icarus {dir name sources {options {}} {plusargs {}}} {
    foreach source $sources {
        if {![file exists $source]} { error "no source $source" }
    }
    set binary [file join $dir $name.vvp]
    set log [file join $dir $name.log]
    if {[catch {exec iverilog -g2012 {*}$options -o $binary {*}$sources >& $log}]} {
        error "iverilog failed on $name:\n[read_log $log]"
    }
    if {[catch {exec vvp -n $binary {*}$plusargs >& $log}]} {
        error "vvp failed on $name:\n[read_log $log]"
    }
    return [read_log $log]
}

proc sim::read_log {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# one whole-number figure printed as "name = N", exactly once, in a run that reached its end
proc sim::count {text name} {
    if {[regexp -line {^(FATAL|ERROR)} $text] || ![regexp {\$finish called} $text]} {
        error "the run did not finish cleanly:\n$text"
    }
    set found [regexp -all -inline -line "^$name = (.*)\$" $text]
    if {[llength $found] != 2} { error "the run printed no single $name" }
    set value [string trim [lindex $found 1]]
    if {![string is digit -strict $value]} { error "$name is not a count: '$value'" }
    return [scan $value %d]
}

#!/usr/bin/env tclsh
# Distribution of the model's sfdr_db and tone offset over the sampled runs of a yield run.
# usage: model_yield.tcl YIELD_FOLDER [BUDGET_DB]

source [file join [file dirname [file normalize [info script]]] model_draw.tcl]

namespace eval model_yield {}

# the value at a share of a sorted list, by nearest rank
proc model_yield::rank {sorted share} {
    set index [expr {min([llength $sorted] - 1, max(0, int(ceil($share * [llength $sorted])) - 1))}]
    return [lindex $sorted $index]
}

# runs grouped by corner and range: dict of "corner rng" to a list of {sample sfdr offset}
proc model_yield::collect {folder} {
    set runs [glob -nocomplain -type d [file join $folder *_sample_*]]
    if {![llength $runs]} { error "no sampled model runs in $folder" }
    set groups [dict create]
    foreach run $runs {
        if {![regexp {^(\w+?)_rng_([0-9.]+)_sample_(\d+)$} [file tail $run] -> corner rng sample]} {
            error "run folder [file tail $run] names no corner, range and sample"
        }
        set log [file join $run command.log]
        if {![file readable $log]} { error "no command.log in $run" }
        dict lappend groups [list $corner [expr {int($rng)}]] \
            [list $sample [model_draw::figure $log sfdr_db] [model_draw::figure $log offset_lsb]]
    }
    return $groups
}

proc model_yield::main {folder budget} {
    set groups [collect $folder]
    set worst ""
    set misses 0
    set total 0
    puts [format "%-10s %5s %5s %9s %9s %9s %6s %8s %11s" corner range runs min_db median_db max_db below worst max_offset]
    foreach key [lsort [dict keys $groups]] {
        lassign $key corner rng
        set rows [lsort -real -index 1 [dict get $groups $key]]
        set values [lmap row $rows {lindex $row 1}]
        set offsets [lmap row $rows {expr {abs([lindex $row 2])}}]
        set below 0
        foreach value $values { if {$value < $budget} { incr below } }
        incr misses $below
        incr total [llength $rows]
        puts [format "%-10s %5s %5d %9.2f %9.2f %9.2f %6d %8s %11.4f" $corner [expr {$rng ? "4 mA" : "1 mA"}] \
            [llength $rows] [lindex $values 0] [rank $values 0.5] [lindex $values end] $below \
            "s[lindex $rows 0 0]" [tcl::mathfunc::max {*}$offsets]]
        if {$worst eq "" || [lindex $values 0] < [lindex $worst 0]} {
            set worst [list [lindex $values 0] $corner $rng [lindex $rows 0 0]]
        }
    }
    lassign $worst lowest corner rng sample
    puts "sfdr_yield_min_db = [format %.2f $lowest]"
    puts "sfdr_yield_worst = $corner rng $rng sample $sample"
    puts "sfdr_yield_margin_db = [format %.2f [expr {$lowest - $budget}]]"
    puts "sfdr_yield_below = $misses of $total"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh model/model_yield.tcl YIELD_FOLDER \[BUDGET_DB\]"
        exit 1
    }
    lassign $argv folder budget
    if {$budget eq ""} { set budget 54 }
    if {[catch {model_yield::main $folder $budget} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}

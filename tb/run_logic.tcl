#!/usr/bin/env tclsh
# Self-checking bench of the decoder around the real-number model, in Icarus
# usage: run_logic.tcl ?-rtl FILE? ?-random N?

set tb_dir [file dirname [file normalize [info script]]]
set root [file dirname $tb_dir]
source [file join $tb_dir sim.tcl]

proc fail {message} {
    puts stderr "Error: $message"
    exit 1
}

set options [dict create -rtl [file join $root rtl gyra_dec.sv] -random 200]
if {[llength $argv] % 2 != 0} { fail "usage: run_logic.tcl ?-rtl FILE? ?-random N?" }
foreach {name value} $argv {
    if {![dict exists $options $name]} { fail "unknown option $name" }
    dict set options $name $value
}
set random [dict get $options -random]
if {![string is digit -strict $random]} { fail "-random takes a count, not '$random'" }

# The decoder does not see RNG, so one range is enough. The 4 mA range has the larger LSB and so the
# larger margin over the model's own settling error.
set range 1
set seed 20261220
set dir [sim::work_dir logic]
set params [file join $dir ideal_rng$range.txt]

if {[catch {exec tclsh [file join $root model model_ideal.tcl] $range $params 2>@1} message]} {
    fail "no ideal model parameters: $message"
}

# Every cycle from the fourth on is checked: three of reset, 256 codes, the random ones and three more.
if {[catch {
    set text [sim::icarus $dir logic \
        [list [dict get $options -rtl] [file join $root model gyra_model_pkg.sv] [file join $root model gyra_model.sv] [file join $tb_dir gyra_dec_logic_tb.sv]] \
        {} [list +params=$params +rng=$range +seed=$seed +random=$random]]
    set checks [sim::count $text logic_checks]
    if {$checks != 259 + $random} { error "the bench made $checks checks, not [expr {259 + $random}]" }
    set fails [sim::count $text logic_fails]
} message]} {
    fail $message
}

puts "logic_fails = $fails"

#!/usr/bin/env tclsh
# Reset test of the decoder in Icarus, on the RTL and on its kit-cell netlist from `make gates`

set tb_dir [file dirname [file normalize [info script]]]
set root [file dirname $tb_dir]
source [file join $tb_dir sim.tcl]

# The bench makes nine checks, so a run that stops early cannot pass.
set checks 9

proc fail {message} {
    puts stderr "Error: $message"
    exit 1
}

if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set bench [file join $tb_dir gyra_dec_reset_tb.sv]
set rtl [list {*}[lrange $argv 0 end]]
if {[llength $rtl] == 0} { set rtl [list [file join $root rtl gyra_dec.sv]] }
set dir [sim::work_dir reset]

# The kit's cell models run with unit delays, as they lack delays of their own.
set runs [dict create \
    rtl [list [list {*}$rtl $bench] {}] \
    gates [list [list [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] \
                     [file join $root build synth gyra_dec.v] $bench] {-DFUNCTIONAL -DUNIT_DELAY=#1}]]
if {[llength $argv] > 0} { dict unset runs gates }

set total 0
set parts {}
dict for {name run} $runs {
    lassign $run sources options
    if {[catch {
        set text [sim::icarus $dir reset_$name $sources $options]
        if {[sim::count $text reset_checks] != $checks} { error "the bench made too few checks" }
        set unknowns [sim::count $text reset_unknowns]
    } message]} {
        fail "$name: $message"
    }
    incr total $unknowns
    lappend parts reset_unknowns_$name $unknowns
}

puts "reset_unknowns = $total"
foreach {name value} $parts { puts "$name = $value" }

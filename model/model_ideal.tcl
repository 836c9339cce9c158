#!/usr/bin/env tclsh
# Ideal parameter file of the real-number model for one range.
# usage: model_ideal.tcl RNG FILE

if {[llength $argv] != 2 || [lindex $argv 0] ni {0 1}} {
    puts stderr "usage: tclsh model/model_ideal.tcl RNG FILE   (RNG is 0 for 1 mA or 1 for 4 mA)"
    exit 1
}
lassign $argv range path

set full_scale [expr {$range ? 4e-3 : 1e-3}]
set lsb_current [expr {$full_scale / 255.0}]

set handle [open $path w]
puts $handle "gyra_model_parameters 2"
puts $handle "# ideal cells: exact weights, one common delay for both edges, no admittance, no switch charge, no waves"
puts $handle "rng $range"
puts $handle "vdda 1.8"
puts $handle "rload 50"
puts $handle "cload 2e-12"
puts $handle "cout 0"
puts $handle "step 2e-12"
for {set cell 0} {$cell < 19} {incr cell} {
    set weight [expr {$cell < 4 ? 1 << $cell : 16}]
    puts $handle [format "cell %d %d %.12e 0 0 0 0 0 0 0" $cell $weight [expr {$weight * $lsb_current}]]
}
close $handle

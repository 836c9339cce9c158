#!/usr/bin/env tclsh
# Runs the compiled real-number model on the 32 level codes and two tones, and prints its figures.
# usage: model_run.tcl PARAMS LEVELS DIR

set root [file dirname [file dirname [file normalize [info script]]]]
set binary [file join $root build model gyra_model_tb]
set record_codes [file join $root build patterns tone.codes]

proc fail {message} {
    puts stderr "model_run: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: tclsh model/model_run.tcl PARAMS LEVELS DIR"
}
lassign $argv params levels out
foreach {path what} [list $params "parameter file" $levels "levels file" $binary "compiled model (make model)" \
                         $record_codes "tone record (make patterns)"] {
    if {![file isfile $path]} {
        fail "no $what $path"
    }
}
file mkdir $out

proc write_codes {path codes} {
    set handle [open $path w]
    puts $handle [join $codes \n]
    close $handle
}

# 32 levels, each held four cycles so that the output settles before it is read
set codes {}
for {set k 0} {$k < 32} {incr k} {
    lappend codes {*}[lrepeat 4 [expr {int(round(255.0 * $k / 31))}]]
}
write_codes [file join $out levels.codes] $codes

# coherent tone, 487 cycles in 1024 samples (95.1 MHz at 200 MS/s)
# The phase is 0.005 of a sample step of the sine, which parts the two rounding ties of the
# zero-phase tone (samples 0 and 512) the way the sine moves and changes no other code. Its
# ideal limit is the 62.4 dBc of the zero-phase tone, where the half step that the make-tone
# record uses would give 61.9 dBc. The record is preceded by its own last 16 codes, so it
# starts in its periodic steady state.
set pi [expr {acos(-1.0)}]
set tone {}
for {set n 0} {$n < 1024} {incr n} {
    lappend tone [expr {int(round(127.5 + 127.5 * sin(2.0 * $pi * (487 * $n + 0.005) / 1024)))}]
}
write_codes [file join $out tone.codes] [concat [lrange $tone end-15 end] $tone]

# record of make tone: its whole code list, of which the last 256 codes are analysed
file copy -force $record_codes [file join $out record.codes]

# model runs, each writing only the columns that the figures read
foreach run {levels tone record} {
    set log [file join $out $run.log]
    if {[catch {exec $binary +params=$params +codes=[file join $out $run.codes] \
                    +out=[file join $out $run.dat] +vdiff_only > $log 2>@1} message]} {
        fail "the $run run failed ($message), see $log"
    }
}

# figures
if {[catch {exec python3 [file join $root model model_figures.py] $levels $out 2>@1} figures]} {
    fail "figures failed: $figures"
}
puts $figures

#!/usr/bin/env tclsh
# Transistor tone on the worst draw of an SFDR yield run, through that run's own model-bench deck.
# usage: model_draw.tcl YIELD_FOLDER OUT

source [file join [file dirname [file normalize [info script]]] model_bench.tcl]

namespace eval model_draw {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# one figure from a run's printed output
proc model_draw::figure {log name} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "$log prints no $name"
    }
    return [model_bench::number $name $value]
}

# the run folder of the lowest sfdr_db
# Every run of the yield must have printed its figure, because a run that failed would hide its draw.
proc model_draw::worst_run {folder} {
    set runs [lsort [glob -nocomplain -type d [file join $folder *_sample_*]]]
    if {![llength $runs]} { error "no sampled model runs in $folder" }
    set worst ""
    foreach run $runs {
        set log [file join $run command.log]
        if {![file readable $log]} { error "no command.log in $run" }
        set value [figure $log sfdr_db]
        if {$worst eq "" || $value < $lowest} {
            set worst $run
            set lowest $value
        }
    }
    return [list $worst $lowest]
}

# the run's deck with its decoder edges and analyses replaced by the tone
# The devices and their order stay as they were, so ngspice hands out the same mismatch draw.
proc model_draw::write_deck {run out codes} {
    set handle [open [file join $run model.sp]]
    set deck [read $handle]
    close $handle
    if {![regexp {^(.*)\n\.control\n} $deck -> head]} { error "[file join $run model.sp] has no .control block" }
    if {[string first ".include din.inc" $head] < 0} { error "[file join $run model.sp] does not include din.inc" }
    set head [string map [list ".include din.inc" ".include tone_din.inc"] $head]

    set tdec [model_draw::tdec $run]
    set sets [lmap code $codes {model_bench::cells_on $code}]
    set handle [open [file join $out tone_din.inc] w]
    puts $handle "* decoder outputs: the tone's codes as edges"
    puts $handle [model_bench::din_lines $tdec [lindex $codes 0] $sets]
    close $handle

    set stop [expr {$model_bench::first_clock + ([llength $codes] + 1) * $model_bench::period}]
    set handle [open [file join $out tone.sp] w]
    puts $handle $head
    puts $handle ".control"
    puts $handle "set wr_singlescale\nset wr_vecnames"
    puts $handle "* the transient settings of the model bench's own edges"
    puts $handle "option bypass=0 method=gear"
    puts $handle "save v(clk) v(ioutp) v(ioutn)"
    puts $handle "tran 100p [format %.4e $stop] 0 200p"
    puts $handle "let vdiff = v(ioutn) - v(ioutp)\nlet clk = v(clk)\nwrdata tone.dat vdiff clk"
    puts $handle "echo \"part tone\"\nrusage cputime\n.endc\n.end"
    close $handle
    file copy -force [file join $run .spiceinit] [file join $out .spiceinit]
}

# the decoder delay of the run, from its header
proc model_draw::tdec {run} {
    set handle [open [file join $run header.spice]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param tdec=(\S+)$} $text -> value]} { error "[file join $run header.spice] sets no tdec" }
    return [model_bench::number tdec $value]
}

proc model_draw::main {folder out} {
    variable root
    lassign [worst_run $folder] run lowest
    puts "worst draw: [file tail $run], model sfdr_db = [format %.2f $lowest]"
    file delete -force $out
    file mkdir $out

    set codes_file [file join $root build patterns tone.codes]
    if {![file readable $codes_file]} { error "no tone record $codes_file (make patterns)" }
    set handle [open $codes_file]
    set codes [regexp -all -inline {\S+} [read $handle]]
    close $handle
    write_deck $run $out $codes

    set cpu [model_bench::run "ngspice -b -o ngspice.log tone.sp" $out ngspice_run.log]
    set handle [open [file join $out ngspice.log]]
    set log [read $handle]
    close $handle
    if {[regexp -line -nocase {^\s*(error|fatal).*$|timestep too small|no convergence|singular matrix} $log line]} {
        error "ngspice: [string trim $line]"
    }
    if {[string first "part tone" $log] < 0} { error "ngspice did not finish the tone, see [file join $out ngspice.log]" }
    puts "cpu_tone_s = [format %.1f $cpu]"

    # the model's record of that draw against the transistors'
    set status [catch {exec python3 [file join $root model model_figures.py] [file join $run model] \
                           --compare [file join $out tone.dat] --levels [file join $run levels.dat] 2>@1} result]
    puts $result
    if {$status} { error "the model and the transistors disagree, or the comparison failed" }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh model/model_draw.tcl YIELD_FOLDER OUT"
        exit 1
    }
    if {[catch {model_draw::main {*}$argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}

#!/usr/bin/env tclsh
# Decoder from RTL to GDS in the stock flow, then timing at each corner from the routed design

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
source [file join $flow_dir report.tcl]

proc fail {message} {
    puts stderr "Error: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set work [file join $root build flow]
set results [file join $work results sky130hd gyra_dec base]
set logs [file join $work logs sky130hd gyra_dec base]
set kit_lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

# Liberty of each corner, as the flow's own config gives it
set corners {}
set handle [open [file join $flow_dir config.mk]]
set config [read $handle]
close $handle
foreach corner {slow fast} {
    set key [string toupper $corner]_LIB_FILES
    if {![regexp -line "^export $key\\s*=\\s*\\\$\\(KIT_LIB\\)/(\\S+)\\s*\$" $config -> lib]} {
        fail "config.mk gives no single Liberty file in $key"
    }
    dict set corners $corner $lib
}

# stock flow from scratch
# abc hangs under a long TMPDIR, so it is pinned to /tmp.
file delete -force $work
file mkdir $work
set ::env(TMPDIR) /tmp
set ::env(NUM_CORES) [exec nproc]

# The stock flow is a make of its own, so it must not join the jobs of a make that started this bench.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain ::env($name) }
set log [file join $work flow.log]
if {[catch {
    exec make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$work >& $log
}]} {
    catch {puts stderr [exec tail -30 $log]}
    fail "the flow stopped, see $log"
}
foreach product {6_final.gds 6_final.odb 6_final.v 6_final.spef} {
    if {![file exists [file join $results $product]]} { fail "the flow wrote no $product" }
}

# routing
if {[catch {flow_report::route_violations [flow_report::read_file [file join $logs 5_2_route.log]]} violations]} {
    fail $violations
}

# timing, one corner loaded at a time
set figures [list route_violations $violations]
dict for {corner lib} $corners {
    set report [file join $work sta_$corner.rpt]
    set ::env(FLOW_LIB) [file join $kit_lib $lib]
    set ::env(FLOW_RESULTS) $results
    set ::env(FLOW_SDC) [file join $flow_dir gyra_dec.sdc]
    if {[catch {exec sta -no_init -no_splash -exit [file join $flow_dir sta.tcl] >& $report}]} {
        catch {puts stderr [exec tail -10 $report]}
        fail "OpenSTA failed at the $corner corner, see $report"
    }
    if {[catch {
        set text [flow_report::read_file $report]
        set slack [flow_report::worst_slack $text]
        set delays [flow_report::delay_figures [flow_report::output_delays $text]]
    } message]} {
        fail "$corner corner: $message"
    }
    lappend figures slack_${corner}_ns $slack
    foreach name {max min spread} {
        lappend figures clk_to_out_${name}_${corner}_ns [dict get $delays $name]
    }
}

# reports beside the bench's own log
if {[info exists ::env(SIGNOFF_DIR)] && [file isdirectory $::env(SIGNOFF_DIR)]} {
    foreach path [list $log {*}[glob -directory $work sta_*.rpt]] {
        file copy -force $path $::env(SIGNOFF_DIR)
    }
}

foreach {name value} $figures {
    puts [format "%s = %.4g" $name $value]
}

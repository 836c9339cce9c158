#!/usr/bin/env tclsh
# Post script of the GYRA benches: reads the tables a deck wrote into $SIGNOFF_DIR and prints figures.
# usage: post.tcl levels|inl|settle|zout [FOLDER]

source [file join [file dirname [info script]] measure.tcl]

set period 5e-9

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc main {bench folder} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    switch -- $bench {
        levels {
            set columns [measure::table [file join $folder levels.dat] {time vdiff clk}]
            set codes [measure::codes [file join $root build patterns levels.codes]]
            set levels [measure::sampled_levels $columns $codes $::period [setting SIGNOFF_VDDD]]
            puts "level_err_lsb = [format %.4f [measure::endpoint_error $levels]]"
            # per-sample errors for the plots
            set handle [open [file join $folder levels_errors.dat] w]
            puts $handle "code level_v endpoint_error_lsb"
            foreach pair $levels error [measure::endpoint_errors $levels] {
                puts $handle "[lindex $pair 0] [lindex $pair 1] [lindex $error 1]"
            }
            close $handle
            set lsb [measure::ideal_lsb [setting SIGNOFF_RNG]]
            puts "level_ideal_err_lsb = [format %.4f [measure::ideal_error $levels $lsb]]"
            puts "ramp_step_err_lsb = [format %.4f [measure::ramp_step_error $levels]]"
        }
        inl {
            lassign [measure::inl [measure::table [file join $folder inl.dat] {code vdiff}]] inl dnl
            puts "inl_lsb = [format %.5f $inl]"
            puts "dnl_lsb = [format %.5f $dnl]"
        }
        settle {
            set columns [measure::table [file join $folder settle.dat] {time vdiff clk vbn}]
            set codes [measure::codes [file join $root build patterns settle.codes]]
            lassign [measure::settling $columns $codes $::period [setting SIGNOFF_VDDD]] time move
            puts "settle_ns = [format %.4f [expr {$time * 1e9}]]"
            puts "vbn_peak_mv = [format %.4f [expr {$move * 1e3}]]"
        }
        zout {
            set columns [measure::table [file join $folder zout.dat] {frequency i_re_on i_im_on v_re_on v_im_on i_re_off i_im_off v_re_off v_im_off}]
            lassign [measure::zout $columns 100e6] on switched
            puts "zout_kohm = [format %.3f $on]"
            puts "zout_switched_kohm = [format %.3f $switched]"
        }
        default {
            error "unknown bench '$bench'"
        }
    }
}

set bench [lindex $argv 0]
set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : [setting SIGNOFF_DIR]}]
if {[catch {main $bench $folder} message]} {
    puts stderr "Error: $message"
    exit 1
}

#!/usr/bin/env tclsh
# Tests of the figures that the benches' post script computes, on inputs with known answers.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts measure.tcl]

set passed 0
set failed 0
set scratch [file join $root build tests]
file mkdir $scratch

proc check {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        puts "FAIL $name: $value"
        incr ::failed
    } elseif {abs($value - $expected) > $tolerance} {
        puts "FAIL $name: got $value, expected $expected"
        incr ::failed
    } else {
        puts "ok   $name"
        incr ::passed
    }
}

proc refuses {name script pattern} {
    if {![catch {uplevel 1 $script} value]} {
        puts "FAIL $name: gave $value instead of an error"
        incr ::failed
    } elseif {![string match -nocase $pattern $value]} {
        puts "FAIL $name: error '$value' does not match '$pattern'"
        incr ::failed
    } else {
        puts "ok   $name"
        incr ::passed
    }
}

proc write_table {path names rows} {
    set handle [open $path w]
    puts $handle [join $names "  "]
    foreach row $rows { puts $handle [join [lmap value $row {format %.9e $value}] "  "] }
    close $handle
    return $path
}

# a clock that falls at 7.5 ns + k 5 ns, and a differential output that takes level k after fall k
# The output is flat over each period, so the sample at 90 % reads exactly the level given.
proc clocked_table {path levels {step 0.25e-9}} {
    set rows {}
    set count [llength $levels]
    set stop [expr {7.5e-9 + $count * 5e-9}]
    for {set t 0.0} {$t <= $stop + 1e-15} {set t [expr {$t + $step}]} {
        set phase [expr {fmod($t, 5e-9)}]
        set clk [expr {$t >= 5e-9 && $phase < 2.5e-9 - 1e-15 ? 1.8 : 0.0}]
        set index [expr {int(floor(($t - 7.5e-9) / 5e-9 + 1e-9))}]
        set level [expr {$index < 0 ? [lindex $levels 0] : [lindex $levels [expr {min($index, $count - 1)}]]}]
        lappend rows [list $t $level $clk]
    }
    return [write_table $path {time vdiff clk} $rows]
}

set lsb 1.569e-3

# levels: endpoint line
foreach {order errors} {first {100 0.3 200 -0.45} last {100 -0.45 200 0.3}} {
    set codes {0 255 100 200 255 0}
    set levels [lmap code $codes {
        set extra [expr {[dict exists $errors $code] ? [dict get $errors $code] : 0.0}]
        expr {0.01 + ($code + $extra) * $lsb}
    }]
    set path [clocked_table [file join $scratch levels_$order.dat] $levels]
    check "endpoint error, worst $order" {
        measure::endpoint_error [measure::sampled_levels [measure::table $path {time vdiff clk}] $codes 5e-9 1.8]
    } 0.45 0.002
}

# levels: ideal line of each range, 0.2 LSB offset and one code 0.5 LSB off
set codes {0 255 64 191}
foreach rng {1 0} {
    set step [measure::ideal_lsb $rng]
    set levels [lmap code $codes {expr {($code - 127.5 + 0.2 + ($code == 191 ? 0.5 : 0.0)) * $step}}]
    set path [clocked_table [file join $scratch levels_ideal_$rng.dat] $levels]
    set sampled [measure::sampled_levels [measure::table $path {time vdiff clk}] $codes 5e-9 1.8]
    check "ideal error, rng $rng" {measure::ideal_error $sampled $step} 0.7 0.002
}
check "ideal LSB, 4 mA" {measure::ideal_lsb 1} 1.5686e-3 1e-7
check "ideal LSB, 1 mA" {measure::ideal_lsb 0} 0.39216e-3 1e-8
refuses "ideal LSB of an unknown range" {measure::ideal_lsb 2} "*neither*"
check "ideal LSB, 4 mA written as 1.0" {measure::ideal_lsb 1.0} 1.5686e-3 1e-7
refuses "ideal LSB of a garbled range" {measure::ideal_lsb one} "*neither*"

# ramp steps: one step 0.3 LSB high and one 0.45 LSB low, in both orders
foreach {order jumps} {first {100 0.3 200 -0.45} last {100 -0.45 200 0.3}} {
    set codes {0 255 0}
    for {set code 0} {$code < 256} {incr code} { lappend codes $code }
    set levels {}
    foreach code $codes {
        set offset 0.0
        dict for {from size} $jumps { if {$code >= $from} { set offset [expr {$offset + $size}] } }
        lappend levels [list $code [expr {-0.2 + ($code + $offset) * $lsb}]]
    }
    check "ramp step error, worst $order" {measure::ramp_step_error $levels} [expr {1.0 - 0.55 / (1.0 - 0.15 / 255)}] 1e-6
}
refuses "ramp step error without a ramp" {measure::ramp_step_error {{0 0.0} {255 0.4} {1 0.0016}}} "*no ramp*"

# INL and DNL of a static sweep
foreach {order bumps} {first {100 0.4 200 -0.6} last {100 -0.6 200 0.4}} {
    set rows {}
    for {set code 0} {$code < 256} {incr code} {
        set extra [expr {[dict exists $bumps $code] ? [dict get $bumps $code] : 0.0}]
        lappend rows [list $code $code [expr {-0.2 + ($code + $extra) * $lsb}]]
    }
    set path [write_table [file join $scratch inl_$order.dat] {v-sweep code vdiff} $rows]
    check "INL, worst $order" {lindex [measure::inl [measure::table $path {code vdiff}]] 0} 0.6 1e-6
    check "DNL, worst $order" {lindex [measure::inl [measure::table $path {code vdiff}]] 1} 0.6 1e-6
}
set path [write_table [file join $scratch inl_short.dat] {v-sweep code vdiff} {{0 0 0.0} {1 1 0.001}}]
refuses "INL of a cut sweep" {measure::inl [measure::table $path {code vdiff}]} "*not 256*"

# settling: exponential steps with known time constants
# Half an LSB of a full-scale step is reached after tau ln(510).
foreach {order taus} {first {0.3e-9 0.2e-9} last {0.2e-9 0.3e-9}} {
    set codes {0 0 255 255 255 0 0 0}
    set full [expr {255 * $lsb}]
    set rows {}
    set step 2e-12
    for {set t 0.0} {$t <= 7.5e-9 + 8 * 5e-9} {set t [expr {$t + $step}]} {
        set phase [expr {fmod($t, 5e-9)}]
        set clk [expr {$t >= 5e-9 && $phase < 2.5e-9 - 1e-15 ? 1.8 : 0.0}]
        # edge 2 (17.5 ns) steps up, edge 5 (32.5 ns) steps down
        if {$t < 17.5e-9} {
            set v 0.0
        } elseif {$t < 32.5e-9} {
            set v [expr {$full * (1 - exp(-($t - 17.5e-9) / [lindex $taus 0]))}]
        } else {
            set v [expr {$full * exp(-($t - 32.5e-9) / [lindex $taus 1])}]
        }
        set vbn [expr {0.7 + ($t > 20e-9 && $t < 21e-9 ? 0.1e-3 : 0.0)}]
        lappend rows [list $t $v $clk $vbn]
    }
    set path [write_table [file join $scratch settle_$order.dat] {time vdiff clk vbn} $rows]
    set columns [measure::table $path {time vdiff clk vbn}]
    check "settling, slower step $order" {lindex [measure::settling $columns $codes 5e-9 1.8] 0} [expr {0.3e-9 * log(510)}] 5e-12
    check "VBN move, $order" {lindex [measure::settling $columns $codes 5e-9 1.8] 1} 0.1e-3 1e-9
}

# settling read between coarse time points: the band's edge lies between two points 50 ps apart
# Each clock fall gets a point 1 ps before it, so that the edges themselves are sharp.
set times {0 5e-9 7.499e-9 7.5e-9 10e-9 12.499e-9 12.5e-9 15e-9 17.499e-9 17.5e-9}
for {set j 1} {17.5e-9 + $j * 50e-12 <= 47.5e-9 + 1e-15} {incr j} { lappend times [expr {17.5e-9 + $j * 50e-12}] }
foreach fall {22.5e-9 27.5e-9 32.5e-9 37.5e-9 42.5e-9 47.5e-9} { lappend times [expr {$fall - 1e-12}] }
set rows {}
foreach t [lsort -real $times] {
    set clk [expr {$t >= 5e-9 && fmod($t, 5e-9) < 2.4995e-9 ? 1.8 : 0.0}]
    if {$t <= 17.5e-9} {
        set v 0.0
    } elseif {$t < 32.5e-9} {
        set v [expr {$full * (1 - exp(-($t - 17.5e-9) / 0.3e-9))}]
    } else {
        set v [expr {$full * exp(-($t - 32.5e-9) / 0.3e-9)}]
    }
    lappend rows [list $t $v $clk 0.7]
}
set path [write_table [file join $scratch settle_coarse.dat] {time vdiff clk vbn} $rows]
check "settling between coarse points" {lindex [measure::settling [measure::table $path {time vdiff clk vbn}] $codes 5e-9 1.8] 0} [expr {0.3e-9 * log(510)}] 2e-12
refuses "settling with fewer edges than codes" {measure::settling $columns [lrepeat 20 0] 5e-9 1.8} "*conversion edges*"

# output impedance: an RC of known value in place of the core, run in ngspice
set folder [file join $scratch zout_rc]
file delete -force $folder
file mkdir $folder
if {[catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b '[file join $here cases zout_rc.sp]'" > [file join $folder ngspice.log]} message]} {
    puts "FAIL zout RC case: ngspice: $message"
    incr failed
} else {
    set columns [measure::table [file join $folder zout.dat]]
    check "zout of the RC case" {lindex [measure::zout $columns 100e6] 0} 235.765 0.01
    check "switched zout of the RC case" {lindex [measure::zout $columns 100e6] 1} 459.001 0.01
    refuses "zout at a frequency that was not run" {measure::zout $columns 95e6} "*no point*"
}

# inputs that must be refused
refuses "missing table" {measure::table [file join $here cases no_such.dat]} "*no table*"
refuses "garbled number" {measure::table [file join $here cases garbled.dat]} "*not a number*"
refuses "short row" {measure::table [file join $here cases short_row.dat]} "*values for*"
refuses "header only" {measure::table [file join $here cases header_only.dat]} "*no data*"
refuses "missing column" {measure::table [file join $here cases short_row.dat] {time vbn}} "*values for*"
refuses "code out of range" {measure::codes [file join $here cases bad.codes]} "*not a code*"
set path [clocked_table [file join $scratch levels_noend.dat] {0.0 0.1}]
refuses "endpoint line without code 255" {
    measure::endpoint_error [measure::sampled_levels [measure::table $path {time vdiff clk}] {0 100} 5e-9 1.8]
} "*code 255*"

# the post script itself fails when its folder holds no table
set status [catch {exec tclsh [file join $root scripts post.tcl] inl [file join $scratch empty_folder] 2>@1} output]
if {$status && [string match "*Error:*" $output]} {
    puts "ok   post script fails on a missing table"
    incr passed
} else {
    puts "FAIL post script on a missing table: $output"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

# Figures that the GYRA benches compute from ngspice's wrdata tables.
# Every procedure raises an error on a missing, short or garbled input, so a bench never prints a
# figure that it did not measure.

namespace eval measure {}

# table reading
# A table is the file that `wrdata` writes with wr_singlescale and wr_vecnames: a header of names,
# then one row of numbers per point. Returns a dict of column name to list of values.
proc measure::table {path {wanted {}}} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 2} {
        error "$path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path line $row has [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $columns $name]} {
            error "$path has no column $name (it has: [join $names {, }])"
        }
    }
    return $columns
}

proc measure::codes {path} {
    if {![file readable $path]} {
        error "no code list $path"
    }
    set handle [open $path]
    set codes [regexp -all -inline {\S+} [read $handle]]
    close $handle
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "$path: '$code' is not a code from 0 to 255"
        }
    }
    if {![llength $codes]} {
        error "$path holds no codes"
    }
    return $codes
}

# linear interpolation of y(x) at x0, with x ascending
proc measure::at {xs ys x0} {
    set n [llength $xs]
    if {$x0 < [lindex $xs 0] || $x0 > [lindex $xs end]} {
        error "time [format %.4g $x0] lies outside the run"
    }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x0} { set low $middle } else { set high $middle }
    }
    set x1 [lindex $xs $low]
    set x2 [lindex $xs $high]
    set y1 [lindex $ys $low]
    set y2 [lindex $ys $high]
    if {$x2 == $x1} { return $y1 }
    return [expr {$y1 + ($y2 - $y1) * ($x0 - $x1) / ($x2 - $x1)}]
}

# falling crossings of a level, interpolated
proc measure::falls {xs ys level} {
    set found {}
    set previous_x [lindex $xs 0]
    set previous_y [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        if {$previous_y > $level && $y <= $level} {
            lappend found [expr {$previous_x + ($x - $previous_x) * ($previous_y - $level) / ($previous_y - $y)}]
        }
        set previous_x $x
        set previous_y $y
    }
    return $found
}

proc measure::mean {values} {
    if {![llength $values]} { error "mean of nothing" }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
}

# the largest magnitude, so that a worst case is found whatever its sign or place
proc measure::worst {values} {
    if {![llength $values]} { error "worst of nothing" }
    set result 0.0
    foreach value $values {
        if {abs($value) > $result} { set result [expr {abs($value)}] }
    }
    return $result
}

# levels sampled at 90 % of each period after the conversion edge (CLK falling)
# Falling edge k of the CLK pin converts code k of the list. Returns a list of {code level}.
proc measure::sampled_levels {columns codes period vddd} {
    set times [dict get $columns time]
    set falls [measure::falls $times [dict get $columns clk] [expr {$vddd / 2.0}]]
    if {[llength $falls] < [llength $codes]} {
        error "the run has [llength $falls] conversion edges for [llength $codes] codes"
    }
    set levels {}
    foreach code $codes edge [lrange $falls 0 [expr {[llength $codes] - 1}]] {
        lappend levels [list $code [measure::at $times [dict get $columns vdiff] [expr {$edge + 0.9 * $period}]]]
    }
    return $levels
}

# mean level of each code
proc measure::by_code {levels} {
    set sums [dict create]
    foreach pair $levels {
        lassign $pair code level
        dict lappend sums $code $level
    }
    set result [dict create]
    dict for {code values} $sums { dict set result $code [measure::mean $values] }
    return $result
}

# error of every sample against the endpoint line through the mean levels of codes 0 and 255,
# in LSB, as a list of {code error}
proc measure::endpoint_errors {levels} {
    set means [measure::by_code $levels]
    foreach end {0 255} {
        if {![dict exists $means $end]} { error "no level for code $end, so there is no endpoint line" }
    }
    set zero [dict get $means 0]
    set lsb [expr {([dict get $means 255] - $zero) / 255.0}]
    if {$lsb <= 0} { error "the full-scale level is not above the zero level" }
    set errors {}
    foreach pair $levels {
        lassign $pair code level
        lappend errors [list $code [expr {($level - $zero - $code * $lsb) / $lsb}]]
    }
    return $errors
}

proc measure::endpoint_error {levels} {
    return [measure::worst [lmap pair [measure::endpoint_errors $levels] {lindex $pair 1}]]
}

# worst error against the fixed ideal line of the range: lsb volts per code, zero at code 127.5
proc measure::ideal_error {levels lsb} {
    set errors {}
    foreach pair $levels {
        lassign $pair code level
        lappend errors [expr {($level - ($code - 127.5) * $lsb) / $lsb}]
    }
    return [measure::worst $errors]
}

# one LSB of the differential output: 100 ohm (50 per side, both sides moving) times I_FS/255
# signoff passes the range as 1 or as 1.0, depending on where it was set
proc measure::ideal_lsb {rng} {
    if {[string is double -strict $rng] && $rng == 0} { return [expr {100.0 * 1e-3 / 255}] }
    if {[string is double -strict $rng] && $rng == 1} { return [expr {100.0 * 4e-3 / 255}] }
    error "rng '$rng' is neither 0 nor 1"
}

# steps of the code ramp inside a dynamic run
# The ramp is the first stretch of sampled levels that runs through codes 0 to 255 one by one. Each
# step is compared with the ramp's mean step, and the worst difference is returned in mean steps.
# A settled DAC without mismatch gives equal steps, so this catches a level that wanders with time.
proc measure::ramp_step_error {levels} {
    set codes [lmap pair $levels {lindex $pair 0}]
    set start -1
    for {set k 0} {$k + 255 < [llength $codes]} {incr k} {
        if {[lindex $codes $k] != 0} continue
        set whole 1
        for {set code 1} {$code < 256} {incr code} {
            if {[lindex $codes [expr {$k + $code}]] != $code} { set whole 0; break }
        }
        if {$whole} { set start $k; break }
    }
    if {$start < 0} { error "the run holds no ramp through codes 0 to 255" }
    set ramp [lmap pair [lrange $levels $start [expr {$start + 255}]] {lindex $pair 1}]
    set mean [expr {([lindex $ramp end] - [lindex $ramp 0]) / 255.0}]
    if {$mean <= 0} { error "the ramp does not rise" }
    set errors {}
    foreach low [lrange $ramp 0 end-1] high [lrange $ramp 1 end] {
        lappend errors [expr {($high - $low) / $mean - 1.0}]
    }
    return [measure::worst $errors]
}

# endpoint INL and DNL of a static sweep, with code as a column
proc measure::inl {columns} {
    set codes [dict get $columns code]
    set levels [dict get $columns vdiff]
    if {[llength $codes] != 256} {
        error "the sweep has [llength $codes] codes, not 256"
    }
    foreach code $codes expected [lsort -integer [lmap code $codes {expr {round($code)}}]] {
        if {abs($code - $expected) > 1e-6} { error "the sweep's codes are not 0 to 255 in order" }
    }
    set zero [lindex $levels 0]
    set lsb [expr {([lindex $levels end] - $zero) / 255.0}]
    if {$lsb <= 0} { error "the full-scale level is not above the zero level" }
    set inl {}
    set dnl {}
    set previous $zero
    foreach code $codes level $levels {
        lappend inl [expr {($level - $zero - round($code) * $lsb) / $lsb}]
        if {$code > 0} { lappend dnl [expr {($level - $previous) / $lsb - 1.0}] }
        set previous $level
    }
    return [list [measure::worst $inl] [measure::worst $dnl]]
}

# full-scale step settling
# For every conversion edge whose code differs from the last, the time from that edge until the
# output stays within half an LSB of the level at the end of the hold. Returns the worst time and
# the worst move of the probe column (VBN) from its value at the edge, over the hold.
proc measure::settling {columns codes period vddd} {
    set times [dict get $columns time]
    set vdiff [dict get $columns vdiff]
    set probe [dict get $columns vbn]
    set falls [measure::falls $times [dict get $columns clk] [expr {$vddd / 2.0}]]
    if {[llength $falls] < [llength $codes]} {
        error "the run has [llength $falls] conversion edges for [llength $codes] codes"
    }
    set levels [measure::by_code [measure::sampled_levels $columns $codes $period $vddd]]
    foreach end {0 255} {
        if {![dict exists $levels $end]} { error "the pattern never holds code $end" }
    }
    set band [expr {0.5 * ([dict get $levels 255] - [dict get $levels 0]) / 255.0}]
    set worst_time {}
    set worst_move 0.0
    set count [llength $codes]
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $codes $k] == [lindex $codes [expr {$k - 1}]]} continue
        set hold $k
        while {$hold + 1 < $count && [lindex $codes [expr {$hold + 1}]] == [lindex $codes $k]} { incr hold }
        set start [lindex $falls $k]
        set stop [expr {[lindex $falls $hold] + 0.9 * $period}]
        set final [measure::at $times $vdiff $stop]
        set base [measure::at $times $probe $start]
        set last $start
        set outside {}
        foreach t $times v $vdiff p $probe {
            if {$t < $start} continue
            if {$t > $stop} break
            set error [expr {abs($v - $final)}]
            if {$error > $band} {
                set last $t
                set outside [list $t $error]
            } elseif {[llength $outside]} {
                # band edge between the last point outside and this one, so that the figure does not
                # move with the time step
                lassign $outside t_out e_out
                set last [expr {$t_out + ($t - $t_out) * ($e_out - $band) / ($e_out - $error)}]
                set outside {}
            }
            if {abs($p - $base) > $worst_move} { set worst_move [expr {abs($p - $base)}] }
        }
        lappend worst_time [expr {$last - $start}]
    }
    if {![llength $worst_time]} { error "the pattern has no step" }
    return [list [measure::worst $worst_time] $worst_move]
}

# output impedance at one frequency from the current of the series source and the pin voltage
# The figure scales a whole-core admittance to one of the 15 unary cells.
proc measure::zout {columns frequency} {
    set index -1
    set k 0
    foreach f [dict get $columns frequency] {
        if {abs($f - $frequency) <= 1e-6 * $frequency} { set index $k }
        incr k
    }
    if {$index < 0} { error "no point at [format %g $frequency] Hz" }
    set admittance {}
    foreach state {on off} {
        set current [list [lindex [dict get $columns i_re_$state] $index] [lindex [dict get $columns i_im_$state] $index]]
        set voltage [list [lindex [dict get $columns v_re_$state] $index] [lindex [dict get $columns v_im_$state] $index]]
        lassign $voltage vr vi
        set magnitude [expr {$vr * $vr + $vi * $vi}]
        if {$magnitude == 0} { error "V(IOUTP) is zero in the $state state" }
        lassign $current ir ii
        # Y = I/V for complex I and V
        lappend admittance [list [expr {($ir * $vr + $ii * $vi) / $magnitude}] [expr {($ii * $vr - $ir * $vi) / $magnitude}]]
    }
    lassign $admittance on off
    set y_on [expr {hypot([lindex $on 0], [lindex $on 1])}]
    set y_switched [expr {hypot([lindex $on 0] - [lindex $off 0], [lindex $on 1] - [lindex $off 1])}]
    if {$y_on == 0 || $y_switched == 0} { error "an admittance is zero" }
    return [list [expr {15.0 / $y_on / 1e3}] [expr {15.0 / $y_switched / 1e3}]]
}

#!/usr/bin/env tclsh
# Model bench: block runs of one mismatch draw in one ngspice session, then the real-number model.

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

namespace eval model_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # cell k: 0 to 3 are the binary cells B0 to B3, 4 to 18 the unary cells on t[k-4]
    variable weights {1 2 4 8 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16}

    # The AC runs take one cell of each measured type, each alone against code 0. Its selector value
    # in the deck is the cell number, and -1 is code 0.
    variable types {u 4 b8 3 b4 2}

    # B1 and B2 get neither an AC run nor transient edges, which saves a third of the transient and
    # two operating points. The model takes them as plain steps at B4's delay, with no switched
    # admittance and no wave. Their own runs at tt gave C_SW below 0.25 fF and delays within 18 ps of
    # B4's. On the same run the cut moved sfdr_tone_db by -0.75 dB in the 1 mA range (their waves
    # carried +0.25 and +0.4 fC per on/off pair), by less than 0.2 dB in the 4 mA range, and
    # model_err_lsb by 0.0004 LSB.
    variable small_types {b2 b1}

    variable frequency 95e6
    variable rload 50.0
    variable cload 2e-12
    variable model_step 2e-12
    variable wave_step 5e-12
    variable wave_length 2.5e-9
    variable period 5e-9
    variable first_clock 0.4e-9

    # codes of the transient, one conversion edge each
    # Every edge moves exactly one cell, so each cell type is seen rising and falling on its own.
    # The run stays near mid-scale because a switching cell kicks VBN and VBC, which moves the current
    # of every cell that is on. Near code 0 that whole kick lands on IOUTN and would be booked as the
    # switching cell's own charge on that side, in both directions, so the model would add it up.
    variable start_code 112
    variable edge_codes {128 136 140 136 128 112}

    # Two more edges flip every unary cell, t7 to t14 on and t0 to t6 off, then back. Each unary
    # driver crosses SP/SN once in each direction there, which gives its cell its own rise and fall
    # delay, and the output gives the summed on/off charge of all 15 unary cells as a check.
    variable skew_cells {11 12 13 14 15 16 17 18}
}

proc model_bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc model_bench::number {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$name '$value' is not a number"
    }
    return $value
}

proc model_bench::codes32 {} {
    set codes {}
    for {set k 0} {$k < 32} {incr k} { lappend codes [expr {int(floor(255.0 * $k / 31 + 0.5))}] }
    return $codes
}

# which cells are on at a code
proc model_bench::cells_on {code} {
    set on {}
    for {set bit 0} {$bit < 4} {incr bit} {
        if {($code >> $bit) & 1} { lappend on $bit }
    }
    for {set k 0} {$k < $code / 16} {incr k} { lappend on [expr {$k + 4}] }
    return $on
}

proc model_bench::cell_type {cell} {
    return [expr {$cell < 4 ? [lindex {b1 b2 b4 b8} $cell] : "u"}]
}

proc model_bench::din_node {cell} {
    return [expr {$cell < 4 ? "b$cell" : "t[expr {$cell - 4}]"}]
}

# cells on after each edge of the transient, the code edges first
proc model_bench::edge_sets {} {
    variable start_code
    variable edge_codes
    variable skew_cells
    set sets [lmap code $edge_codes {cells_on $code}]
    lappend sets $skew_cells [cells_on $start_code]
    return $sets
}

# deck pieces
# Each DIN is a DC term from the selector, for the sweep and the AC runs, plus its own PWL source,
# which is zero at DC and carries the transient's edges with 100 ps ramps.
proc model_bench::din_include {tdec} {
    variable start_code
    return [din_lines $tdec $start_code [edge_sets]]
}

# DIN sources for a start code and the cell sets after each edge
proc model_bench::din_lines {tdec start_code sets} {
    variable period
    variable first_clock
    set lines {}
    for {set cell 0} {$cell < 19} {incr cell} {
        set node [din_node $cell]
        if {$cell < 4} {
            set code_term "(floor(v(code)/[expr {1 << $cell}] + 0.01) - 2*floor(v(code)/[expr {2 << $cell}] + 0.01))"
        } else {
            set code_term "(floor(v(code)/16 + 0.01) > [expr {$cell - 4}] ? 1 : 0)"
        }
        lappend lines "b$node $node 0 v = {vddd} * min(1, (abs(v(select) - $cell) < 0.5 ? 1 : 0) + $code_term) + v(edge_$node)"

        set level [expr {[lsearch -exact [cells_on $start_code] $cell] >= 0 ? 1 : 0}]
        set points [list 0 [expr {$level ? "{vddd}" : 0}]]
        set count 0
        foreach on $sets {
            set next [expr {[lsearch -exact $on $cell] >= 0 ? 1 : 0}]
            if {$next != $level} {
                set start [expr {$first_clock + $count * $period + 50e-12 + $tdec * 1e-9}]
                lappend points [format %.6e $start] [expr {$level ? "{vddd}" : 0}]
                lappend points [format %.6e [expr {$start + 100e-12}]] [expr {$next ? "{vddd}" : 0}]
                set level $next
            }
            incr count
        }
        lappend lines "vedge_$node edge_$node 0 dc 0 pwl([join $points { }])"
    }
    return [join $lines "\n"]
}

proc model_bench::write_deck {folder} {
    variable root
    variable types
    variable edge_codes
    variable period
    variable first_clock
    variable wave_length

    # the top cell without its include, because the netlist holds the core
    set handle [open [file join $root spice gyra.spice]]
    set top [regsub -all -line {^\.include.*$} [read $handle] {* (core from the netlist)}]
    close $handle
    set handle [open [file join $folder gyra_top.spice] w]
    puts -nonewline $handle $top
    close $handle

    set handle [open [file join $folder din.inc] w]
    puts $handle "* decoder outputs: DC selector terms and transient edges"
    puts $handle [din_include [setting SIGNOFF_TDEC]]
    close $handle

    set stop [expr {$first_clock + 2.5e-9 + ([llength [edge_sets]] - 1) * $period + $wave_length + 0.5e-9}]
    set gates {}
    set table {}
    set names clk
    for {set cell 4} {$cell < 19} {incr cell} {
        lappend gates "v(xdut.sp$cell)" "v(xdut.sn$cell)"
        lappend table "let gate$cell = v(xdut.sp$cell) - v(xdut.sn$cell)"
        lappend names gate$cell
    }
    lappend table "wrdata gates.dat $names"
    set table [join $table "\n"]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set handle [open [file join $root model model_bench.sp]]
    set deck [string map [list \
        @HEADER@ [setting SIGNOFF_HEADER] \
        @NETLIST@ [setting SIGNOFF_NETLIST] \
        @CELLS_HD@ [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] \
        @TOP@ [file join $folder gyra_top.spice] \
        @ROOT@ $root \
        @TCLK0@ [format %.4e $first_clock] \
        @TSTOP@ [format %.4e $stop] \
        @TMAX@ 200p \
        @AC_SELECTIONS@ [concat -1 [dict values $types]] \
        @GATES@ [join $gates " "] \
        @GATE_TABLE@ $table] [read $handle]]
    close $handle
    set handle [open [file join $folder model.sp] w]
    puts -nonewline $handle $deck
    close $handle

    # signoff's own settings, because ngspice reads .spiceinit from the folder it runs in
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $handle
}

# ngspice log
# Returns a dict of part name to the CPU seconds that ngspice reports for it.
proc model_bench::check_log {path} {
    if {![file readable $path]} { error "no ngspice log $path" }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set times [dict create]
    set part ""
    foreach line $lines {
        if {[regexp -nocase {^\s*(error|fatal)|timestep too small|simulation interrupted|no convergence|singular matrix} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[regexp {^part (\w+)} $line -> name]} {
            set part $name
        } elseif {$part ne "" && [regexp {elapsed time since last call \(seconds\) = ([-0-9.eE+]+)} $line -> seconds]} {
            dict set times $part $seconds
            set part ""
        }
    }
    foreach name {dc ac tran} {
        if {![dict exists $times $name]} { error "ngspice did not finish its $name part" }
    }
    return $times
}

# DC sweep
# Rows 0 to 18 steer cell k alone, rows 19 to 50 hold the 32 codes. Returns the 19 cell currents
# (IOUTP's current less its current at code 0) and the list of {code vdiff}.
proc model_bench::dc_results {columns} {
    set select [dict get $columns select]
    if {[llength $select] != 51} {
        error "the DC sweep has [llength $select] points, not 51"
    }
    for {set index 0} {$index < 51} {incr index} {
        if {abs([lindex $select $index] - $index) > 1e-6} { error "the DC sweep's steps are not 0 to 50 in order" }
    }
    set codes [codes32]
    foreach value [lrange [dict get $columns code] 19 end] code $codes {
        if {abs($value - $code) > 1e-6} { error "DC point of code $code holds code $value" }
    }
    set ip [dict get $columns ip]
    set zero [lindex $ip 19]
    set currents [lmap value [lrange $ip 0 18] {expr {$value - $zero}}]
    for {set cell 0} {$cell < 19} {incr cell} {
        if {[lindex $currents $cell] <= 0} {
            error "cell $cell steers no current to IOUTP ([format %.4g [lindex $currents $cell]] A)"
        }
    }
    set levels {}
    foreach code $codes vp [lrange [dict get $columns vp] 19 end] vn [lrange [dict get $columns vn] 19 end] {
        lappend levels [list $code [expr {$vn - $vp}]]
    }
    return [list $currents $levels]
}

# complex admittance I/V from one AC table row
proc model_bench::admittance {ir ii vr vi} {
    set magnitude [expr {$vr * $vr + $vi * $vi}]
    if {$magnitude == 0} { error "V(IOUTP) is zero" }
    return [list [expr {($ir * $vr + $ii * $vi) / $magnitude}] [expr {($ii * $vr - $ir * $vi) / $magnitude}]]
}

proc model_bench::ac_admittance {columns frequency} {
    foreach name {frequency yi_re yi_im yv_re yv_im} {
        if {![dict exists $columns $name] || [llength [dict get $columns $name]] != 1} {
            error "the AC table needs one row with $name"
        }
    }
    set run [lindex [dict get $columns frequency] 0]
    if {abs($run - $frequency) > 1e-6 * $frequency} {
        error "the AC run is at [format %g $run] Hz, not [format %g $frequency] Hz"
    }
    return [admittance {*}[lmap name {yi_re yi_im yv_re yv_im} {lindex [dict get $columns $name] 0}]]
}

# cell admittances from the core's IOUTP admittance at code 0 and with one cell of each type on
# Port runs give only the code-0 total and each cell's change, and any split of that total over the
# 19 off cells gives the same admittance at both outputs for every code. A cell whose change is
# negative first gets enough to keep its on values positive, then the rest is shared equally, and
# cout is zero. The model takes no negative value, so where the negative changes outweigh the
# total (the real part in the 1 mA range) the off values hold more than the total, and the excess
# is returned for the log. Takes a dict of type to {Y_on count} and returns a dict of type to
# {G_ON C_ON G_OFF C_OFF C_SW}, then the excess conductance and capacitance at code 0.
proc model_bench::cell_admittances {zero changes frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    lassign $zero zero_re zero_im
    set zero_c [expr {$zero_im / $omega}]
    set cells 0
    set g_reserved 0.0
    set c_reserved 0.0
    dict for {type pair} $changes {
        lassign $pair on count
        set g_change [expr {[lindex $on 0] - $zero_re}]
        set c_change [expr {([lindex $on 1] - $zero_im) / $omega}]
        dict set deltas $type [list $g_change $c_change]
        set g_reserved [expr {$g_reserved + $count * max(0.0, -$g_change)}]
        set c_reserved [expr {$c_reserved + $count * max(0.0, -$c_change)}]
        incr cells $count
    }
    if {$cells != 19} { error "the cell types hold $cells cells, not 19" }
    if {$zero_re < 0 || $zero_c < 0} { error "the core's admittance at code 0 is not passive" }
    set g_share [expr {max(0.0, ($zero_re - $g_reserved) / 19.0)}]
    set c_share [expr {max(0.0, ($zero_c - $c_reserved) / 19.0)}]
    set result [dict create]
    dict for {type delta} $deltas {
        lassign $delta g_change c_change
        set g_off [expr {$g_share + max(0.0, -$g_change)}]
        set c_off [expr {$c_share + max(0.0, -$c_change)}]
        dict set result $type [list [expr {$g_off + $g_change}] [expr {$c_off + $c_change}] $g_off $c_off $c_change]
    }
    return [list $result [expr {max(0.0, $g_reserved - $zero_re)}] [expr {max(0.0, $c_reserved - $zero_c)}]]
}

# rising crossings of a level, interpolated
proc model_bench::rises {xs ys level} {
    return [measure::falls $xs [lmap y $ys {expr {-$y}}] [expr {-$level}]]
}

# one output current on an even grid from start, corrected by the current that the core's own
# capacitance draws as the output moves, so that only the cells' current is left
proc model_bench::cell_current {times currents voltages capacitance start count step} {
    set grid {}
    set current {}
    set voltage {}
    for {set j 0} {$j <= $count} {incr j} {
        set t [expr {$start + $j * $step}]
        lappend grid $t
        lappend current [measure::at $times $currents $t]
        lappend voltage [measure::at $times $voltages $t]
    }
    set result {}
    for {set j 0} {$j <= $count} {incr j} {
        set low [expr {max($j - 1, 0)}]
        set high [expr {min($j + 1, $count)}]
        set slope [expr {([lindex $voltage $high] - [lindex $voltage $low]) / (($high - $low) * $step)}]
        lappend result [expr {[lindex $current $j] - $capacitance * $slope}]
    }
    return $result
}

# delay of a step on an even grid: the last crossing of its midpoint in the step's direction,
# in seconds from the grid's start
proc model_bench::step_delay {samples step height} {
    set count [llength $samples]
    set base [lindex $samples 0]
    set middle [expr {$base + $height / 2.0}]
    set grid {}
    for {set j 0} {$j < $count} {incr j} { lappend grid [expr {$j * $step}] }
    set crossings [expr {$height > 0 ? [rises $grid $samples $middle] : [measure::falls $grid $samples $middle]}]
    if {![llength $crossings]} {
        error "the output current never crosses the middle of its step"
    }
    return [lindex $crossings end]
}

# samples less the base value and an ideal step of the given height at the delay
# The step takes the sample nearest the delay part way, so that the samples' trapezoid holds exactly
# the step's charge wherever the delay falls between them. A whole-sample step would move up to half
# a sample of charge (0.16 fC for a unary cell at 1 mA and 5 ps) between the wave and the step.
proc model_bench::step_residue {samples step height delay} {
    set base [lindex $samples 0]
    set result {}
    set j 0
    foreach value $samples {
        set share [expr {min(1.0, max(0.0, ($j * $step - $delay) / $step + 0.5))}]
        lappend result [expr {$value - $base - $share * $height}]
        incr j
    }
    return $result
}

# delay of the step that carries the same charge as the differential current (p - n)/2 of one edge,
# in seconds from the grid's start
proc model_bench::charge_delay {p n step height} {
    if {[llength $p] != [llength $n] || [llength $p] < 2} { error "a charge delay needs two waves of one length" }
    set base [expr {([lindex $p 0] - [lindex $n 0]) / 2.0}]
    set charge 0.0
    set previous 0.0
    foreach value_p [lrange $p 1 end] value_n [lrange $n 1 end] {
        set value [expr {($value_p - $value_n) / 2.0 - $base}]
        set charge [expr {$charge + ($previous + $value) * $step / 2.0}]
        set previous $value
    }
    set length [expr {([llength $p] - 1) * $step}]
    set delay [expr {$length - $charge / $height}]
    if {$delay <= 0 || $delay >= $length} {
        error "the edge's charge puts its step at [format %.4g $delay] s, outside its wave"
    }
    return $delay
}

# transient: per edge the cell type and direction, its delays and its waves on both sides
# The core's capacitance on each side follows the code before the edge: c_zero at code 0 on IOUTP,
# plus the C_SW of every cell steered to that side.
proc model_bench::transient_results {columns vddd currents c_zero c_switch} {
    variable start_code
    variable edge_codes
    variable wave_step
    variable wave_length
    set times [dict get $columns time]
    set edges [measure::falls $times [dict get $columns clk] [expr {$vddd / 2.0}]]
    if {[llength $edges] < [llength $edge_codes]} {
        error "the transient has [llength $edges] conversion edges for [llength $edge_codes] codes"
    }
    set count [expr {int(round($wave_length / $wave_step))}]
    set results [dict create]
    set previous $start_code
    foreach code $edge_codes edge [lrange $edges 0 [expr {[llength $edge_codes] - 1}]] {
        set before [cells_on $previous]
        set after [cells_on $code]
        set rising [lmap cell $after {expr {[lsearch -exact $before $cell] < 0 ? $cell : [continue]}}]
        set falling [lmap cell $before {expr {[lsearch -exact $after $cell] < 0 ? $cell : [continue]}}]
        if {[llength $rising] + [llength $falling] != 1} {
            error "the edge from code $previous to $code does not move exactly one cell"
        }
        set cell [lindex [concat $rising $falling] 0]
        set direction [expr {[llength $rising] ? "rise" : "fall"}]
        set height [expr {($direction eq "rise" ? 1 : -1) * [lindex $currents $cell]}]

        set c_outp $c_zero
        set c_outn $c_zero
        for {set other 0} {$other < 19} {incr other} {
            if {[lsearch -exact $before $other] >= 0} {
                set c_outp [expr {$c_outp + [lindex $c_switch $other]}]
            } else {
                set c_outn [expr {$c_outn + [lindex $c_switch $other]}]
            }
        }
        set p [cell_current $times [dict get $columns ip] [dict get $columns vp] $c_outp $edge $count $wave_step]
        set n [cell_current $times [dict get $columns in] [dict get $columns vn] $c_outn $edge $count $wave_step]

        # The delay is read on the output that the cell joins, where its step rises. On the side that
        # it leaves, the gate feedthrough of a binary cell outweighs its step and hides the midpoint.
        set joined [expr {$direction eq "rise" ? $p : $n}]
        set delay [step_delay $joined $wave_step [expr {abs($height)}]]
        dict set results [cell_type $cell] $direction [list $delay $p $n $height $cell]
        set previous $code
    }
    return $results
}

# switch gate crossings
# The time from a conversion edge to the first crossing of SP and SN in the given direction, which
# is rise when the cell turns on (SP above SN after it).
proc model_bench::gate_crossing {times difference edge direction} {
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set previous_t {}
    foreach t $times value $difference {
        set value [expr {$sign * $value}]
        if {$t >= $edge && $previous_t ne "" && $previous_value < 0 && $value >= 0} {
            return [expr {$previous_t + ($t - $previous_t) * (-$previous_value) / ($value - $previous_value) - $edge}]
        }
        if {$t > $edge + 2e-9} break
        set previous_t $t
        set previous_value $value
    }
    error "SP and SN do not cross ([string map {rise up fall down} $direction]) within 2 ns of the edge at [format %.4g $edge] s"
}

# each unary cell's own rise and fall crossing, from the two skew edges
# Returns a dict of cell to {rise fall}, each from its conversion edge.
proc model_bench::unary_crossings {columns vddd} {
    variable edge_codes
    variable skew_cells
    set times [dict get $columns time]
    set edges [measure::falls $times [dict get $columns clk] [expr {$vddd / 2.0}]]
    set first [llength $edge_codes]
    if {[llength $edges] < $first + 2} {
        error "the transient has [llength $edges] conversion edges, and the skew edges need [expr {$first + 2}]"
    }
    lassign [lrange $edges $first [expr {$first + 1}]] flip back
    set crossings [dict create]
    for {set cell 4} {$cell < 19} {incr cell} {
        set difference [dict get $columns gate$cell]
        if {[lsearch -exact $skew_cells $cell] >= 0} {
            set rise [gate_crossing $times $difference $flip rise]
            set fall [gate_crossing $times $difference $back fall]
        } else {
            set fall [gate_crossing $times $difference $flip fall]
            set rise [gate_crossing $times $difference $back rise]
        }
        dict set crossings $cell [list $rise $fall]
    }
    return $crossings
}

# rise and fall delays of every unary cell
# Each cell keeps its own rise-fall difference at SP/SN, and the latency from the crossings to the
# output is the probe's mean, the same for both edges. The probe's own lone edges put its charge up
# to 0.8 fC away from what its crossings give, and that charge moved by 1.4 fC between gear and trap,
# so taking its rise and fall latencies apart would hand that error to all 15 cells. Takes the
# probe's mean charge delay. Returns a dict of cell to {rise fall}.
proc model_bench::unary_delays {crossings probe probe_delay} {
    lassign [dict get $crossings $probe] probe_rise probe_fall
    set latency [expr {$probe_delay - ($probe_rise + $probe_fall) / 2.0}]
    set delays [dict create]
    dict for {cell pair} $crossings {
        lassign $pair rise fall
        dict set delays $cell [list [expr {$rise + $latency}] [expr {$fall + $latency}]]
    }
    return $delays
}

# on/off charge of cells from their currents and delays: a late rise gives IOUTP less charge
# Returns a dict of cell to charge.
proc model_bench::delay_charges {currents delays} {
    set charges [dict create]
    dict for {cell pair} $delays {
        lassign $pair rise fall
        dict set charges $cell [expr {[lindex $currents $cell] * ($fall - $rise)}]
    }
    return $charges
}

# charge of the skew edges
# Each unary cell turns on and off once over the two skew edges, so the charge that each output takes
# in over both windows, less its level before each edge, is the summed on/off charge of all 15 cells.
# Both windows are as long as a wave, so the net step of one unit between the edges cancels, and they
# start and end at the same output voltages, which leaves no net charge on the core's capacitance.
# Returns the differential charge (IOUTP less IOUTN, halved).
proc model_bench::skew_charge {columns vddd} {
    variable edge_codes
    variable wave_step
    variable wave_length
    set times [dict get $columns time]
    set edges [measure::falls $times [dict get $columns clk] [expr {$vddd / 2.0}]]
    set first [llength $edge_codes]
    if {[llength $edges] < $first + 2} {
        error "the transient has [llength $edges] conversion edges, and the skew edges need [expr {$first + 2}]"
    }
    set count [expr {int(round($wave_length / $wave_step))}]
    if {[lindex $times end] < [lindex $edges $first+1] + $count * $wave_step} {
        error "the transient stops before the last skew window ends"
    }
    set charge {}
    foreach side {p n} {
        set total 0.0
        foreach edge [lrange $edges $first $first+1] {
            set samples [cell_current $times [dict get $columns i$side] [dict get $columns v$side] 0.0 $edge $count $wave_step]
            set base [lindex $samples 0]
            foreach value [lrange $samples 1 end] { set total [expr {$total + ($value - $base) * $wave_step}] }
        }
        lappend charge $total
    }
    return [expr {([lindex $charge 0] - [lindex $charge 1]) / 2.0}]
}

# differential on/off charge of one cell's four waves, given as rise p, fall p, rise n, fall n
proc model_bench::pair_charge {waves step} {
    if {[llength $waves] != 4} { error "a cell's on/off charge needs four waves, not [llength $waves]" }
    set sums {}
    foreach wave $waves {
        set total 0.0
        foreach value $wave { set total [expr {$total + $value * $step}] }
        lappend sums $total
    }
    lassign $sums rise_p fall_p rise_n fall_n
    return [expr {($rise_p + $fall_p - $rise_n - $fall_n) / 2.0}]
}

# samples on an even grid moved later by shift seconds, held at the first value before the start
proc model_bench::shifted {samples step shift} {
    set count [llength $samples]
    set result {}
    for {set j 0} {$j < $count} {incr j} {
        set position [expr {$j - $shift / $step}]
        if {$position <= 0} {
            lappend result [lindex $samples 0]
        } elseif {$position >= $count - 1} {
            lappend result [lindex $samples end]
        } else {
            set low [expr {int(floor($position))}]
            set share [expr {$position - $low}]
            lappend result [expr {(1 - $share) * [lindex $samples $low] + $share * [lindex $samples [expr {$low + 1}]]}]
        }
    }
    return $result
}

# the value of largest magnitude, with its sign
proc model_bench::largest {values} {
    if {![llength $values]} { error "largest of nothing" }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} { set result $value }
    }
    return $result
}

# parameter file
proc model_bench::format_values {values} {
    return [join [lmap value $values {format %.6e $value}] " "]
}

proc model_bench::write_parameters {path rng vdda cells waves} {
    variable rload
    variable cload
    variable model_step
    variable wave_step
    variable weights
    set handle [open $path w]
    puts $handle "gyra_model_parameters 2"
    puts $handle "rng $rng"
    puts $handle "vdda $vdda"
    puts $handle "rload $rload"
    puts $handle "cload $cload"
    puts $handle "cout 0"
    puts $handle "step $model_step"
    puts $handle "# cell K WEIGHT I DELAY_RISE DELAY_FALL G_ON C_ON G_OFF C_OFF C_SW"
    foreach cell [lsort -integer [dict keys $cells]] {
        puts $handle "cell $cell [lindex $weights $cell] [format_values [dict get $cells $cell]]"
    }
    foreach line $waves {
        lassign $line cell edge side values
        puts $handle "wave $cell $edge $side [format %.6e $wave_step] [format_values $values]"
    }
    close $handle
}

proc model_bench::write_levels {path levels} {
    set handle [open $path w]
    puts $handle "code vdiff"
    foreach pair $levels { puts $handle "[lindex $pair 0] [format %.9e [lindex $pair 1]]" }
    close $handle
}

# reading back, by the rules of the model's own reader
proc model_bench::read_parameters {path} {
    if {![file readable $path]} { error "no parameter file $path" }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set header 0
    set result [dict create cells {} waves 0]
    set row 0
    foreach line $lines {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} continue
        foreach field [lrange $fields 1 end] {
            if {[lindex $fields 0] eq "wave" && $field in {rise fall p n}} continue
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$path line $row: '$field' is not a number"
            }
        }
        set key [lindex $fields 0]
        if {!$header} {
            if {$fields ne {gyra_model_parameters 2}} { error "$path line $row: no header" }
            set header 1
            continue
        }
        switch -- $key {
            rng - vdda - rload - cload - cout - step {
                if {[llength $fields] != 2} { error "$path line $row: $key takes one value" }
                dict set result $key [lindex $fields 1]
            }
            cell {
                if {[llength $fields] != 11} { error "$path line $row: a cell line has 11 fields, not [llength $fields]" }
                set cell [lindex $fields 1]
                if {![string is integer -strict $cell] || $cell < 0 || $cell > 18} { error "$path line $row: no cell $cell" }
                if {[dict exists $result cells $cell]} { error "$path line $row: cell $cell is repeated" }
                dict set result cells $cell [lrange $fields 2 end]
            }
            wave {
                if {[llength $fields] < 6 || [lindex $fields 2] ni {rise fall} || [lindex $fields 3] ni {p n}} {
                    error "$path line $row: garbled wave line"
                }
                dict incr result waves
            }
            default { error "$path line $row: unknown line '$key'" }
        }
    }
    if {!$header} { error "$path has no header" }
    foreach key {rng vdda rload cload cout step} {
        if {![dict exists $result $key]} { error "$path has no $key line" }
    }
    for {set cell 0} {$cell < 19} {incr cell} {
        if {![dict exists $result cells $cell]} { error "$path has no line for cell $cell" }
    }
    return $result
}

proc model_bench::read_levels {path} {
    set columns [measure::table $path {code vdiff}]
    set codes [dict get $columns code]
    if {$codes ne [codes32]} { error "$path does not hold the 32 codes in order" }
    return [lmap code $codes vdiff [dict get $columns vdiff] {list $code $vdiff}]
}

# levels that the cell currents alone give, against the transistor levels, in LSB of the
# transistor levels' endpoint line
proc model_bench::static_error {currents levels rload} {
    set total 0.0
    foreach current $currents { set total [expr {$total + $current}] }
    set zero [lindex $levels 0 1]
    set lsb [expr {([lindex $levels end 1] - $zero) / 255.0}]
    if {$lsb <= 0} { error "the full-scale level is not above the zero level" }
    set errors {}
    foreach pair $levels {
        lassign $pair code level
        set on 0.0
        foreach cell [cells_on $code] { set on [expr {$on + [lindex $currents $cell]}] }
        lappend errors [expr {($rload * (2 * $on - $total) - $level) / $lsb}]
    }
    # a common offset is the model's, not the cells'
    set offset [expr {[lindex $errors 0]}]
    return [measure::worst [lmap error $errors {expr {$error - $offset}}]]
}

# CPU seconds of the children of a bash run, from its `times` line
proc model_bench::child_seconds {text} {
    set lines [split [string trim $text] "\n"]
    if {![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [lindex $lines end] -> um us sm ss]} {
        error "no CPU time in '[lindex $lines end]'"
    }
    return [expr {60 * $um + $us + 60 * $sm + $ss}]
}

proc model_bench::run {command folder log} {
    set status [catch {exec bash -c "cd '$folder' && { $command ; } > '$log' 2>&1; status=\$?; times; exit \$status"} output]
    set seconds [child_seconds $output]
    if {$status} { error "'$command' failed, see $log" }
    return $seconds
}

proc model_bench::main {} {
    set folder [setting SIGNOFF_DIR]
    set rng [setting SIGNOFF_RNG]
    set vdda [number SIGNOFF_VDD [setting SIGNOFF_VDD]]
    set vddd [number SIGNOFF_VDDD [setting SIGNOFF_VDDD]]
    number SIGNOFF_TDEC [setting SIGNOFF_TDEC]

    # the range must be 0 or 1
    measure::ideal_lsb $rng

    # one session: DC, AC and transient
    write_deck $folder
    set cpu [run "ngspice -b -o ngspice.log model.sp" $folder model_run_ngspice.log]
    set parts [check_log [file join $folder ngspice.log]]

    dict for {part seconds} $parts { puts "cpu_${part}_s = $seconds" }
    puts "cpu_ngspice_s = [format %.2f $cpu]"
    analyse $folder $rng $vdda $vddd
}

# parameters, levels and figures from the tables of one session, then the model
proc model_bench::analyse {folder rng vdda vddd} {
    variable root
    variable types
    variable small_types
    variable frequency
    variable weights
    variable rload
    variable wave_step

    lassign [dc_results [measure::table [file join $folder dc.dat] {select code ip in vp vn}]] currents levels
    set zero [ac_admittance [measure::table [file join $folder ac_-1]] $frequency]
    set changes [dict create]
    foreach {type cell} $types {
        set on [ac_admittance [measure::table [file join $folder ac_$cell]] $frequency]
        dict set changes $type [list $on [expr {$type eq "u" ? 15 : 1}]]
    }
    foreach type $small_types { dict set changes $type [list $zero 1] }
    lassign [cell_admittances $zero $changes $frequency] admittances g_excess c_excess

    set omega [expr {2 * acos(-1) * $frequency}]
    set c_switch {}
    for {set cell 0} {$cell < 19} {incr cell} {
        lappend c_switch [lindex [dict get $admittances [cell_type $cell]] 4]
    }
    set edges [transient_results [measure::table [file join $folder tran.dat] {time clk ip in vp vn}] \
        $vddd $currents [expr {[lindex $zero 1] / $omega}] $c_switch]

    # delays and waves per type, about the mean of its rising and falling delay
    set cells [dict create]
    set waves {}
    set delays [dict create]
    foreach {type -} $types {
        foreach direction {rise fall} {
            if {![dict exists $edges $type $direction]} { error "no $direction edge of a $type cell" }
        }
        set delay [expr {([lindex [dict get $edges $type rise] 0] + [lindex [dict get $edges $type fall] 0]) / 2.0}]
        dict set delays $type [list $delay [lindex [dict get $edges $type rise] 0] [lindex [dict get $edges $type fall] 0]]
    }
    foreach type $small_types { dict set delays $type [dict get $delays b4] }

    # unary cells
    # Every unary cell plays the probe's waves, moved to its own rise and fall delays. The copies are
    # the probe's residue against its charge delays, so they carry no on/off charge of their own and
    # each cell's charge is set by its delays alone.
    set probe [lindex [dict get $edges u rise] 4]
    set probe_charge_delays {}
    foreach direction {rise fall} {
        lassign [dict get $edges u $direction] - p n height
        lappend probe_charge_delays [charge_delay $p $n $wave_step $height]
    }
    set crossings [unary_crossings [measure::table [file join $folder gates.dat]] $vddd]
    set unary [unary_delays $crossings $probe [measure::mean $probe_charge_delays]]

    for {set cell 0} {$cell < 19} {incr cell} {
        set type [cell_type $cell]
        lassign [dict get $admittances $type] g_on c_on g_off c_off c_sw
        if {$type eq "u"} {
            set cell_delays [dict get $unary $cell]
            set references $probe_charge_delays
        } else {
            set delay [lindex [dict get $delays $type] 0]
            set cell_delays [list $delay $delay]
            set references $cell_delays
        }
        dict set cells $cell [list [lindex $currents $cell] {*}$cell_delays $g_on $c_on $g_off $c_off $c_sw]
        if {$type in $small_types} continue

        # The residue is taken against the recorded cell's own height, so that the difference between
        # the two cells' currents does not stay in the wave's tail.
        foreach direction {rise fall} delay $cell_delays reference $references {
            lassign [dict get $edges $type $direction] - p n height
            set p [shifted $p $wave_step [expr {$delay - $reference}]]
            set n [shifted $n $wave_step [expr {$delay - $reference}]]
            lappend waves [list $cell $direction p [step_residue $p $wave_step $height $delay]]
            lappend waves [list $cell $direction n [step_residue $n $wave_step [expr {-$height}] $delay]]
        }
    }

    # checks of the unary charges
    # The skew edges' summed charge and the probe's lone charge are measured, beside the charges
    # that the cells' delays give.
    set probe_waves {}
    foreach side {p n} sign {1 -1} {
        foreach direction {rise fall} {
            lassign [dict get $edges u $direction] - p n height
            lappend probe_waves [step_residue [set $side] $wave_step [expr {$sign * $height}] [lindex [dict get $delays u] 0]]
        }
    }
    set probe_charge [pair_charge [list {*}[lrange $probe_waves 0 1] {*}[lrange $probe_waves 2 3]] $wave_step]
    set unary_charge [expr {[skew_charge [measure::table [file join $folder tran.dat] {time clk ip in vp vn}] $vddd] / 15.0}]
    set cell_charges [delay_charges $currents $unary]

    set parameters [file join $folder model.par]
    set levels_file [file join $folder levels.dat]
    write_parameters $parameters $rng $vdda $cells $waves
    write_levels $levels_file $levels
    read_parameters $parameters
    read_levels $levels_file

    # own figures
    set unary [lrange $currents 4 end]
    set mean [measure::mean $unary]
    puts "unary_current_ua = [format %.4f [expr {$mean * 1e6}]]"
    puts "unary_spread_pct = [format %.4f [expr {100 * ([tcl::mathfunc::max {*}$unary] - [tcl::mathfunc::min {*}$unary]) / $mean}]]"
    foreach cell {0 1 2 3} name {b1 b2 b4 b8} {
        puts "${name}_ratio = [format %.5f [expr {16 * [lindex $currents $cell] / [lindex $weights $cell] / $mean}]]"
    }
    puts "cell_sum_err_lsb = [format %.4f [static_error $currents $levels $rload]]"
    puts "g_excess_us = [format %.5f [expr {$g_excess * 1e6}]]"
    puts "c_excess_ff = [format %.4f [expr {$c_excess * 1e15}]]"
    foreach {type cell} $types {
        lassign [dict get $delays $type] delay rise fall
        lassign [dict get $admittances $type] g_on c_on g_off c_off c_sw
        puts "delay_${type}_ps = [format %.2f [expr {$delay * 1e12}]]"
        puts "delay_${type}_rise_fall_ps = [format %.2f [expr {($rise - $fall) * 1e12}]]"
        puts "c_sw_${type}_ff = [format %.4f [expr {$c_sw * 1e15}]]"
        puts "g_switched_${type}_us = [format %.5f [expr {($g_on - $g_off) * 1e6}]]"
    }
    puts "unary_pair_charge_fc = [format %.4f [expr {$unary_charge * 1e15}]]"
    puts "unary_cell_charge_fc = [format %.4f [expr {[measure::mean [dict values $cell_charges]] * 1e15}]]"
    puts "unary_cell_charge_worst_fc = [format %.4f [expr {[largest [dict values $cell_charges]] * 1e15}]]"
    puts "probe_pair_charge_fc = [format %.4f [expr {$probe_charge * 1e15}]]"
    puts "probe_cell_charge_fc = [format %.4f [expr {[dict get $cell_charges $probe] * 1e15}]]"
    set unary_delays [lmap pair [dict values $crossings] {expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}}]
    set unary_asymmetry [lmap pair [dict values $crossings] {expr {[lindex $pair 0] - [lindex $pair 1]}}]
    puts "unary_skew_spread_ps = [format %.2f [expr {([tcl::mathfunc::max {*}$unary_delays] - [tcl::mathfunc::min {*}$unary_delays]) * 1e12}]]"
    puts "unary_rise_fall_spread_ps = [format %.2f [expr {([tcl::mathfunc::max {*}$unary_asymmetry] - [tcl::mathfunc::min {*}$unary_asymmetry]) * 1e12}]]"

    # the model
    set runner [file join $root model model_run.tcl]
    if {![file exists $runner]} {
        error "$runner is missing, so the model did not run"
    }
    # The runner writes its own tables, one of them levels.dat, so it works in a folder of its own.
    set model_folder [file join $folder model]
    file mkdir $model_folder
    set log [file join $folder model_runner.log]
    set status [catch {run "tclsh '$runner' '$parameters' '$levels_file' '$model_folder'" $folder $log} model_cpu]
    if {[file readable $log]} {
        set handle [open $log]
        puts -nonewline [read $handle]
        close $handle
    }
    if {$status} { error "the model runner failed: $model_cpu" }
    puts "cpu_model_s = [format %.2f $model_cpu]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model_bench::main} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}

#!/usr/bin/env tclsh
# VSSA drop between the unit sources at 4 mA, from the drawn straps, stacks and met5 bus.
# usage: tclsh scripts/vssa_drop.tcl (from the project root)

source [file join [file dirname [info script]] array_map.tcl]

# tile pitch and currents
set pitch_x 4.85
set pitch_y 8.25
set unit_current [expr {4e-3 / 255}]

# kit's typical extraction values: met1 125 and met5 29 mohm/sq; via1 4.5, via2 and via3 3.41, via4 0.38 ohm a cut
set strap_ohms [expr {0.125 * $pitch_x / 0.29}]
set stack_ohms [expr {4.5 / 7 + 3.41 / 5 + 3.41 / 5 + 0.38}]
set met5_ohms [expr {0.029 * $pitch_y / 3.0}]
set foot_ohms [expr {0.029 * 1.5 / 3.0}]
set bus_width 10.0

proc link {a b ohms} {
    global neighbours
    lappend neighbours($a) $b [expr {1.0 / $ohms}]
    lappend neighbours($b) $a [expr {1.0 / $ohms}]
}

proc ground {a ohms} {
    global to_ground
    set to_ground($a) [expr {[info exists to_ground($a)] ? $to_ground($a) + 1.0 / $ohms : 1.0 / $ohms}]
}

# network of one feeding case
proc build {fed_at_centre} {
    global rows cols role neighbours to_ground injected
    global strap_ohms stack_ohms met5_ohms foot_ohms pitch_x bus_width unit_current
    array unset neighbours
    array unset to_ground
    array unset injected
    for {set h 0} {$h <= $rows} {incr h} {
        for {set c 0} {$c < $cols} {incr c} {
            link m1,$h,$c m1,$h,[expr {$c + 1}] $strap_ohms
        }
        for {set c 1} {$c < $cols} {incr c 2} {
            link m1,$h,$c m5,$h,$c $stack_ohms
            if {$h} { link m5,$h,$c m5,[expr {$h - 1}],$c $met5_ohms }
        }
    }
    for {set c 1} {$c < $cols} {incr c 2} {
        if {$fed_at_centre} {
            link m5,0,$c bus,$c $foot_ohms
            if {$c + 2 < $cols} { link bus,$c bus,[expr {$c + 2}] [expr {0.029 * 2 * $pitch_x / $bus_width}] }
        } else {
            ground m5,0,$c $foot_ohms
        }
    }
    if {$fed_at_centre} {
        foreach c [list [expr {$cols / 2 - 1}] [expr {$cols / 2 + 1}]] {
            ground bus,$c [expr {0.029 * $pitch_x / $bus_width}]
        }
    }

    # a unit's source strap reaches the row strap above its tile, at the tile's left edge
    set sources {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            if {$role($r,$c) eq "D"} { continue }
            set key m1,[expr {$rows - $r}],$c
            lappend sources $key
            set injected($key) [expr {[info exists injected($key)] ? $injected($key) + $unit_current : $unit_current}]
        }
    }
    return $sources
}

# successive over-relaxation of the nodal equations
proc solve {} {
    global neighbours to_ground injected volts
    array unset volts
    foreach node [array names neighbours] { set volts($node) 0.0 }
    for {set sweep 0} {$sweep < 20000} {incr sweep} {
        set largest 0.0
        foreach node [array names neighbours] {
            set conductance [expr {[info exists to_ground($node)] ? $to_ground($node) : 0.0}]
            set current [expr {[info exists injected($node)] ? $injected($node) : 0.0}]
            foreach {other g} $neighbours($node) {
                set conductance [expr {$conductance + $g}]
                set current [expr {$current + $g * $volts($other)}]
            }
            set target [expr {$current / $conductance}]
            set step [expr {1.9 * ($target - $volts($node))}]
            set volts($node) [expr {$volts($node) + $step}]
            if {abs($step) > $largest} { set largest [expr {abs($step)}] }
        }
        if {$largest < 1e-12} { return $sweep }
    }
    error "the nodal solve did not converge"
}

foreach {fed_at_centre words} {0 "VSSA joined along the whole bus" 1 "VSSA joined at the bus centre only"} {
    set sources [build $fed_at_centre]
    solve
    set levels [lmap key $sources {set volts($key)}]
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    puts [format "%s: %d units, %.2f mA, sources %.3f to %.3f mV, spread %.3f mV" $words [llength $sources] \
        [expr {[llength $sources] * $unit_current * 1e3}] [expr {$low * 1e3}] [expr {$high * 1e3}] [expr {($high - $low) * 1e3}]]
}

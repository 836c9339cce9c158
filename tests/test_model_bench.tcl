#!/usr/bin/env tclsh
# Tests of the model bench's measurements and files, on inputs with known answers.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model model_bench.tcl]

set passed 0
set failed 0
set scratch [file join $root build tests model_bench]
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

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

set omega [expr {2 * acos(-1) * 95e6}]

# admittance I/V: Y = 3e-4 + j5e-3 S at V = 2 + j1 V
check "admittance, real part" {lindex [model_bench::admittance -4.4e-3 1.03e-2 2 1] 0} 3e-4 1e-12
check "admittance, imaginary part" {lindex [model_bench::admittance -4.4e-3 1.03e-2 2 1] 1} 5e-3 1e-12
refuses "admittance at zero voltage" {model_bench::admittance 1e-3 0 0 0} "*zero*"

# cell admittances: code 0 holds 19 off cells of 0.1 uS and 10 fF
# A unary cell adds 0.2 uS and 1.5 fF. The 8-unit cell takes 0.05 uS and 0.5 fF away, so it keeps
# that much more in its off state and the other cells share the rest.
set zero [list 1.9e-6 [expr {$omega * 190e-15}]]
set changes [dict create \
    u [list [list 2.1e-6 [expr {$omega * 191.5e-15}]] 15] \
    b8 [list [list 1.85e-6 [expr {$omega * 189.5e-15}]] 1] \
    b4 [list $zero 1] b2 [list $zero 1] b1 [list $zero 1]]
lassign [model_bench::cell_admittances $zero $changes 95e6] admittances g_excess c_excess
check "no excess when the total holds the changes" {expr {$g_excess + $c_excess}} 0.0 0
lassign [dict get $admittances u] g_on c_on g_off c_off c_sw
check "C_SW of a unary cell" {set c_sw} 1.5e-15 1e-21
check "G_OFF of a unary cell" {set g_off} [expr {(1.9e-6 - 0.05e-6) / 19}] 1e-15
check "C_OFF of a unary cell" {set c_off} [expr {(190e-15 - 0.5e-15) / 19}] 1e-21
check "G_ON of a unary cell" {set g_on} [expr {(1.9e-6 - 0.05e-6) / 19 + 0.2e-6}] 1e-15
check "C_ON of a unary cell" {set c_on} [expr {(190e-15 - 0.5e-15) / 19 + 1.5e-15}] 1e-21
lassign [dict get $admittances b8] g_on c_on g_off c_off c_sw
check "C_SW of a negative change" {set c_sw} -0.5e-15 1e-21
check "C_ON kept positive" {set c_on} [expr {(190e-15 - 0.5e-15) / 19}] 1e-21
check "G_ON kept positive" {set g_on} [expr {(1.9e-6 - 0.05e-6) / 19}] 1e-15
set total 0.0
dict for {type values} $admittances {
    set total [expr {$total + ($type eq "u" ? 15 : 1) * [lindex $values 3]}]
}
check "off capacitances add up to code 0" {set total} 190e-15 1e-21
refuses "cell types that miss a cell" {model_bench::cell_admittances $zero [dict remove $changes b1] 95e6} "*not 19*"
# Here the 8-unit cell takes 3 uS away, more than the 1.9 uS at code 0.
set beyond [dict replace $changes b8 [list [list -1.1e-6 [expr {$omega * 189.5e-15}]] 1]]
lassign [model_bench::cell_admittances $zero $beyond 95e6] admittances g_excess c_excess
check "excess conductance beyond the total" {set g_excess} [expr {3e-6 - 1.9e-6}] 1e-15
check "G_ON kept at zero beyond the total" {lindex [dict get $admittances b8] 0} 0.0 1e-18
check "G_OFF of a unary cell beyond the total" {lindex [dict get $admittances u] 2} 0.0 1e-18
refuses "an active core at code 0" {model_bench::cell_admittances [list -1e-6 1e-3] $changes 95e6} "*not passive*"

# AC tables
set path [write_lines [file join $scratch ac_good] [list "frequency yi_re yi_im yv_re yv_im" "9.5e7 -4.4e-3 1.03e-2 2 1"]]
check "AC table" {lindex [model_bench::ac_admittance [measure::table $path] 95e6] 1} 5e-3 1e-12
refuses "AC table at another frequency" {model_bench::ac_admittance [measure::table $path] 100e6} "*not*Hz*"
set path [write_lines [file join $scratch ac_short] [list "frequency yi_re yi_im yv_re" "9.5e7 -4.4e-3 1.03e-2 2"]]
refuses "AC table without V" {model_bench::ac_admittance [measure::table $path] 95e6} "*yv_im*"

# step delay: a 200 ps ramp from 0 to 1 mA between 100 and 300 ps, at 5 ps
proc ramp {height {spike 0}} {
    set samples {}
    for {set j 0} {$j <= 100} {incr j} {
        set t [expr {$j * 5e-12}]
        set share [expr {$t < 100e-12 ? 0.0 : ($t > 300e-12 ? 1.0 : ($t - 100e-12) / 200e-12)}]
        set value [expr {0.2e-3 + $height * $share}]
        # feedthrough that crosses the middle early, at 40 to 60 ps
        if {$spike && $t >= 40e-12 && $t <= 60e-12} { set value [expr {$value + 0.8 * $height}] }
        lappend samples $value
    }
    return $samples
}
check "delay of a rising step" {model_bench::step_delay [ramp 1e-3] 5e-12 1e-3} 200e-12 1e-15
check "delay of a falling step" {model_bench::step_delay [ramp -1e-3] 5e-12 -1e-3} 200e-12 1e-15
check "delay with an early spike" {model_bench::step_delay [ramp 1e-3 1] 5e-12 1e-3} 200e-12 1e-15
refuses "delay of a step of the other sign" {model_bench::step_delay [ramp -1e-3] 5e-12 1e-3} "*never crosses*"

# wave: the ramp less an ideal step at 200 ps is a triangle of +-0.5 mA about it, and the sample at
# the step takes half of it
set residue [model_bench::step_residue [ramp 1e-3] 5e-12 1e-3 200e-12]
check "wave just before the step" {lindex $residue 39} 0.475e-3 1e-12
check "wave at the step" {lindex $residue 40} 0.0 1e-12
check "wave just after the step" {lindex $residue 41} -0.475e-3 1e-12
check "wave after the ramp" {lindex $residue end} 0.0 1e-12
set residue [model_bench::step_residue [ramp -1e-3] 5e-12 -1e-3 200e-12]
check "wave of a falling step, before it" {lindex $residue 39} -0.475e-3 1e-12

# a step between samples: the residue's trapezoid is the wave's charge less the step's, 1 mA x 1.5 ps
proc trapezoid {samples step} {
    set total 0.0
    foreach low [lrange $samples 0 end-1] high [lrange $samples 1 end] { set total [expr {$total + ($low + $high) * $step / 2.0}] }
    return $total
}
check "residue charge of a step 1.5 ps early" {trapezoid [model_bench::step_residue [ramp 1e-3] 5e-12 1e-3 198.5e-12] 5e-12} -1.5e-15 1e-21
check "residue charge of a step 3.5 ps late" {trapezoid [model_bench::step_residue [ramp 1e-3] 5e-12 1e-3 203.5e-12] 5e-12} 3.5e-15 1e-21

# charge delay: IOUTP takes the ramp and IOUTN gives it up, so the differential step sits at 200 ps;
# 2 fC more on IOUTP alone is 1 fC of differential charge, which moves a 1 mA step 1 ps earlier
set up [ramp 1e-3]
set down [lmap value $up {expr {1.2e-3 - $value}}]
check "charge delay of a rising edge" {model_bench::charge_delay $up $down 5e-12 1e-3} 200e-12 1e-16
check "charge delay of a falling edge" {model_bench::charge_delay $down $up 5e-12 -1e-3} 200e-12 1e-16
set extra [lmap value $up {expr {$value + 2e-15 / 500e-12}}]
lset extra 0 [lindex $up 0]
check "charge delay with 2 fC more on IOUTP" {model_bench::charge_delay $extra $down 5e-12 1e-3} 199e-12 0.01e-12
refuses "charge delay of the wrong sign" {model_bench::charge_delay $up $down 5e-12 -1e-3} "*outside its wave*"

# capacitive correction: the output falls at 10 mV per ns into 1 pF, which draws 10 uA
set times {}
set currents {}
set voltages {}
for {set j 0} {$j <= 200} {incr j} {
    set t [expr {$j * 1e-12}]
    lappend times $t
    lappend currents 1e-3
    lappend voltages [expr {1.8 - 1e7 * $t}]
}
set corrected [model_bench::cell_current $times $currents $voltages 1e-12 20e-12 10 5e-12]
check "capacitive correction, inside" {lindex $corrected 5} 1.01e-3 1e-12
check "capacitive correction, at the end" {lindex $corrected end} 1.01e-3 1e-12

# transient: a unary cell of 250 uA joins IOUTP 300 ps after the first conversion edge and
# rejoins IOUTN 350 ps after the second, each as a 100 ps ramp, with the outputs held still
proc share {t start} {
    return [expr {$t < $start ? 0.0 : ($t > $start + 100e-12 ? 1.0 : ($t - $start) / 100e-12)}]
}
proc transient_table {path {rise 0.3e-9} {fall 0.35e-9}} {
    set lines [list "time clk ip in vp vn"]
    for {set j 0} {$j <= 6000} {incr j} {
        set t [expr {$j * 2e-12}]
        set phase [expr {fmod($t, 5e-9)}]
        # CLK falls through 0.9 V at 2.5 ns and 7.5 ns
        set clk [expr {$phase < 2.45e-9 ? 1.8 : ($phase < 2.55e-9 ? 1.8 * (2.55e-9 - $phase) / 0.1e-9 : 0.0)}]
        set on [expr {[share $t [expr {2.5e-9 + $rise - 50e-12}]] - [share $t [expr {7.5e-9 + $fall - 50e-12}]]}]
        set ip [expr {1e-6 + 250e-6 * $on}]
        set in [expr {1e-6 + 250e-6 * (1 - $on)}]
        lappend lines "$t $clk $ip $in 1.8 1.6"
    }
    return [write_lines $path $lines]
}
set saved_codes $model_bench::edge_codes
set saved_start $model_bench::start_code
set model_bench::start_code 0
set model_bench::edge_codes {16 0}
set unary_currents [lreplace [lrepeat 19 15.686e-6] 4 4 250e-6]
set columns [measure::table [transient_table [file join $scratch tran_good.dat]] {time clk ip in vp vn}]
set edges [model_bench::transient_results $columns 1.8 $unary_currents 0.4e-12 [lrepeat 19 0.0]]
check "delay of a cell joining IOUTP" {lindex [dict get $edges u rise] 0} 0.3e-9 1e-13
check "delay of a cell joining IOUTN" {lindex [dict get $edges u fall] 0} 0.35e-9 1e-13
check "step on IOUTN as the cell leaves" {lindex [dict get $edges u rise] 3} 250e-6 1e-12
check "wave on IOUTN after a fall" {
    lindex [model_bench::step_residue [lindex [dict get $edges u fall] 2] 5e-12 250e-6 0.35e-9] end
} 0.0 1e-12
set model_bench::edge_codes {16}
check "code edges ahead of further edges" {
    lindex [dict get [model_bench::transient_results $columns 1.8 $unary_currents 0 [lrepeat 19 0.0]] u rise] 0
} 0.3e-9 1e-13
set model_bench::edge_codes {16 0 16}
refuses "transient with fewer edges than codes" {model_bench::transient_results $columns 1.8 $unary_currents 0 [lrepeat 19 0.0]} "*conversion edges*"
set model_bench::edge_codes {17}
refuses "edge that moves two cells" {model_bench::transient_results $columns 1.8 $unary_currents 0 [lrepeat 19 0.0]} "*exactly one cell*"
set model_bench::edge_codes {0}
refuses "edge that moves no cell" {model_bench::transient_results $columns 1.8 $unary_currents 0 [lrepeat 19 0.0]} "*exactly one cell*"
set model_bench::edge_codes $saved_codes
set model_bench::start_code $saved_start

# skew charge: the same table read as the two skew edges, where the cell stays on 50 ps longer than
# the step's reference, so IOUTP gains 250 uA x 50 ps and IOUTN loses as much
set model_bench::edge_codes {}
set columns [measure::table [file join $scratch tran_good.dat] {time clk ip in vp vn}]
check "skew charge of a late fall" {model_bench::skew_charge $columns 1.8} 12.5e-15 1e-18
set model_bench::edge_codes {16}
refuses "skew charge without its edges" {model_bench::skew_charge $columns 1.8} "*skew edges need*"
set model_bench::edge_codes {}
set cut [write_lines [file join $scratch tran_cut.dat] [lrange [split [string trim [read [set handle [open [file join $scratch tran_good.dat]]]]] "\n"] 0 4600]]
close $handle
refuses "skew charge of a run cut short" {model_bench::skew_charge [measure::table $cut {time clk ip in vp vn}] 1.8} "*stops before*"
set model_bench::edge_codes $saved_codes

# on/off charge of four waves at 5 ps: IOUTP keeps 3 uA x 5 ps over the pair and IOUTN loses as much
set waves {{0 2e-6 2e-6} {0 -1e-6 0} {0 -2e-6 -2e-6} {0 1e-6 0}}
check "on/off charge" {model_bench::pair_charge $waves 5e-12} 15e-18 1e-24
refuses "on/off charge of three waves" {model_bench::pair_charge [lrange $waves 0 2] 5e-12} "*four waves*"

# transient DIN: from code 112, t6 stays high until the skew edges turn it off and on again, and
# t7 also rises at the first edge and falls at the sixth
set din [model_bench::din_include 0.7]
check "t6 through the skew edges" {
    regexp {vedge_t6 edge_t6 0 dc 0 pwl\(0 \{vddd\} 3.115000e-08 \{vddd\} 3.125000e-08 0 3.615000e-08 0 3.625000e-08 \{vddd\}\)} $din
} 1 0
check "t7 through all edges" {
    regexp {vedge_t7 edge_t7 0 dc 0 pwl\(0 0 1.150000e-09 0 1.250000e-09 \{vddd\} 2.615000e-08 \{vddd\} 2.625000e-08 0 3.115000e-08 0 3.125000e-08 \{vddd\} 3.615000e-08 \{vddd\} 3.625000e-08 0\)} $din
} 1 0

# gate crossing: SP - SN swings from -1.8 to +1.8 V over 200 ps, centred 150 ps after an edge at 1 ns
set times {}
set difference {}
for {set j 0} {$j <= 400} {incr j} {
    set t [expr {$j * 5e-12}]
    lappend times $t
    lappend difference [expr {max(-1.8, min(1.8, 1.8 * ($t - 1.15e-9) / 100e-12))}]
}
check "gate crossing upwards" {model_bench::gate_crossing $times $difference 1e-9 rise} 150e-12 1e-15
refuses "gate crossing the wrong way" {model_bench::gate_crossing $times $difference 1e-9 fall} "*do not cross (down)*"
set falling [lmap value $difference {expr {-$value}}]
check "gate crossing downwards" {model_bench::gate_crossing $times $falling 1e-9 fall} 150e-12 1e-15
refuses "gate crossing before the edge" {model_bench::gate_crossing $times $difference 1.5e-9 rise} "*do not cross*"

# unary offsets: cell k crosses 302.5 + 5k ps after the edge when it turns on and 322.5 - 5k ps when it
# turns off, so against t7 (cell 11) cell 4 is 35 ps early on and 35 ps late off
set lines [list "time clk [join [lmap cell {4 5 6 7 8 9 10 11 12 13 14 15 16 17 18} {format gate%d $cell}] { }]"]
for {set j 0} {$j <= 2000} {incr j} {
    set t [expr {$j * 5e-12}]
    set phase [expr {fmod($t, 5e-9)}]
    set row [list $t [expr {$phase < 2.45e-9 ? 1.8 : ($phase < 2.55e-9 ? 1.8 * (2.55e-9 - $phase) / 0.1e-9 : 0.0)}]]
    for {set cell 4} {$cell < 19} {incr cell} {
        set rise [expr {(302.5 + 5 * $cell) * 1e-12}]
        set fall [expr {(322.5 - 5 * $cell) * 1e-12}]
        if {$cell >= 11} {
            set on [expr {$t >= 2.5e-9 + $rise && $t < 7.5e-9 + $fall}]
        } else {
            set on [expr {$t < 2.5e-9 + $fall || $t >= 7.5e-9 + $rise}]
        }
        lappend row [expr {$on ? 1.8 : -1.8}]
    }
    lappend lines [join $row " "]
}
set columns [measure::table [write_lines [file join $scratch gates.dat] $lines]]
set saved_codes $model_bench::edge_codes
set model_bench::edge_codes {}
set crossings [model_bench::unary_crossings $columns 1.8]
check "unary cell 4, rise" {lindex [dict get $crossings 4] 0} 322.5e-12 1e-15
check "unary cell 4, fall" {lindex [dict get $crossings 4] 1} 302.5e-12 1e-15
check "unary cell 18, rise" {lindex [dict get $crossings 18] 0} 392.5e-12 1e-15
check "unary cell 18, fall" {lindex [dict get $crossings 18] 1} 232.5e-12 1e-15
set model_bench::edge_codes {143}
refuses "skew edges missing" {model_bench::unary_crossings $columns 1.8} "*skew edges need*"
set model_bench::edge_codes $saved_codes

# unary delays: the probe (cell 11) crosses at 357.5 and 267.5 ps, so a mean charge delay of 700 ps
# puts the output 387.5 ps after the crossings, and every cell keeps its own rise-fall difference
set delays [model_bench::unary_delays $crossings 11 700e-12]
check "unary cell 4, rise delay" {lindex [dict get $delays 4] 0} 710e-12 1e-15
check "unary cell 4, fall delay" {lindex [dict get $delays 4] 1} 690e-12 1e-15
check "unary cell 18, rise delay" {lindex [dict get $delays 18] 0} 780e-12 1e-15
check "probe, mean delay" {expr {([lindex [dict get $delays 11] 0] + [lindex [dict get $delays 11] 1]) / 2}} 700e-12 1e-15

# on/off charges: cell 4 rises 20 ps after it falls and cell 18 150 ps, at 62.5 uA
set currents [lrepeat 19 62.5e-6]
set charges [model_bench::delay_charges $currents $delays]
check "charge of cell 4" {dict get $charges 4} -1.25e-15 1e-21
check "charge of cell 18" {dict get $charges 18} -10e-15 1e-21
check "charge of cell 8" {dict get $charges 8} -3.75e-15 1e-21

# worst charge, the largest magnitude first and last, with its sign
check "worst charge, first" {model_bench::largest [dict values [model_bench::delay_charges [lrepeat 19 1e-4] [dict create 4 {20e-12 0} 5 {0 15e-12}]]]} -2e-15 1e-21
check "worst charge, last" {model_bench::largest [dict values [model_bench::delay_charges [lrepeat 19 1e-4] [dict create 4 {0 15e-12} 5 {20e-12 0}]]]} -2e-15 1e-21
check "worst charge, positive and last" {model_bench::largest [dict values [model_bench::delay_charges [lrepeat 19 1e-4] [dict create 4 {0 15e-12} 5 {0 25e-12}]]]} 2.5e-15 1e-21

# shift on an even grid: the 100 to 300 ps ramp moved 12.5 ps later
set moved [model_bench::shifted [ramp 1e-3] 5e-12 12.5e-12]
check "shifted ramp, crossing" {model_bench::step_delay $moved 5e-12 1e-3} 212.5e-12 1e-15
check "shifted ramp, held start" {lindex $moved 0} 0.2e-3 1e-15
check "ramp shifted earlier" {model_bench::step_delay [model_bench::shifted [ramp 1e-3] 5e-12 -7.5e-12] 5e-12 1e-3} 192.5e-12 1e-15

# DC sweep: cell k alone carries 15.686 uA times its weight plus k nA, over a 1 nA code-0 current
proc dc_table {path {rows 51} {wrong_code -1}} {
    set lines [list "v-sweep select code ip in vp vn"]
    set codes [model_bench::codes32]
    for {set index 0} {$index < $rows} {incr index} {
        if {$index < 19} {
            set code 0
            set ip [expr {1e-9 + 15.686e-6 * [lindex $::model_bench::weights $index] + $index * 1e-9}]
        } else {
            set code [lindex $codes [expr {$index - 19}]]
            if {$index == $wrong_code} { incr code }
            set ip [expr {1e-9 + 15.686e-6 * $code}]
        }
        set in [expr {4e-3 - $ip}]
        lappend lines "$index $index $code $ip $in [expr {1.8 - 50 * $ip}] [expr {1.8 - 50 * $in}]"
    }
    return [write_lines $path $lines]
}
set columns [measure::table [dc_table [file join $scratch dc_good.dat]] {select code ip in vp vn}]
lassign [model_bench::dc_results $columns] currents levels
check "current of B0" {lindex $currents 0} 15.686e-6 1e-15
check "current of B3" {lindex $currents 3} [expr {8 * 15.686e-6 + 3e-9}] 1e-15
check "current of the last unary cell" {lindex $currents 18} [expr {16 * 15.686e-6 + 18e-9}] 1e-15
check "level of code 8" {lindex $levels 1 1} [expr {50 * (2 * (1e-9 + 8 * 15.686e-6) - 4e-3)}] 1e-12
check "code of the last level" {lindex $levels end 0} 255 0
refuses "DC sweep cut short" {model_bench::dc_results [measure::table [dc_table [file join $scratch dc_cut.dat] 50]]} "*50 points*"
refuses "DC sweep with a wrong code" {model_bench::dc_results [measure::table [dc_table [file join $scratch dc_code.dat] 51 30]]} "*holds code*"

# cell currents against levels: exact, then one code 0.3 LSB high and another 0.45 LSB low, both orders
set ideal [lrepeat 19 0]
for {set cell 0} {$cell < 19} {incr cell} { lset ideal $cell [expr {15.686e-6 * [lindex $::model_bench::weights $cell]}] }
proc levels_with {currents errors} {
    set lsb [expr {100 * 15.686e-6}]
    return [lmap code [model_bench::codes32] {
        set extra [expr {[dict exists $errors $code] ? [dict get $errors $code] : 0.0}]
        list $code [expr {50 * (2 * 15.686e-6 * $code - 255 * 15.686e-6) + $extra * $lsb}]
    }]
}
check "cell sum against exact levels" {model_bench::static_error $ideal [levels_with $ideal {}] 50} 0.0 1e-9
check "cell sum, worst first" {model_bench::static_error $ideal [levels_with $ideal {99 0.45 173 -0.3}] 50} 0.45 1e-6
check "cell sum, worst last" {model_bench::static_error $ideal [levels_with $ideal {99 -0.3 173 0.45}] 50} 0.45 1e-6

# cells on at a code
check "cells on at code 0" {llength [model_bench::cells_on 0]} 0 0
check "cells on at code 255" {llength [model_bench::cells_on 255]} 19 0
check "cells on at code 25" {expr {[model_bench::cells_on 25] eq {0 3 4}}} 1 0
check "32 codes, k = 3" {lindex [model_bench::codes32] 3} 25 0

# parameter file written and read back
set cells [dict create]
for {set cell 0} {$cell < 19} {incr cell} {
    dict set cells $cell [list [lindex $ideal $cell] 0.45e-9 [expr {0.46e-9 + $cell * 1e-12}] 3e-7 11.5e-15 1e-7 1e-14 1.5e-15]
}
set good [file join $scratch good.par]
model_bench::write_parameters $good 1 1.8 $cells [list [list 4 rise p {0 1e-6 -1e-6 0}] [list 4 fall n {0 2e-6}]]
check "parameters read back, cells" {dict size [dict get [model_bench::read_parameters $good] cells]} 19 0
check "parameters read back, waves" {dict get [model_bench::read_parameters $good] waves} 2 0
check "parameters read back, current of cell 3" {lindex [dict get [model_bench::read_parameters $good] cells 3] 1} [lindex $ideal 3] 1e-12
check "parameters read back, fall delay of cell 7" {lindex [dict get [model_bench::read_parameters $good] cells 7] 3} 0.467e-9 1e-15

# garbled parameter files, each made from the good one
set handle [open $good]
set good_lines [split [string trimright [read $handle] "\n"] "\n"]
close $handle
proc variant {name lines} {
    return [write_lines [file join $::scratch $name.par] $lines]
}
set cell_rows [lsearch -all -regexp $good_lines {^cell }]
refuses "parameters without cell 7" {
    model_bench::read_parameters [variant missing [lreplace $good_lines [lindex $cell_rows 7] [lindex $cell_rows 7]]]
} "*no line for cell 7*"
refuses "parameters with cell 2 twice" {
    model_bench::read_parameters [variant repeated [linsert $good_lines end [lindex $good_lines [lindex $cell_rows 2]]]]
} "*repeated*"
refuses "parameters with a short cell line" {
    model_bench::read_parameters [variant short [lreplace $good_lines [lindex $cell_rows 0] [lindex $cell_rows 0] "cell 0 1 1e-6 1e-10"]]
} "*11 fields*"
refuses "parameters with one delay, as the first format had" {
    model_bench::read_parameters [variant one_delay [lreplace $good_lines [lindex $cell_rows 9] [lindex $cell_rows 9] "cell 9 16 2.5e-4 0.4e-9 1e-7 1e-14 1e-7 1e-14 1e-15"]]
} "*11 fields*"
refuses "parameters with a garbled number" {
    model_bench::read_parameters [variant garbled [lreplace $good_lines [lindex $cell_rows 5] [lindex $cell_rows 5] "cell 5 16 2.5e-4 0.4e-9 nan 1e-7 1e-14 1e-7 1e-14 1e-15"]]
} "*not a number*"
refuses "parameters without vdda" {
    model_bench::read_parameters [variant novdda [lsearch -all -inline -not -regexp $good_lines {^vdda }]]
} "*no vdda*"
refuses "parameters with a garbled wave" {
    model_bench::read_parameters [variant wave [linsert $good_lines end "wave 4 up p 5e-12 0 1"]]
} "*wave*"
refuses "parameters without a header" {model_bench::read_parameters [file join $here cases model_bench_no_header.par]} "*header*"
refuses "missing parameter file" {model_bench::read_parameters [file join $here cases no_such.par]} "*no parameter file*"

# levels file
set path [file join $scratch levels.dat]
model_bench::write_levels $path [levels_with $ideal {}]
check "levels read back" {lindex [model_bench::read_levels $path] 31 0} 255 0
refuses "levels cut short" {model_bench::read_levels [file join $here cases model_bench_levels_short.dat]} "*32 codes*"

# ngspice log
check "CPU of the transient from the log" {dict get [model_bench::check_log [file join $here cases model_bench_good.log]] tran} 40.0 1e-9
refuses "log with an error" {model_bench::check_log [file join $here cases model_bench_error.log]} "*no such variable*"
refuses "log of a failed transient" {model_bench::check_log [file join $here cases model_bench_cut.log]} "*timestep too small*"
refuses "missing log" {model_bench::check_log [file join $here cases no_such.log]} "*no ngspice log*"

# CPU time of a child run
check "CPU from times" {model_bench::child_seconds "0m0.010s 0m0.002s\n1m2.500s 0m1.200s"} 63.7 1e-9
refuses "CPU from garbled times" {model_bench::child_seconds "no times here"} "*no CPU time*"

# the bench itself fails without its settings
set status [catch {exec env -u SIGNOFF_DIR tclsh [file join $root model model_bench.tcl] 2>@1} output]
if {$status && [string match "*Error:*SIGNOFF_*not set*" $output]} {
    puts "ok   bench fails without its settings"
    incr passed
} else {
    puts "FAIL bench without its settings: $output"
    incr failed
}

# yield runs: the worst draw and the distribution
source [file join $root model model_yield.tcl]
proc yield_folder {name runs} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    foreach {run sfdr offset} $runs {
        file mkdir [file join $folder $run]
        set lines [list "unary_current_ua = 62.3"]
        if {$sfdr ne ""} { lappend lines "sfdr_db = $sfdr" }
        if {$offset ne ""} { lappend lines "offset_lsb = $offset" }
        write_lines [file join $folder $run command.log] $lines
    }
    return $folder
}
set folder [yield_folder yield_low_first {tt_rng_0.0_sample_1 49.50 0.21 tt_rng_0.0_sample_2 58.25 -0.02 ss_cold_rng_1.0_sample_1 55.00 0.05}]
check "worst draw, lowest first" {lindex [model_draw::worst_run $folder] 1} 49.50 1e-9
check "worst draw's folder, lowest first" {string match *tt_rng_0.0_sample_1 [lindex [model_draw::worst_run $folder] 0]} 1 0
set folder [yield_folder yield_low_last {tt_rng_0.0_sample_1 58.25 -0.02 tt_rng_0.0_sample_2 55.00 0.05 ss_cold_rng_1.0_sample_3 49.50 -0.21}]
check "worst draw, lowest last" {lindex [model_draw::worst_run $folder] 1} 49.50 1e-9
check "worst draw's folder, lowest last" {string match *ss_cold_rng_1.0_sample_3 [lindex [model_draw::worst_run $folder] 0]} 1 0
set groups [model_yield::collect $folder]
check "yield groups by corner and range" {dict size $groups} 2 0
check "yield keeps every run of a group" {llength [dict get $groups {tt 0}]} 2 0
check "yield keeps the offset's sign" {lindex [dict get $groups {ss_cold 1}] 0 2} -0.21 1e-9
check "median of an even list by nearest rank" {model_yield::rank {1.0 2.0 3.0 4.0} 0.5} 2.0 0
refuses "yield run without sfdr_db" {model_yield::collect [yield_folder yield_nosfdr {tt_rng_0.0_sample_1 "" 0.1}]} "*no sfdr_db*"
refuses "yield run without offset" {model_yield::collect [yield_folder yield_nooffset {tt_rng_0.0_sample_1 55.0 ""}]} "*no offset_lsb*"
refuses "yield run with a garbled figure" {model_draw::worst_run [yield_folder yield_garbled {tt_rng_0.0_sample_1 nan 0.1}]} "*not a number*"
refuses "yield without runs" {model_draw::worst_run [yield_folder yield_empty {}]} "*no sampled model runs*"
file mkdir [file join $scratch yield_nolog tt_rng_0.0_sample_1]
refuses "yield run without its log" {model_draw::worst_run [file join $scratch yield_nolog]} "*no command.log*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

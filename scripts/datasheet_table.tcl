#!/usr/bin/env tclsh
# Datasheet table from the values.csv files of a sign-off run and the configurations' rows.
# usage: tclsh scripts/datasheet_table.tcl CONFIG.toml... VALUES.csv...

proc fail {message} {
    puts stderr "datasheet_table: $message"
    exit 1
}

proc read_file {path} {
    if {![file isfile $path]} { fail "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# spec rows of a configuration and of the files it includes
proc read_rows {path} {
    set rows {}
    set text [read_file $path]
    foreach line [split $text \n] {
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            set rows [concat $rows [read_rows $included]]
        }
    }
    foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        set stop [string first "\[\[" $rest]
        if {$stop >= 0} { set rest [string range $rest 0 [expr {$stop - 1}]] }
        set row [dict create min "" max "" unit "" about "" stretch 0]
        foreach key {name figure unit about} {
            if {[regexp -line "^$key\\s*=\\s*\"(\[^\"\]*)\"" $rest -> value]} { dict set row $key $value }
        }
        foreach key {min max} {
            if {[regexp -line "^$key\\s*=\\s*(\[-0-9.eE+\]+)" $rest -> value]} { dict set row $key $value }
        }
        if {[regexp -line {^stretch\s*=\s*true} $rest]} { dict set row stretch 1 }
        if {![dict exists $row name]} { fail "$path: a spec row without a name" }
        lappend rows $row
    }
    return $rows
}

# values.csv: row,where,value,unit,netlist
proc read_values {path} {
    set values {}
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$path: unexpected header '[lindex $lines 0]'" }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} { fail "$path line $number: '$line' has [llength $fields] fields" }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} { fail "$path line $number: '$value' is not a number" }
        dict lappend values $row [list $where $value]
    }
    return $values
}

proc median {numbers} {
    set sorted [lsort -real $numbers]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} { return [lindex $sorted $middle] }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

proc source_of {figure} {
    switch -glob -- $figure {
        model.* { return "model" }
        logic.* - reset.* { return "RTL" }
        flow.* { return "routed netlist" }
        default { return "extracted core" }
    }
}

proc number {value} {
    if {$value eq ""} { return "" }
    return [format %.4g $value]
}

set configs [lsearch -all -inline -glob $argv *.toml]
set tables [lsearch -all -inline -glob $argv *.csv]
if {![llength $configs] || ![llength $tables] || [llength $configs] + [llength $tables] != [llength $argv]} {
    fail "usage: datasheet_table.tcl CONFIG.toml... VALUES.csv..."
}

# rows of every configuration once, values of every run merged
set rows {}
set seen {}
foreach config $configs {
    foreach row [read_rows $config] {
        if {[dict get $row name] in $seen} { continue }
        lappend seen [dict get $row name]
        lappend rows $row
    }
}
set values {}
foreach csv $tables {
    dict for {name entries} [read_values $csv] {
        if {[dict exists $values $name]} { fail "row $name has values in two runs" }
        dict set values $name $entries
    }
}

puts "| Row | Range | Min | Typ | Max | Limit | Unit | From |"
puts "|---|---|---|---|---|---|---|---|"
foreach row $rows {
    set name [dict get $row name]
    set limit [expr {[dict get $row min] ne "" ? "≥ [dict get $row min]" : "≤ [dict get $row max]"}]
    if {[dict get $row stretch]} { append limit " (stretch)" }
    if {![dict exists $values $name]} {
        puts "| $name | | | | | $limit | [dict get $row unit] | not measured |"
        continue
    }

    # one line per range where the row sets it
    set groups [dict create]
    foreach entry [dict get $values $name] {
        lassign $entry where value
        set range ""
        if {[regexp {rng=([01])} $where -> bit]} {
            set range [expr {$bit ? "4 mA" : "1 mA"}]
        } elseif {[regexp {^(settle|psrr|zout)\.} [dict get $row figure]]} {
            set range "4 mA"
        }
        dict lappend groups $range [list $where $value]
    }
    foreach range [lsort [dict keys $groups]] {
        set all {}
        set typical {}
        foreach entry [dict get $groups $range] {
            lassign $entry where value
            lappend all $value
            if {[lindex $where 0] eq "tt"} { lappend typical $value }
        }
        set typ [expr {[llength $typical] ? [median $typical] : ""}]
        puts "| $name | $range | [number [tcl::mathfunc::min {*}$all]] | [number $typ] |\
              [number [tcl::mathfunc::max {*}$all]] | $limit | [dict get $row unit] |\
              [source_of [dict get $row figure]] |"
    }
}

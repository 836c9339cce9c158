# Placement map of gyra_array, read by scripts/gen_array.tcl and layout/gyra_core.tcl.
# Sets rows, cols and role(row,col): a group (U1 to U15, B3 to B0), R for the replica or D for a dummy.
# Row 0 is the top row and column 0 the left column.

# core of 16 rows by 18 columns, ring of one dummy unit around it
set core_rows 16
set core_cols 18
set rows [expr {$core_rows + 2}]
set cols [expr {$core_cols + 2}]

# quadrant plan, 8 rows by 9 columns, drawn for the top-left quadrant
# Columns 0 to 7 hold 2x2 blocks, one per unary group and one for the replica (R).
# Column 8 touches the vertical centre line and takes the binary groups.
# Blocks are ordered so that consecutive thermometer groups alternate between inner and outer places.
set blocks {
    {U1  U9  U4  U12}
    {U13 U6  R   U7}
    {U3  U11 U15 U2}
    {U10 U5  U8  U14}
}
set inner_column {D D D D B3 B3 B2 S}

# S is the slot at the centre corner: B1 in two diagonal quadrants, B0 in one, a dummy in the last
array set centre_slot {0 B1 1 B0 2 D 3 B1}

proc quadrant_role {local_row local_col quadrant} {
    global blocks inner_column centre_slot
    if {$local_col == 8} {
        set role [lindex $inner_column $local_row]
        if {$role eq "S"} {
            set role $centre_slot($quadrant)
        }
        return $role
    }
    return [lindex $blocks [expr {$local_row / 2}] [expr {$local_col / 2}]]
}

# role of every place on the grid
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        if {$row == 0 || $col == 0 || $row == $rows - 1 || $col == $cols - 1} {
            set role($row,$col) D
            continue
        }
        set core_row [expr {$row - 1}]
        set core_col [expr {$col - 1}]
        set bottom [expr {$core_row >= $core_rows / 2}]
        set right [expr {$core_col >= $core_cols / 2}]
        set local_row [expr {$bottom ? $core_rows - 1 - $core_row : $core_row}]
        set local_col [expr {$right ? $core_cols - 1 - $core_col : $core_col}]
        set role($row,$col) [quadrant_role $local_row $local_col [expr {2 * $bottom + $right}]]
    }
}

# count check
array set count {}
foreach key [array names role] {
    incr count($role($key))
}
foreach {group expected} {R 16 B3 8 B2 4 B1 2 B0 1} {
    if {$count($group) != $expected} {
        error "group $group has $count($group) units, expected $expected"
    }
}
for {set k 1} {$k <= 15} {incr k} {
    if {$count(U$k) != 16} {
        error "group U$k has $count(U$k) units, expected 16"
    }
}

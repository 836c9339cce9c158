# gyra_core: unit array, switched cells and replica cascode, painted in Magic.
# Run from the project root by `make layout`, with the kit's magicrc; writes build/layout/gyra_core.mag and .gds.

source scripts/array_map.tcl

# slices of each cell kind, bottom to top, as spice/gyra_cells.spice has them: A active, S dummy,
# X dummy with its drains crossed
array set slices {
    U  AAAAAAAAAAAAAAAA
    B8 AAAAAAAASSSSXXXX
    B4 AAAASSSSSSXXXXXX
    B2 AASSSSSSSXXXXXXX
    B1 ASSSSSSSXXXXXXXX
    R  AAAAAAAAAAAAAAAA
}

# band columns, left to right: group, cell kind, switch pair
set band {
    {B3 B8 3} {B1 B2 1}
    {U1 U 4} {U2 U 5} {U3 U 6} {U4 U 7} {U5 U 8} {U6 U 9} {U7 U 10} {U8 U 11}
    {U9 U 12} {U10 U 13} {U11 U 14} {U12 U 15} {U13 U 16} {U14 U 17} {U15 U 18}
    {B0 B1 0} {B2 B4 2} {R R -}
}

# pitches in um: unit tile, slice row; the band is offset from the array by band_shift
set px 4.85
set py 8.25
set hs 2.85
set band_shift 2.13

# bar tracks from the bottom of a block row (two tile rows)
set unary_track {2.0 6.0 10.2 14.3}
set binary_track {4.0 12.2}

drc off
units internal
snap internal
cellname rename (UNNAMED) gyra_core

proc r {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc label_at {text layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $text c $layer
}

# ---- unit array ----

# A unit has its gate vertical: source on the left, drain on the right, gate contact row below.
# The drain is contacted over 0.5 um at its middle only, which keeps the source nets light.

set array_width [expr {$cols * $px}]
set array_top [expr {$rows * $py}]
proc tile_x {col} { global px; expr {$col * $px} }
proc tile_y {row} { global rows py; expr {($rows - 1 - $row) * $py} }
set drain_y 4.345

# tap row and VSSA strap along the bottom of a tile row, stacked up to the met5 straps
proc tap_row {y} {
    global array_width cols px
    r psd 0 $y $array_width [expr {$y + 0.25}]
    r psc 0.15 [expr {$y + 0.04}] [expr {$array_width - 0.15}] [expr {$y + 0.21}]
    r li 0.07 [expr {$y + 0.04}] [expr {$array_width - 0.07}] [expr {$y + 0.21}]
    r mcon 0.15 [expr {$y + 0.04}] [expr {$array_width - 0.15}] [expr {$y + 0.21}]
    r m1 0 [expr {$y + 0.0}] [expr {$array_width + 3.5}] [expr {$y + 0.29}]
    for {set col 1} {$col < $cols} {incr col 2} {
        set x [tile_x $col]
        r v1 [expr {$x + 0.1}] [expr {$y + 0.015}] [expr {$x + 2.3}] [expr {$y + 0.275}]
        r m2 [expr {$x + 0.05}] [expr {$y - 0.03}] [expr {$x + 2.35}] [expr {$y + 0.32}]
        r v2 [expr {$x + 0.1}] [expr {$y + 0.005}] [expr {$x + 2.3}] [expr {$y + 0.285}]
        r m3 [expr {$x + 0.05}] [expr {$y - 0.06}] [expr {$x + 2.35}] [expr {$y + 0.35}]
        r v3 [expr {$x + 0.1}] [expr {$y - 0.015}] [expr {$x + 2.3}] [expr {$y + 0.305}]
        r m4 [expr {$x + 0.0}] [expr {$y - 0.1}] [expr {$x + 2.4}] [expr {$y + 1.1}]
        r v4 [expr {$x + 0.01}] [expr {$y - 0.09}] [expr {$x + 1.19}] [expr {$y + 1.09}]
    }
}

proc unit {row col} {
    global py role drain_y
    set x [tile_x $col]
    set y [tile_y $row]
    r ndiff $x [expr {$y + 0.845}] [expr {$x + 4.58}] [expr {$y + 7.845}]
    r poly [expr {$x + 0.29}] [expr {$y + 0.405}] [expr {$x + 4.29}] [expr {$y + 7.975}]
    r pc [expr {$x + 0.45}] [expr {$y + 0.485}] [expr {$x + 4.13}] [expr {$y + 0.655}]
    r li [expr {$x + 0.37}] [expr {$y + 0.485}] [expr {$x + 4.21}] [expr {$y + 0.655}]
    # source, strapped up to the next tile row's VSSA
    r ndc [expr {$x + 0.06}] [expr {$y + 0.91}] [expr {$x + 0.23}] [expr {$y + 7.78}]
    r li [expr {$x + 0.06}] [expr {$y + 0.83}] [expr {$x + 0.23}] [expr {$y + 7.86}]
    r mcon [expr {$x + 0.06}] [expr {$y + 0.91}] [expr {$x + 0.23}] [expr {$y + 7.78}]
    r m1 [expr {$x + 0.0}] [expr {$y + 0.88}] [expr {$x + 0.29}] [expr {$y + $py + 0.1}]
    # drain
    set yd [expr {$y + $drain_y}]
    r ndc [expr {$x + 4.35}] [expr {$yd - 0.255}] [expr {$x + 4.52}] [expr {$yd + 0.255}]
    r li [expr {$x + 4.35}] [expr {$yd - 0.335}] [expr {$x + 4.52}] [expr {$yd + 0.335}]
    r mcon [expr {$x + 4.35}] [expr {$yd - 0.085}] [expr {$x + 4.52}] [expr {$yd + 0.085}]
    r m1 [expr {$x + 4.28}] [expr {$yd - 0.16}] [expr {$x + 4.6}] [expr {$yd + 0.16}]
    if {$role($row,$col) eq "D"} {
        # dummy: gate down to the tap, drain up to the next VSSA strap
        r li [expr {$x + 0.37}] [expr {$y + 0.04}] [expr {$x + 0.54}] [expr {$y + 0.655}]
        r m1 [expr {$x + 4.28}] $yd [expr {$x + 4.6}] [expr {$y + $py + 0.1}]
    } else {
        r mcon [expr {$x + 2.285}] [expr {$y + 0.485}] [expr {$x + 2.455}] [expr {$y + 0.655}]
    }
}

for {set row 0} {$row < $rows} {incr row} {
    set y [tile_y $row]
    tap_row $y
    # VBN line of the row, joined to the strap on the right
    if {$row > 0 && $row < $rows - 1} {
        r m1 0 [expr {$y + 0.43}] [expr {$array_width + 1.5}] [expr {$y + 0.715}]
        r v1 [expr {$array_width + 1.12}] [expr {$y + 0.44}] [expr {$array_width + 1.38}] [expr {$y + 0.7}]
    }
    for {set col 0} {$col < $cols} {incr col} {
        unit $row $col
    }
}
tap_row $array_top

# ---- source trees ----

# Each group's quarters are joined in both halves by a met3 bar, and its met4 trunk picks up both
# bars and runs on through its cell. A riser on the drain side of each block column joins the two
# units there to the bar. Unary bars all run between the outermost quarters' risers, so every unary
# group carries the same metal; the replica's run on to its trunk at the end of the band.

set band_y [expr {$array_top + 4.5}]
set cell_top [expr {$band_y + 15 * $hs}]

set column 0
foreach cell $band {
    set group [lindex $cell 0]
    set cell_x($group) [expr {$band_shift + ($column + 0.5) * $px}]
    set trunk_x($group) [expr {$cell_x($group) - 1.53}]
    incr column
}

# block rows counted from the top: the top half's block row b holds rows 1+2b and 2+2b
proc block_bottom {b half} {
    expr {$half eq "top" ? [tile_y [expr {2 + 2 * $b}]] : [tile_y [expr {16 - 2 * $b}]]}
}

# met2 riser in a tile column from the drains of the given tile rows to a bar at y_track
proc riser {col drain_rows y_track} {
    global drain_y
    set x [expr {[tile_x $col] + 4.44}]
    set ys [list $y_track]
    foreach row $drain_rows {
        set yd [expr {[tile_y $row] + $drain_y}]
        r v1 [expr {$x - 0.13}] [expr {$yd - 0.13}] [expr {$x + 0.13}] [expr {$yd + 0.13}]
        lappend ys $yd
    }
    set ys [lsort -real $ys]
    r m2 [expr {$x - 0.13}] [expr {[lindex $ys 0] - 0.16}] [expr {$x + 0.13}] [expr {[lindex $ys end] + 0.16}]
    r m2 [expr {$x - 0.19}] [expr {$y_track - 0.19}] [expr {$x + 0.19}] [expr {$y_track + 0.19}]
    r v2 [expr {$x - 0.14}] [expr {$y_track - 0.14}] [expr {$x + 0.14}] [expr {$y_track + 0.14}]
    r m3 [expr {$x - 0.2}] [expr {$y_track - 0.2}] [expr {$x + 0.2}] [expr {$y_track + 0.2}]
    return $x
}
proc bar {y x1 x2} {
    r m3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.15}]
}
proc tap_trunk {x y} {
    r m3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    r v3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# unary groups and the replica
set left_end [expr {[tile_x 1] + 4.44}]
set right_end [expr {[tile_x 18] + 4.44}]
for {set b 0} {$b < 4} {incr b} {
    for {set k 0} {$k < 4} {incr k} {
        set group [lindex $blocks $b $k]
        foreach half {top bottom} track [list [lindex $unary_track $k] [lindex $unary_track [expr {3 - $k}]]] {
            set y0 [block_bottom $b $half]
            set rows_here [expr {$half eq "top" ? [list [expr {1 + 2 * $b}] [expr {2 + 2 * $b}]] : [list [expr {15 - 2 * $b}] [expr {16 - 2 * $b}]]}]
            set ty [expr {$y0 + $track}]
            foreach col [list [expr {1 + 2 * $k}] [expr {2 + 2 * $k}] [expr {17 - 2 * $k}] [expr {18 - 2 * $k}]] {
                riser $col $rows_here $ty
            }
            bar $ty [expr {min($left_end, $trunk_x($group))}] [expr {max($right_end, $trunk_x($group))}]
            tap_trunk $trunk_x($group) $ty
            set lowest($group) $ty
        }
    }
}

# binary groups in the centre columns 9 and 10, each bar running out to its trunk
proc binary_branch {group tiles y_track} {
    global trunk_x
    set xs {}
    foreach {col rows_here} $tiles {
        lappend xs [riser $col $rows_here $y_track]
    }
    bar $y_track [expr {min([tcl::mathfunc::min {*}$xs], $trunk_x($group))}] [expr {max([tcl::mathfunc::max {*}$xs], $trunk_x($group))}]
    tap_trunk $trunk_x($group) $y_track
}
lassign $binary_track low high
foreach half {top bottom} {
    set y0 [block_bottom 2 $half]
    set pair [expr {$half eq "top" ? {5 6} : {11 12}}]
    binary_branch B3 [list 9 $pair 10 $pair] [expr {$y0 + $low}]
}
set y0 [block_bottom 3 top]
binary_branch B2 {9 7 10 7} [expr {$y0 + $high}]
binary_branch B1 {9 8} [expr {$y0 + $low}]
binary_branch B0 {10 8} [expr {$y0 + $low}]
set lowest(B0) [expr {$y0 + $low}]
set y0 [block_bottom 3 bottom]
binary_branch B2 {9 10 10 10} [expr {$y0 + $low}]
binary_branch B1 {10 9} [expr {$y0 + $high}]
set lowest(B2) [expr {$y0 + $low}]
set lowest(B1) [expr {$y0 + $high}]
set lowest(B3) [expr {[block_bottom 2 bottom] + $low}]

# VSSA: met5 straps over the array, a 10 um met5 bus along the bottom
for {set col 1} {$col < $cols} {incr col 2} {
    set x [tile_x $col]
    r m5 [expr {$x - 0.9}] -4.0 [expr {$x + 2.1}] [expr {$array_top + 1.4}]
}
r m5 0 -11.0 $array_width -1.0

# VBN strap on the right
r m2 [expr {$array_width + 1.0}] [expr {[tile_y 16] + 0.4}] [expr {$array_width + 1.5}] [expr {$array_top + 3.0}]

# ---- switched cells and replica cascode ----

# A slice is one diffusion: the cascode stem with its source (CS) below, the island X above its gate,
# and two switch legs rising from X, each with its gate and drain. Only the three gates touch X.
# (x0, y0) is the lower left corner of the stem. The left leg's gate and drain belong to the pair
# side on the cell's left (SP and IOUTP in even columns, SN and IOUTN in odd ones).

proc stem {x0 y0 gate} {
    r ndiff $x0 $y0 [expr {$x0 + 1.5}] [expr {$y0 + 0.665}]
    r poly [expr {$x0 - 0.985}] [expr {$y0 + 0.29}] [expr {$x0 + 1.63}] [expr {$y0 + 0.59}]
    r poly [expr {$x0 - 0.985}] [expr {$y0 + 0.1}] [expr {$x0 - 0.655}] [expr {$y0 + 0.29}]
    r pc [expr {$x0 - 0.905}] [expr {$y0 + 0.18}] [expr {$x0 - 0.735}] [expr {$y0 + 0.35}]
    r ndc [expr {$x0 + 0.065}] [expr {$y0 + 0.06}] [expr {$x0 + 1.435}] [expr {$y0 + 0.23}]
    r li [expr {$x0 - 0.015}] [expr {$y0 + 0.06}] [expr {$x0 + 1.515}] [expr {$y0 + 0.23}]
    # cascode gate down to the VBC line, or to the VSSA line for a dummy
    if {$gate eq "VBC"} {
        r li [expr {$x0 - 0.905}] [expr {$y0 - 0.85}] [expr {$x0 - 0.735}] [expr {$y0 + 0.43}]
        r mcon [expr {$x0 - 0.905}] [expr {$y0 - 0.835}] [expr {$x0 - 0.735}] [expr {$y0 - 0.665}]
    } else {
        r li [expr {$x0 - 0.905}] [expr {$y0 - 0.395}] [expr {$x0 - 0.735}] [expr {$y0 + 0.43}]
        r mcon [expr {$x0 - 0.905}] [expr {$y0 - 0.395}] [expr {$x0 - 0.735}] [expr {$y0 - 0.225}]
    }
}

# cascode source up to met4 at the left end of its contact, then over to the cell's CS line
proc source_stack {x0 y0} {
    r mcon [expr {$x0 + 0.065}] [expr {$y0 + 0.06}] [expr {$x0 + 0.235}] [expr {$y0 + 0.23}]
    r m1 [expr {$x0 - 0.01}] [expr {$y0 + 0.0}] [expr {$x0 + 0.31}] [expr {$y0 + 0.29}]
    r v1 [expr {$x0 + 0.02}] [expr {$y0 + 0.015}] [expr {$x0 + 0.28}] [expr {$y0 + 0.275}]
    r m2 [expr {$x0 - 0.04}] [expr {$y0 - 0.04}] [expr {$x0 + 0.34}] [expr {$y0 + 0.33}]
    r v2 [expr {$x0 + 0.01}] [expr {$y0 + 0.005}] [expr {$x0 + 0.29}] [expr {$y0 + 0.285}]
    r m3 [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x0 + 0.4}] [expr {$y0 + 0.39}]
    r v3 [expr {$x0 - 0.01}] [expr {$y0 - 0.015}] [expr {$x0 + 0.31}] [expr {$y0 + 0.305}]
    r m4 [expr {$x0 - 0.98}] [expr {$y0 - 0.1}] [expr {$x0 + 0.35}] [expr {$y0 + 0.39}]
}

# drain contact of a switch leg, centred on xd, up to met1
proc drain_contact {xd y0} {
    r mcon [expr {$xd - 0.085}] [expr {$y0 + 1.12}] [expr {$xd + 0.085}] [expr {$y0 + 1.29}]
    r m1 [expr {$xd - 0.16}] [expr {$y0 + 1.045}] [expr {$xd + 0.16}] [expr {$y0 + 1.365}]
}
# from a drain's met1 up to met3, and a met3 stub over to the output line at xl
proc drain_to_line {xd y0 xl} {
    r v1 [expr {$xd - 0.13}] [expr {$y0 + 1.075}] [expr {$xd + 0.13}] [expr {$y0 + 1.335}]
    r m2 [expr {$xd - 0.19}] [expr {$y0 + 1.04}] [expr {$xd + 0.19}] [expr {$y0 + 1.37}]
    r v2 [expr {$xd - 0.14}] [expr {$y0 + 1.065}] [expr {$xd + 0.14}] [expr {$y0 + 1.345}]
    r m3 [expr {min($xd, $xl) - 0.215}] [expr {$y0 + 1.03}] [expr {max($xd, $xl) + 0.215}] [expr {$y0 + 1.38}]
}
# from a drain's met1 along a met1 jog above the slice to the output line at xl
proc drain_jog {xd y0 xl} {
    r m1 [expr {min($xd, $xl) - 0.16}] [expr {$y0 + 1.52}] [expr {max($xd, $xl) + 0.16}] [expr {$y0 + 1.78}]
    r m1 [expr {$xd - 0.16}] [expr {$y0 + 1.045}] [expr {$xd + 0.16}] [expr {$y0 + 1.78}]
    r v1 [expr {$xl - 0.13}] [expr {$y0 + 1.52}] [expr {$xl + 0.13}] [expr {$y0 + 1.78}]
    r m2 [expr {$xl - 0.19}] [expr {$y0 + 1.46}] [expr {$xl + 0.19}] [expr {$y0 + 1.84}]
    r v2 [expr {$xl - 0.14}] [expr {$y0 + 1.51}] [expr {$xl + 0.14}] [expr {$y0 + 1.79}]
    r m3 [expr {$xl - 0.2}] [expr {$y0 + 1.46}] [expr {$xl + 0.2}] [expr {$y0 + 1.84}]
}

proc slice {x0 y0 kind} {
    if {$kind eq "A"} {
        stem $x0 $y0 VBC
        source_stack $x0 $y0
    } else {
        stem $x0 $y0 VSSA
        r mcon [expr {$x0 + 0.065}] [expr {$y0 + 0.06}] [expr {$x0 + 0.405}] [expr {$y0 + 0.23}]
        r m1 [expr {$x0 + 0.035}] [expr {$y0 - 0.46}] [expr {$x0 + 0.465}] [expr {$y0 + 0.29}]
    }
    # island and legs
    r ndiff [expr {$x0 - 0.485}] [expr {$y0 + 0.665}] [expr {$x0 + 1.985}] [expr {$y0 + 0.84}]
    r ndiff [expr {$x0 - 0.485}] [expr {$y0 + 0.84}] [expr {$x0 + 0.515}] [expr {$y0 + 1.355}]
    r ndiff [expr {$x0 + 0.985}] [expr {$y0 + 0.84}] [expr {$x0 + 1.985}] [expr {$y0 + 1.355}]
    # switch gates and their contacts, up to the pad lines on met2
    foreach {g1 g2 p1 p2 c1 c2 l1 l2} {-0.615 0.645 -0.945 -0.615 -0.865 -0.695 -0.91 -0.65
                                         0.855 2.115 2.115 2.445 2.195 2.365 2.15 2.41} {
        r poly [expr {$x0 + $g1}] [expr {$y0 + 0.915}] [expr {$x0 + $g2}] [expr {$y0 + 1.065}]
        r poly [expr {$x0 + $p1}] [expr {$y0 + 0.855}] [expr {$x0 + $p2}] [expr {$y0 + 1.125}]
        r pc [expr {$x0 + $c1}] [expr {$y0 + 0.905}] [expr {$x0 + $c2}] [expr {$y0 + 1.075}]
        r li [expr {$x0 + $c1}] [expr {$y0 + 0.815}] [expr {$x0 + $c2}] [expr {$y0 + 1.165}]
        r mcon [expr {$x0 + $c1}] [expr {$y0 + 0.905}] [expr {$x0 + $c2}] [expr {$y0 + 1.075}]
        r m1 [expr {$x0 + $l1 - 0.03}] [expr {$y0 + 0.83}] [expr {$x0 + $l2 + 0.03}] [expr {$y0 + 1.15}]
        r v1 [expr {$x0 + $l1}] [expr {$y0 + 0.86}] [expr {$x0 + $l2}] [expr {$y0 + 1.12}]
    }
    # drains, each to the output line on its own side, or across for a crossed dummy
    r ndc [expr {$x0 - 0.42}] [expr {$y0 + 1.12}] [expr {$x0 + 0.45}] [expr {$y0 + 1.29}]
    r ndc [expr {$x0 + 1.05}] [expr {$y0 + 1.12}] [expr {$x0 + 1.92}] [expr {$y0 + 1.29}]
    r li [expr {$x0 - 0.5}] [expr {$y0 + 1.12}] [expr {$x0 + 0.53}] [expr {$y0 + 1.29}]
    r li [expr {$x0 + 0.97}] [expr {$y0 + 1.12}] [expr {$x0 + 2.0}] [expr {$y0 + 1.29}]
    set left [expr {$x0 - 0.05}]
    set right [expr {$x0 + 1.55}]
    set left_line [expr {$x0 - 1.675}]
    set right_line [expr {$x0 + 3.175}]
    drain_contact $left $y0
    drain_contact $right $y0
    switch $kind {
        A - S {
            drain_to_line $left $y0 $left_line
            drain_to_line $right $y0 $right_line
        }
        XA {
            drain_jog $left $y0 $right_line
            drain_to_line $right $y0 $left_line
        }
        XB {
            drain_to_line $left $y0 $right_line
            drain_jog $right $y0 $left_line
        }
    }
}

# replica finger: the stem alone, its drain on VBN through the met2 line at x0 - 0.78
proc replica_finger {x0 y0} {
    stem $x0 $y0 VBC
    source_stack $x0 $y0
    r ndiff $x0 [expr {$y0 + 0.665}] [expr {$x0 + 1.5}] [expr {$y0 + 0.88}]
    r ndc [expr {$x0 + 0.065}] [expr {$y0 + 0.645}] [expr {$x0 + 1.435}] [expr {$y0 + 0.815}]
    r li [expr {$x0 - 0.015}] [expr {$y0 + 0.645}] [expr {$x0 + 1.515}] [expr {$y0 + 0.815}]
    r mcon [expr {$x0 + 0.065}] [expr {$y0 + 0.645}] [expr {$x0 + 0.235}] [expr {$y0 + 0.815}]
    r m1 [expr {$x0 - 0.94}] [expr {$y0 + 0.6}] [expr {$x0 + 0.295}] [expr {$y0 + 0.89}]
    r v1 [expr {$x0 - 0.91}] [expr {$y0 + 0.615}] [expr {$x0 - 0.65}] [expr {$y0 + 0.875}]
}

# slice rows: VBC and VSSA lines across the band, strapped at both ends
set band_left $band_shift
set band_right [expr {$band_shift + $cols * $px}]
for {set j 0} {$j < 16} {incr j} {
    set y0 [expr {$band_y + $j * $hs}]
    r m1 [expr {$band_left - 2.6}] [expr {$y0 - 0.9}] [expr {$band_right + 2.6}] [expr {$y0 - 0.6}]
    r v1 [expr {$band_left - 2.53}] [expr {$y0 - 0.88}] [expr {$band_left - 2.27}] [expr {$y0 - 0.62}]
    r v1 [expr {$band_right + 2.27}] [expr {$y0 - 0.88}] [expr {$band_right + 2.53}] [expr {$y0 - 0.62}]
    r m1 [expr {$band_left - 1.0}] [expr {$y0 - 0.46}] [expr {$band_right + 1.0}] [expr {$y0 - 0.16}]
    r v1 [expr {$band_left - 0.93}] [expr {$y0 - 0.44}] [expr {$band_left - 0.67}] [expr {$y0 - 0.18}]
    r v1 [expr {$band_right + 0.67}] [expr {$y0 - 0.44}] [expr {$band_right + 0.93}] [expr {$y0 - 0.18}]
    for {set col 0} {$col <= $cols} {incr col} {
        set x [expr {$band_left + $col * $px}]
        r mcon [expr {$x - 0.085}] [expr {$y0 - 0.395}] [expr {$x + 0.085}] [expr {$y0 - 0.225}]
    }
}
# taps between the cells
for {set col 0} {$col <= $cols} {incr col} {
    set x [expr {$band_left + $col * $px}]
    r psd [expr {$x - 0.205}] [expr {$band_y - 1.0}] [expr {$x + 0.205}] [expr {$cell_top + 1.7}]
    r psc [expr {$x - 0.085}] [expr {$band_y - 0.88}] [expr {$x + 0.085}] [expr {$cell_top + 1.58}]
    r li [expr {$x - 0.085}] [expr {$band_y - 0.96}] [expr {$x + 0.085}] [expr {$cell_top + 1.66}]
}
r m2 [expr {$band_left - 2.6}] [expr {$band_y - 0.9}] [expr {$band_left - 2.2}] [expr {$cell_top + 0.5}]
r m2 [expr {$band_right + 2.2}] [expr {$band_y - 0.9}] [expr {$band_right + 2.6}] [expr {$cell_top + 0.5}]
foreach x [list [expr {$band_left - 1.0}] [expr {$band_right + 0.6}]] {
    r m2 $x [expr {$array_top - 0.03}] [expr {$x + 0.4}] [expr {$cell_top + 0.5}]
    r v1 [expr {$x + 0.07}] [expr {$array_top + 0.015}] [expr {$x + 0.33}] [expr {$array_top + 0.275}]
}

# cells
set bus_y [expr {$cell_top + 2.3}]
set column 0
foreach cell $band {
    lassign $cell group kind pair
    set xg $cell_x($group)
    set x0 [expr {$xg - 0.75}]
    set crossed 0
    for {set j 0} {$j < 16} {incr j} {
        set y0 [expr {$band_y + $j * $hs}]
        if {$kind eq "R"} {
            replica_finger $x0 $y0
            continue
        }
        set slice_role [string index $slices($kind) $j]
        # crossed dummies alternate which leg takes the met1 jog, so both outputs get the same metal
        if {$slice_role eq "X"} {
            set slice_role [expr {$crossed % 2 ? "XB" : "XA"}]
            incr crossed
        }
        slice $x0 $y0 $slice_role
    }
    # CS: the trunk runs on through the cell
    r m4 [expr {$xg - 1.695}] [expr {$lowest($group) - 0.25}] [expr {$xg - 1.365}] [expr {$cell_top + 0.4}]
    if {$kind eq "R"} {
        r m2 [expr {$x0 - 0.91}] [expr {$band_y - 2.9}] [expr {$x0 - 0.65}] [expr {$cell_top + 1.0}]
        r v1 [expr {$x0 - 0.91}] [expr {$band_y - 2.87}] [expr {$x0 - 0.65}] [expr {$band_y - 2.61}]
    } else {
        # output lines on met3, left and right, each rising to both buses and joining its own
        set sides [expr {$column % 2 ? {N P} : {P N}}]
        foreach side $sides x [list [expr {$xg - 2.425}] [expr {$xg + 2.425}]] {
            r m3 [expr {$x - 0.2}] [expr {$band_y + 1.03}] [expr {$x + 0.2}] [expr {$bus_y + 5.0}]
            set yv [expr {$side eq "P" ? $bus_y + 0.2 : $bus_y + 3.2}]
            r v3 [expr {$x - 0.16}] $yv [expr {$x + 0.16}] [expr {$yv + 1.6}]
        }
        # switch gate lines, up to the top edge
        foreach side $sides x [list [expr {$x0 - 0.78}] [expr {$x0 + 2.28}]] {
            r m2 [expr {$x - 0.13}] [expr {$band_y + 0.8}] [expr {$x + 0.13}] [expr {$bus_y + 6.5}]
            label_at S$side$pair m2 $x [expr {$bus_y + 6.3}]
        }
    }
    incr column
}

# output buses
r m4 [expr {$band_left - 1.0}] $bus_y [expr {$band_right + 1.0}] [expr {$bus_y + 2.0}]
r m4 [expr {$band_left - 1.0}] [expr {$bus_y + 3.0}] [expr {$band_right + 1.0}] [expr {$bus_y + 5.0}]
label_at IOUTP m4 [expr {$band_left - 0.5}] [expr {$bus_y + 1.0}]
label_at IOUTN m4 [expr {$band_left - 0.5}] [expr {$bus_y + 4.0}]

# replica drains to the array's VBN strap, on met1 through the channel
r m1 [expr {$cell_x(R) - 0.75 - 0.94}] [expr {$band_y - 2.9}] [expr {$array_width + 1.5}] [expr {$band_y - 2.58}]
r v1 [expr {$array_width + 1.12}] [expr {$band_y - 2.87}] [expr {$array_width + 1.38}] [expr {$band_y - 2.61}]

label_at VSSA m5 [expr {$array_width / 2}] -6.0
label_at VBN m2 [expr {$array_width + 1.25}] [expr {$array_top + 2.0}]
label_at VBC m2 [expr {$band_left - 2.4}] [expr {$band_y + 10.0}]

# ---- write ----
file mkdir build/layout
cd build/layout
select top cell
save gyra_core
gds write gyra_core.gds
cd ../..
puts "gyra_core written"
quit -noprompt

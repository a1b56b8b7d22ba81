# grotile abutment blocks: small layouts that lay the leaf cells side by side in
# every mirror the tiler uses, so that signoff checks their junctions (drc, lvs,
# extraction) as it checks any listed cell. They are test structures, not products.
#
# grotile_abut_dummy: five rows between tap straps,
#     dummy row (mirrored)            T | D   | D'  | D   | D'  | T
#     bitcell row                     T | D   | B'  | B   | D'  | T
#     bitcell row (mirrored)          T | D   | B'  | B   | D'  | T
#     bitcell row                     T | D   | B'  | B   | D'  | T
#     dummy row (mirrored)            T | D   | D'  | D   | D'  | T
#   (T tap strap, D dummy, B beta-1.0 bitcell; ' mirrored about the vertical axis;
#   rows alternate, so each bitcell row meets a dummy row across both a VDD and a
#   VSS rail, and each cell meets the others side by side.)
# grotile_abut_precharge: a column of four beta-1.0 bitcell rows between straps,
#   the lowest mirrored so that the top edge is a VDD rail, under a precharge cell.
# Rows are mirrored about the horizontal axis, columns about the vertical one.

namespace eval grotile {}

# Place a cell with its lower left corner at (x, y) um; flip "v" mirrors it about
# the horizontal axis, "h" about the vertical one, "" leaves it.
proc grotile::place {cell x y {flip ""}} {
    setbox $x $y $x $y
    if {$flip eq ""} { getcell $cell } else { getcell $cell $flip }
}

proc grotile::abut_row {cells y flip_row x0 widths} {
    set x $x0
    foreach entry $cells {
        lassign $entry cell side
        set f [expr {$flip_row ? ($side ? "180" : "v") : ($side ? "h" : "")}]
        place $cell $x $y $f
        set x [expr {$x + [dict get $widths $cell]}]
    }
    return $x
}

proc grotile::abut_dummy_draw {name args} {
    set p [params [dict create] {*}$args]
    set H [dict get $p height]
    set widths [dict create grotile_tap 0.92 grotile_dummy 5.52 grotile_bitcell_b10 5.52]
    load $name -force
    set T [list grotile_tap 0]
    set dummies [list $T {grotile_dummy 0} {grotile_dummy 1} {grotile_dummy 0} {grotile_dummy 1} $T]
    set cells [list $T {grotile_dummy 0} {grotile_bitcell_b10 1} {grotile_bitcell_b10 0} {grotile_dummy 1} $T]
    set rows [list [list $dummies 1] [list $cells 0] [list $cells 1] [list $cells 0] [list $dummies 1]]
    set y 0
    foreach row $rows {
        lassign $row list flip
        set W [abut_row $list $y $flip 0 $widths]
        set y [expr {$y + $H}]
    }
    # ports: the wordline of each bitcell row, the bitlines of both bitcell columns,
    # the rails (joined row to row through the straps' metal2)
    set bx [expr {0.92 + 5.52}]
    for {set r 1} {$r <= 3} {incr r} {
        set y0 [expr {$r * $H}]
        set wl [expr {$r % 2 ? [list [expr {$y0 + [dict get $p wl_y0]}] [expr {$y0 + [dict get $p wl_y1]}]] \
                              : [list [expr {$y0 + $H - [dict get $p wl_y1]}] [expr {$y0 + $H - [dict get $p wl_y0]}]]}]
        pin WL[expr {$r - 1}] metal1 $bx [lindex $wl 0] [expr {$bx + 11.04}] [lindex $wl 1] $r input
    }
    pin BLB0 metal2 [expr {$bx + 0.17}] $H [expr {$bx + 0.47}] [expr {4 * $H}] 4
    pin BL0  metal2 [expr {$bx + 5.05}] $H [expr {$bx + 5.35}] [expr {4 * $H}] 5
    pin BL1  metal2 [expr {$bx + 5.52 + 0.17}] $H [expr {$bx + 5.52 + 0.47}] [expr {4 * $H}] 6
    pin BLB1 metal2 [expr {$bx + 5.52 + 5.05}] $H [expr {$bx + 5.52 + 5.35}] [expr {4 * $H}] 7
    pin VDD metal2 0.55 0 0.83 [expr {5 * $H}] 8 inout power
    pin VSS metal2 0.09 0 0.37 [expr {5 * $H}] 9 inout ground
    property FIXED_BBOX "0 0 [iu $W] [iu [expr {5 * $H}]]"
    return $p
}

proc grotile::abut_precharge_draw {name args} {
    set p [params [dict create] {*}$args]
    set H [dict get $p height]
    set widths [dict create grotile_tap 0.92 grotile_bitcell_b10 5.52]
    load $name -force
    set cells [list {grotile_tap 0} {grotile_bitcell_b10 0} {grotile_tap 0}]
    foreach r {0 1 2 3} {
        set W [abut_row $cells [expr {$r * $H}] [expr {$r % 2 == 0}] 0 $widths]
    }
    place grotile_precharge 0.92 [expr {4 * $H}]
    for {set r 0} {$r < 4} {incr r} {
        set y0 [expr {$r * $H}]
        set wl [expr {$r % 2 ? [list [expr {$y0 + [dict get $p wl_y0]}] [expr {$y0 + [dict get $p wl_y1]}]] \
                              : [list [expr {$y0 + $H - [dict get $p wl_y1]}] [expr {$y0 + $H - [dict get $p wl_y0]}]]}]
        pin WL$r metal1 0 [lindex $wl 0] $W [lindex $wl 1] [expr {$r + 1}] input
    }
    pin BL  metal2 [expr {0.92 + 0.17}] 0 [expr {0.92 + 0.47}] [expr {4 * $H}] 5
    pin BLB metal2 [expr {0.92 + 5.05}] 0 [expr {0.92 + 5.35}] [expr {4 * $H}] 6
    pin PRE_N metal1 0.92 [expr {4 * $H + 3.02}] 6.44 [expr {4 * $H + 3.42}] 7 input
    pin VDD metal2 0.55 0 0.83 [expr {4 * $H}] 8 inout power
    pin VSS metal2 0.09 0 0.37 [expr {4 * $H}] 9 inout ground
    property FIXED_BBOX "0 0 [iu $W] [iu [expr {4 * $H + 5.0}]]"
    return $p
}

# grotile abutment test structures: the leaf cells side by side in the tiler's mirrors

namespace eval grotile {}
source [file join [file dirname [info script]] bitcell.tcl]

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
    lassign [bitline_tracks $bx 1] bl0 bl0r blb0 blb0r
    lassign [bitline_tracks [expr {$bx + 5.52}] 0] bl1 bl1r blb1 blb1r
    pin BLB0 metal2 $blb0 $H $blb0r [expr {4 * $H}] 4
    pin BL0  metal2 $bl0 $H $bl0r [expr {4 * $H}] 5
    pin BL1  metal2 $bl1 $H $bl1r [expr {4 * $H}] 6
    pin BLB1 metal2 $blb1 $H $blb1r [expr {4 * $H}] 7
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
    set cells [list {grotile_tap 0} {grotile_bitcell_b10 0} {grotile_tap 0} {grotile_bitcell_b10 1} {grotile_tap 0}]
    foreach r {0 1 2 3} {
        set W [abut_row $cells [expr {$r * $H}] [expr {$r % 2 == 0}] 0 $widths]
    }
    # two precharge cells across the middle strap, the filler bridging them
    set second [expr {0.92 + 5.52 + 0.92}]
    place grotile_precharge 0.92 [expr {4 * $H}]
    place grotile_precharge_strap 6.44 [expr {4 * $H}]
    place grotile_precharge $second [expr {4 * $H}] h
    for {set r 0} {$r < 4} {incr r} {
        set y0 [expr {$r * $H}]
        set wl [expr {$r % 2 ? [list [expr {$y0 + [dict get $p wl_y0]}] [expr {$y0 + [dict get $p wl_y1]}]] \
                              : [list [expr {$y0 + $H - [dict get $p wl_y1]}] [expr {$y0 + $H - [dict get $p wl_y0]}]]}]
        pin WL$r metal1 0 [lindex $wl 0] $W [lindex $wl 1] [expr {$r + 1}] input
    }
    lassign [bitline_tracks 0.92 0] bl0 bl0r blb0 blb0r
    lassign [bitline_tracks $second 1] bl1 bl1r blb1 blb1r
    pin BL0  metal2 $bl0 0 $bl0r [expr {4 * $H}] 5
    pin BLB0 metal2 $blb0 0 $blb0r [expr {4 * $H}] 6
    pin BL1  metal2 $bl1 0 $bl1r [expr {4 * $H}] 7
    pin BLB1 metal2 $blb1 0 $blb1r [expr {4 * $H}] 8
    pin PRE_N metal1 0.92 [expr {4 * $H + 3.02}] [expr {$second + 5.52}] [expr {4 * $H + 3.42}] 9 input
    pin VDD metal2 0.55 0 0.83 [expr {4 * $H}] 10 inout power
    pin VSS metal2 0.09 0 0.37 [expr {4 * $H}] 11 inout ground
    property FIXED_BBOX "0 0 [iu $W] [iu [expr {4 * $H + 5.0}]]"
    return $p
}

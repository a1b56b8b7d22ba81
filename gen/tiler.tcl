# grotile tiler: arrays and bench columns of the signed-off leaf cells

namespace eval grotile {}
source [file join [file dirname [info script]] bitcell.tcl]
source [file join [file dirname [info script]] tap.tcl]
source [file join [file dirname [info script]] precharge.tcl]
source [file join [file dirname [info script]] ring.tcl]

proc grotile::tiler_defaults {} {
    return [dict create \
        rows        8     \
        cols        8     \
        beta        1.0   \
        kind        array \
        strap_every 1     \
        gap         1.0   \
        ring_w      0.60  \
        ring_pitch  0.50  \
        stub        0.50  \
        wl_via_x    0.30  \
    ]
}

proc grotile::tiler_check {p} {
    dict with p {}
    foreach key {rows cols strap_every} {
        set v [dict get $p $key]
        if {![string is integer -strict $v] || $v < 1} { error "tiler: $key must be a whole number of 1 or more, not '$v'" }
    }
    if {[lsearch -exact {1.0 1.5 2.0} $beta] < 0} { error "tiler: unknown beta '$beta' (1.0, 1.5 or 2.0)" }
    if {[lsearch -exact {array column} $kind] < 0} { error "tiler: unknown kind '$kind' (array or column)" }
    if {$kind eq "column" && $cols != 1} { error "tiler: a column has one column, not $cols" }
}

# The columns left to right, each {kind index mirrored}: kind tap, dummy or core;
# index counts each kind from the left.
proc grotile::tiler_columns {p} {
    dict with p {}
    set list {}
    if {$kind eq "array"} { lappend list [list dummy 0 1] }
    lappend list [list tap 0 0]
    set taps 1
    for {set c 0} {$c < $cols} {incr c} {
        lappend list [list core $c [expr {$kind eq "array" ? ($c % 2 == 0) : 0}]]
        if {$c < $cols - 1 && ($c + 1) % $strap_every == 0} {
            lappend list [list tap $taps 0]
            incr taps
        }
    }
    lappend list [list tap $taps 0]
    if {$kind eq "array"} { lappend list [list dummy 1 0] }
    return $list
}

proc grotile::tiler_draw {name args} {
    set p [params [tiler_defaults] {*}$args]
    tiler_check $p
    dict with p {}
    set bitcell grotile_bitcell_b[string map {. {}} $beta]
    set tap [tap_defaults]
    set cell_w [dict get [bitcell_defaults] width]
    set tap_w [dict get $tap width]
    set pre [precharge_defaults]
    set pre_h [dict get $pre pheight]
    set H $height
    set columns [tiler_columns $p]
    set nrows [expr {$rows + 2}]
    load $name -force

    # offsets: the stubs and the ring lie left of and below the array
    set margin [expr {$stub + $ring_w + $gap}]
    set ox $margin
    set oy $margin
    set array_w 0.0
    foreach column $columns {
        set array_w [expr {$array_w + ([lindex $column 0] eq "tap" ? $tap_w : $cell_w)}]
    }
    set pre_y [expr {$oy + $nrows * $H}]
    set array_h [expr {$nrows * $H + $pre_h}]

    # rows: dummy, core rows 0 .. rows-1, dummy; mirrored in turn so that the top
    # row's VDD rail meets the precharge row
    set x_of {}
    set tap_x {}
    for {set row 0} {$row < $nrows} {incr row} {
        set y [expr {$oy + $row * $H}]
        set flip_row [expr {($nrows - 1 - $row) % 2}]
        set x $ox
        foreach column $columns {
            lassign $column what index mirrored
            set f [expr {$flip_row ? ($mirrored ? "180" : "v") : ($mirrored ? "h" : "")}]
            set core_row [expr {$row >= 1 && $row <= $rows}]
            switch $what {
                tap {
                    place grotile_tap $x $y $f xt_r${row}_s$index
                    set w $tap_w
                }
                dummy {
                    place grotile_dummy $x $y $f xd_r${row}_[lindex {l r} $index]
                    set w $cell_w
                }
                core {
                    if {$core_row} {
                        place $bitcell $x $y $f xb_r[expr {$row - 1}]_c$index
                    } else {
                        place grotile_dummy $x $y $f xd_[expr {$row ? "t" : "b"}]_c$index
                    }
                    dict set x_of $index [list $x $mirrored]
                    set w $cell_w
                }
            }
            if {$row == 0 && $what eq "tap"} { lappend tap_x $x }
            set x [expr {$x + $w}]
        }
    }

    # precharge row: a precharge cell over each core column, a filler over each inner strap
    set x $ox
    foreach column $columns {
        lassign $column what index mirrored
        set w [expr {$what eq "tap" ? $tap_w : $cell_w}]
        if {$what eq "core"} {
            place grotile_precharge $x $pre_y [expr {$mirrored ? "h" : ""}] xp_c$index
            set last_pre [expr {$x + $w}]
        } elseif {$what eq "tap" && $index > 0 && $index < [llength $tap_x] - 1} {
            place grotile_precharge_strap $x $pre_y "" xf_s$index
        }
        set x [expr {$x + $w}]
    }

    # ring round all
    set ring_x [expr {$ox - $gap - $ring_w}]
    set ring_y [expr {$oy - $gap - $ring_w}]
    set inner_w [expr {$array_w + 2 * $gap}]
    set inner_h [expr {$array_h + 2 * $gap}]
    set pieces [ring_pieces $ring_x $ring_y $inner_w $inner_h $ring_w]
    foreach piece $pieces {
        ring_piece {*}$piece $ring_pitch
    }
    set ring_top [expr {$ring_y + $inner_h + 2 * $ring_w}]
    set ring_right [expr {$ring_x + $inner_w + 2 * $ring_w}]
    set ring_mid_bottom [expr {$ring_y + $ring_w / 2.0}]
    set ring_mid_top [expr {$ring_top - $ring_w / 2.0}]
    set top [expr {$ring_top + $stub}]

    # bitlines: met2 over the dummy rows, up to the precharge row and down past the ring
    set pin_index 0
    dict for {index spot} $x_of {
        lassign $spot x mirrored
        lassign [bitline_tracks $x $mirrored] bl0 bl1 blb0 blb1
        foreach {x0 x1} [list $bl0 $bl1 $blb0 $blb1] {
            rect metal2 $x0 0 $x1 [expr {$oy + $H}]
            rect metal2 $x0 [expr {$pre_y - $H}] $x1 $pre_y
        }
        set bl($index) [list $bl0 $bl1]
        set blb($index) [list $blb0 $blb1]
    }

    # wordlines: met1 over the left dummy, via1 before the ring, met2 out past it
    set wl_y0 [dict get $p wl_y0]
    set wl_y1 [dict get $p wl_y1]
    set left_tap [lindex $tap_x 0]
    for {set r 0} {$r < $rows} {incr r} {
        set row [expr {$r + 1}]
        set y [expr {$oy + $row * $H}]
        if {($nrows - 1 - $row) % 2} {
            set w0 [expr {$y + $H - $wl_y1}]; set w1 [expr {$y + $H - $wl_y0}]
        } else {
            set w0 [expr {$y + $wl_y0}]; set w1 [expr {$y + $wl_y1}]
        }
        set wc [expr {($w0 + $w1) / 2.0}]
        set vx [expr {$ox - $wl_via_x}]
        rect metal1 [expr {$vx - 0.16}] $w0 $left_tap $w1
        via1 $vx $wc x
        rect metal2 0 [expr {$wc - 0.16}] $vx [expr {$wc + 0.16}]
        set wl($r) [list [expr {$wc - 0.16}] [expr {$wc + 0.16}]]
    }

    # VSS: every strap's met2 down to the ring's bottom segment, the side straps' up to
    # its top segment; VDD: the left strap's met2 up past the ring
    set vss_x [dict get $tap vss_m2_x]
    set vdd_x [dict get $tap vdd_m2_x]
    set hm [expr {[dict get $tap m2_w] / 2.0}]
    foreach x $tap_x {
        set xc [expr {$x + $vss_x}]
        rect metal2 [expr {$xc - $hm}] [expr {$ring_mid_bottom - 0.16}] [expr {$xc + $hm}] $oy
        via1 $xc $ring_mid_bottom x
    }
    foreach x [list [lindex $tap_x 0]] {
        set xc [expr {$x + $vss_x}]
        rect metal2 [expr {$xc - $hm}] $pre_y [expr {$xc + $hm}] [expr {$ring_mid_top + 0.16}]
        via1 $xc $ring_mid_top x
    }
    set vdd_c [expr {$left_tap + $vdd_x}]
    rect metal2 [expr {$vdd_c - $hm}] $pre_y [expr {$vdd_c + $hm}] $top

    # PRE_N: met1 on past the last precharge cell, via1, met2 out over the top of the ring
    set pren_y0 [expr {$pre_y + [dict get $pre pren_y0]}]
    set pren_y1 [expr {$pre_y + [dict get $pre pren_y1]}]
    set pren_c [expr {($pren_y0 + $pren_y1) / 2.0}]
    set pren_x [expr {[lindex $tap_x end] + $tap_w / 2.0}]
    rect metal1 $last_pre $pren_y0 [expr {$pren_x + 0.16}] $pren_y1
    via1 $pren_x $pren_c x
    rect metal2 [expr {$pren_x - 0.15}] $pren_c [expr {$pren_x + 0.15}] $top

    # ports
    set n 1
    for {set r 0} {$r < $rows} {incr r} {
        lassign $wl($r) y0 y1
        pin WL\[$r\] metal2 0 $y0 $stub $y1 $n input
        incr n
    }
    foreach side {bl blb} label {BL BLB} {
        for {set c 0} {$c < $cols} {incr c} {
            lassign [set ${side}($c)] x0 x1
            pin $label\[$c\] metal2 $x0 0 $x1 $stub $n
            incr n
        }
    }
    pin PRE_N metal2 [expr {$pren_x - 0.15}] [expr {$top - $stub}] [expr {$pren_x + 0.15}] $top $n input
    incr n
    pin VDD metal2 [expr {$vdd_c - $hm}] [expr {$top - $stub}] [expr {$vdd_c + $hm}] $top $n inout power
    incr n
    lassign [lindex $pieces 4] x0 y0 x1 y1
    pin VSS metal1 $x0 $y0 $x1 $y1 $n inout ground

    set right [expr {$ring_right + $stub}]
    property FIXED_BBOX "0 0 [iu $right] [iu $top]"
    property LEFclass BLOCK
    property grotile_lef hide
    return $p
}

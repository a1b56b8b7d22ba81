# grotile guard ring: a closed p+ substrate ring, contacted to li1 and metal1 all round

namespace eval grotile {}

proc grotile::ring_defaults {} {
    return [dict create \
        inner_w   10.0 \
        inner_h   10.0 \
        ring_w    0.60 \
        pitch     0.50 \
    ]
}

proc grotile::ring_check {p} {
    dict with p {}
    if {$ring_w < $licon + 2 * $licon_tap - 1e-9} { error "ring: $ring_w um is too narrow for a contact" }
    foreach v [list $inner_w $inner_h $ring_w] {
        if {abs($v / 0.005 - round($v / 0.005)) > 1e-6} { error "ring: $v is off the 0.005 um grid" }
    }
    if {$inner_w < 2 * $pitch || $inner_h < 2 * $pitch} { error "ring: the opening is too small" }
}

# One piece of the ring: tap, li1 and metal1 over the rectangle, with a row of tap
# contacts and mcons along its length (or one pair at its centre for a corner).
proc grotile::ring_piece {x0 y0 x1 y1 pitch} {
    rect mvpsd $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    set across [expr {$x1 - $x0 >= $y1 - $y0}]
    set along [expr {$across ? $x1 - $x0 : $y1 - $y0}]
    set margin [expr {0.12 + 0.085 + 0.1}]
    set n [expr {max(1, int(floor(($along - 2 * $margin) / $pitch)) + 1)}]
    set span [expr {($n - 1) * $pitch}]
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set d [expr {$i * $pitch - $span / 2.0}]
        set x [expr {$across ? $xc + $d : $xc}]
        set y [expr {$across ? $yc : $yc + $d}]
        cut mvpsc $x $y
        cut mcon $x $y
    }
}

# The eight pieces of a ring whose outer lower left corner is (x, y): four corners,
# then the bottom, top, left and right segments, each {x0 y0 x1 y1}.
proc grotile::ring_pieces {x y inner_w inner_h w} {
    set X [expr {$x + $inner_w + 2 * $w}]
    set Y [expr {$y + $inner_h + 2 * $w}]
    set xi [expr {$x + $w}]; set yi [expr {$y + $w}]
    set xo [expr {$X - $w}]; set yo [expr {$Y - $w}]
    return [list \
        [list $x $y $xi $yi] [list $xo $y $X $yi] [list $x $yo $xi $Y] [list $xo $yo $X $Y] \
        [list $xi $y $xo $yi] [list $xi $yo $xo $Y] [list $x $yi $xi $yo] [list $xo $yi $X $yo]]
}

proc grotile::ring_draw {name args} {
    set p [params [ring_defaults] {*}$args]
    ring_check $p
    dict with p {}
    load $name -force
    set w $ring_w
    set X [expr {$inner_w + 2 * $w}]
    set Y [expr {$inner_h + 2 * $w}]
    foreach piece [ring_pieces 0 0 $inner_w $inner_h $w] {
        ring_piece {*}$piece $pitch
    }

    # VSS labelled on each straight segment's metal1: one port of four pieces
    pin VSS metal1 $w 0 [expr {$X - $w}] $w 1 inout ground
    pin VSS metal1 $w [expr {$Y - $w}] [expr {$X - $w}] $Y 1 inout ground
    pin VSS metal1 0 $w $w [expr {$Y - $w}] 1 inout ground
    pin VSS metal1 [expr {$X - $w}] $w $X [expr {$Y - $w}] 1 inout ground
    property FIXED_BBOX "0 0 [iu $X] [iu $Y]"
    property LEFclass BLOCK
    return $p
}

# grotile bias-current reference

namespace eval grotile {}
source [file join [file dirname [info script]] ring.tcl]

proc grotile::xres_defaults {} {
    return [dict create \
        xres_w      0.69  \
        xres_end    2.16  \
        xres_space  0.48  \
        xres_drawn_short 0.16 \
    ]
}

# A chain of res_xhigh_po bars joined in series by li1, lower left corner of the
# first bar at (x, y), each bar of model length l (Magic extracts the drawn body
# plus 0.16 um). Returns the centres of the chain's two free ends {x0 y0 x1 y1},
# which carry an mcon and a metal1 pad each.
proc grotile::xres_chain {p x y bars l} {
    dict with p {}
    set body [expr {$l - $xres_drawn_short}]
    set pitch [expr {$xres_w + $xres_space}]
    set top [expr {$y + 2 * $xres_end + $body}]
    for {set i 0} {$i < $bars} {incr i} {
        set x0 [expr {$x + $i * $pitch}]
        set x1 [expr {$x0 + $xres_w}]
        rect xpc $x0 $y $x1 [expr {$y + $xres_end}]
        rect xpres $x0 [expr {$y + $xres_end}] $x1 [expr {$top - $xres_end}]
        rect xpc $x0 [expr {$top - $xres_end}] $x1 $top
        # series links, top and bottom in turn
        if {$i < $bars - 1} {
            if {$i % 2 == 0} {
                rect locali $x1 [expr {$top - $xres_end}] [expr {$x1 + $xres_space}] $top
            } else {
                rect locali $x1 $y [expr {$x1 + $xres_space}] [expr {$y + $xres_end}]
            }
        }
    }

    # free ends: the first bar's bottom, the last bar's far end
    set xa [expr {$x + $xres_w / 2.0}]
    set ya [expr {$y + $xres_end / 2.0}]
    set xb [expr {$x + ($bars - 1) * $pitch + $xres_w / 2.0}]
    set yb [expr {$bars % 2 == 1 ? $top - $xres_end / 2.0 : $ya}]
    foreach {cx cy} [list $xa $ya $xb $yb] {
        rect mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
        rect metal1 [expr {$cx - 0.23}] [expr {$cy - 0.4}] [expr {$cx + 0.23}] [expr {$cy + 0.4}]
    }
    return [list $xa $ya $xb $yb]
}

# Probe of the resistor as the reference draws it: a chain of bars inside a p+ ring.
proc grotile::res_probe_draw {name args} {
    set p [params [dict merge [xres_defaults] [dict create bars 2 l 10.0 gap 1.0 ring_w 0.60 ring_pitch 0.50]] {*}$args]
    dict with p {}
    load $name -force
    set inner_w [expr {2 * $gap + $bars * ($xres_w + $xres_space) - $xres_space}]
    set inner_h [expr {2 * $gap + 2 * $xres_end + $l - $xres_drawn_short}]
    foreach piece [ring_pieces 0 0 $inner_w $inner_h $ring_w] {
        ring_piece {*}$piece $ring_pitch
    }
    set ends [xres_chain $p [expr {$ring_w + $gap}] [expr {$ring_w + $gap}] $bars $l]
    lassign $ends xa ya xb yb
    pin R0 metal1 [expr {$xa - 0.23}] [expr {$ya - 0.4}] [expr {$xa + 0.23}] [expr {$ya + 0.4}] 1
    pin R1 metal1 [expr {$xb - 0.23}] [expr {$yb - 0.4}] [expr {$xb + 0.23}] [expr {$yb + 0.4}] 2
    set X [expr {$inner_w + 2 * $ring_w}]
    pin VSS metal1 $ring_w 0 [expr {$X - $ring_w}] $ring_w 3 inout ground
    property FIXED_BBOX "0 0 [iu $X] [iu [expr {$inner_h + 2 * $ring_w}]]"
    property LEFclass BLOCK
    return $p
}

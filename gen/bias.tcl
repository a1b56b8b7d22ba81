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

# The reference: sizes of the schematic, the columns' order and the routing grid.
proc grotile::bias_defaults {} {
    return [dict merge [xres_defaults] [dict create \
        res_bars    11    \
        res_l       33.8  \
        ring_w      0.60  \
        ring_pitch  0.50  \
        gap         1.0   \
        stub        0.50  \
        sd          0.37  \
        tap_h       0.50  \
        below       0.90  \
        above       0.35  \
        track_pitch 0.60  \
        track_w     0.30  \
        res_space   1.20  \
        well_space  2.00  \
        column_space 0.80 \
    ]]
}

# Devices, each {name kind W L drain gate source}; the left column's stubs run right to
# its tracks, the right column's run left, and the pfets stand in the right column's n-well.
proc grotile::bias_devices {} {
    return [dict create \
        left {
            {MO1 n 4 16 IOUT1 G VSS}
            {MO0 n 4 16 IOUT0 G VSS}
            {M3 n 4 16 G G VSS}
            {M1 n 4 16 NB X VSS}
            {M2 n 4 2 PG NB X}
            {MCA n 5 10 VSS NB VSS}
            {MCB n 5 10 VSS NB VSS}
        } \
        right_n {
            {MS n 0.42 4 PG S VSS}
            {MSD n 0.42 1 S NB VSS}
            {MSE n 0.42 1 S ENB VSS}
            {MND n 0.42 1 NB ENB VSS}
            {MNG n 0.42 1 G ENB VSS}
            {MNI n 0.42 1 ENB EN VSS}
        } \
        right_p {
            {MSU2 p 0.42 20 S NB SU}
            {MSU1 p 0.42 1 SU ENB VDD}
            {MPI p 0.42 1 ENB EN VDD}
            {MPD p 0.42 1 PG EN VDD}
            {MP3 p 4 16 G PG VDD}
            {MP2 p 4 16 NB PG VDD}
            {MP1 p 4 16 PG PG VDD}
        } \
        left_tracks {VSS X NB G PG IOUT0 IOUT1} \
        right_tracks {X NB G PG S SU ENB EN VDD VSS} \
    ]
}

# x of a distance u from a column's outer edge x0, the column facing its tracks in dir
# (1: tracks to the right, -1: to the left); rectangles given in u are drawn sorted.
proc grotile::bias_x {x0 dir u} { return [expr {$x0 + $dir * $u}] }
proc grotile::bias_rect {layer x0 dir u0 y0 u1 y1} {
    set a [bias_x $x0 $dir $u0]
    set b [bias_x $x0 $dir $u1]
    rect $layer [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1
}

# A metal1 stub from (x, y) to its net's track, with a via1 on the track.
proc grotile::bias_stub {x y net tracks} {
    if {![dict exists $tracks $net]} { error "bias: no track for net $net" }
    set xt [dict get $tracks $net]
    rect metal1 [expr {min($x, $xt) - 0.16}] [expr {$y - 0.13}] [expr {max($x, $xt) + 0.16}] [expr {$y + 0.13}]
    via1 $xt $y x
    variable bias_reach
    dict lappend bias_reach $xt $y
}

# A tap strip across the column, contacted along its length, stubbed to its net.
proc grotile::bias_tap {p x0 dir width y kind tracks} {
    dict with p {}
    set type [expr {$kind eq "n" ? "mvpsd" : "mvnsd"}]
    set cut [expr {$kind eq "n" ? "mvpsc" : "mvnsc"}]
    set net [expr {$kind eq "n" ? "VSS" : "VDD"}]
    bias_rect $type $x0 $dir 0 $y $width [expr {$y + $tap_h}]
    bias_rect locali $x0 $dir 0 $y $width [expr {$y + $tap_h}]
    set yc [expr {$y + $tap_h / 2.0}]
    for {set u 0.3} {$u <= $width - 0.3 + 1e-9} {set u [expr {$u + 1.0}]} {
        cut $cut [bias_x $x0 $dir $u] $yc
    }
    set un [expr {$width - 0.25}]
    cut mcon [bias_x $x0 $dir $un] $yc
    bias_stub [bias_x $x0 $dir $un] $yc $net $tracks
    return [expr {$y + $tap_h}]
}

# One transistor above a tap strip whose top is at y; returns the top of its slot.
proc grotile::bias_mos {p x0 dir y device tracks} {
    dict with p {}
    lassign $device name kind w l drain gate source
    set hk 0.085
    set y0 [expr {$y + $below}]
    set y1 [expr {$y0 + $w}]
    set length [expr {2 * $sd + $l}]
    bias_rect [expr {$kind eq "n" ? "mvndiff" : "mvpdiff"}] $x0 $dir 0 $y0 $length $y1
    set ct [expr {$kind eq "n" ? "mvndc" : "mvpdc"}]

    # gate, its contact near the tracks
    set pc_gap [expr {$kind eq "n" ? $pc_ndiff : $pc_pdiff}]
    set yc [expr {$y1 + $pc_gap + $hk}]
    set top [expr {$yc + $hk + $poly_encl_pc}]
    bias_rect poly $x0 $dir $sd [expr {$y0 - $poly_ext}] [expr {$sd + $l}] $top
    set ug [expr {$sd + $l - 0.25}]
    set xg [bias_x $x0 $dir $ug]
    cut pc $xg $yc
    rect locali [expr {$xg - $hk - $li_encl}] [expr {$yc - $hk}] [expr {$xg + $hk + $li_encl}] [expr {$yc + $hk}]
    cut mcon $xg $yc
    bias_stub $xg $yc $gate $tracks

    # source (far) and drain (near) contact columns
    set ys {}
    if {$w < 0.6} {
        lappend ys [expr {($y0 + $y1) / 2.0}]
    } else {
        for {set yy [expr {$y0 + $licon_diff + $hk + 0.02}]} {$yy <= $y1 - $licon_diff - $hk + 1e-9} {set yy [expr {$yy + 0.5}]} {
            lappend ys $yy
        }
    }
    if {$w < 1.0} {
        set y_far [expr {$y0 - 0.45}]
        set y_near [expr {($y0 + $y1) / 2.0}]
    } else {
        set y_far [expr {$y0 + 0.25}]
        set y_near [expr {$y1 - 0.25}]
    }
    foreach u [list 0.17 [expr {$length - 0.17}]] net [list $source $drain] yt [list $y_far $y_near] {
        set x [bias_x $x0 $dir $u]
        foreach yy $ys { cut $ct $x $yy }
        set lo [expr {min([lindex $ys 0] - $hk - $li_encl, $yt - $hk)}]
        set hi [expr {max([lindex $ys end] + $hk + $li_encl, $yt + $hk)}]
        rect locali [expr {$x - $hk}] $lo [expr {$x + $hk}] $hi
        cut mcon $x $yt
        bias_stub $x $yt $net $tracks
    }
    return [expr {$top + $above}]
}

# A column of devices from y upward, a tap strip under each and one on top.
proc grotile::bias_column {p x0 dir width y devices kind tracks} {
    foreach device $devices {
        set y [bias_tap $p $x0 $dir $width $y $kind $tracks]
        set y [bias_mos $p $x0 $dir $y $device $tracks]
    }
    return [bias_tap $p $x0 $dir $width $y $kind $tracks]
}

# A via2 between a metal2 track and a metal3 line at (x, y).
proc grotile::via2 {x y} {
    cut via2 $x $y 0.28
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc grotile::bias_column_width {p devices} {
    set width 0
    foreach device $devices {
        set width [expr {max($width, 2 * [dict get $p sd] + [lindex $device 3])}]
    }
    return $width
}

proc grotile::bias_draw {name args} {
    set p [params [bias_defaults] {*}$args]
    set devices [bias_devices]
    dict with p {}
    if {$res_bars % 2 != 1} { error "bias: the resistor needs an odd number of bars, not $res_bars" }
    load $name -force
    variable bias_reach [dict create]

    # x: ring, resistor, left column, left tracks, right tracks, right column (n-well for the pfets), ring
    set inner0 [expr {$ring_w + $gap}]
    set x_res $inner0
    set res_w [expr {$res_bars * ($xres_w + $xres_space) - $xres_space}]
    set x_left [expr {$x_res + $res_w + $res_space}]
    set w_left [bias_column_width $p [dict get $devices left]]
    set w_right [bias_column_width $p [concat [dict get $devices right_n] [dict get $devices right_p]]]
    set x_track [expr {$x_left + $w_left + $column_space + $track_w / 2.0}]
    set left_tracks [dict create]
    foreach net [dict get $devices left_tracks] {
        dict set left_tracks $net $x_track
        set x_track [expr {$x_track + $track_pitch}]
    }
    set right_tracks [dict create]
    foreach net [dict get $devices right_tracks] {
        dict set right_tracks $net $x_track
        set x_track [expr {$x_track + $track_pitch}]
    }
    set x_right_near [expr {$x_track - $track_pitch + $track_w / 2.0 + $column_space + $nwell_encl}]
    set x_right [expr {$x_right_near + $w_right}]

    # columns
    set y_base $inner0
    set top_left [bias_column $p $x_left 1 $w_left $y_base [dict get $devices left] n $left_tracks]
    set top_n [bias_column $p $x_right -1 $w_right $y_base [dict get $devices right_n] n $right_tracks]
    set well_y0 [expr {$top_n + $well_space}]
    set top_p [bias_column $p $x_right -1 $w_right [expr {$well_y0 + $nwell_encl}] [dict get $devices right_p] p $right_tracks]
    rect nwell [expr {$x_right_near - $nwell_encl}] $well_y0 [expr {$x_right + $nwell_encl}] [expr {$top_p + $nwell_encl}]

    # resistor: its first bar's foot on VSS (the ring), the last bar's head on X through metal3
    lassign [xres_chain $p $x_res $y_base $res_bars $res_l] xa ya xb yb
    set res_top [expr {$y_base + 2 * $xres_end + $res_l - $xres_drawn_short}]

    # ring round all
    set content_top [expr {max($top_left, $top_p + $nwell_encl, $res_top)}]
    set jumper_y0 [expr {$content_top + 0.6}]
    set jumpers {NB G PG}
    set inner_w [expr {$x_right + $nwell_encl + $gap - $ring_w}]
    set inner_h [expr {$jumper_y0 + [llength $jumpers] * 0.7 + $gap - $ring_w}]
    foreach piece [ring_pieces 0 0 $inner_w $inner_h $ring_w] {
        ring_piece {*}$piece $ring_pitch
    }
    set ring_top [expr {$inner_h + 2 * $ring_w}]
    set ring_right [expr {$inner_w + 2 * $ring_w}]
    set ring_mid [expr {$ring_w / 2.0}]
    set top [expr {$ring_top + $stub}]
    rect metal1 [expr {$xa - 0.23}] $ring_mid [expr {$xa + 0.23}] $ya

    # X: via1 and via2 on the resistor's head, metal3 across the left column to both X tracks
    via1 $xb $yb y
    via2 $xb $yb
    set xr [dict get $right_tracks X]
    rect metal3 [expr {$xb - 0.17}] [expr {$yb - 0.15}] [expr {$xr + 0.17}] [expr {$yb + 0.15}]
    foreach x [list [dict get $left_tracks X] $xr] {
        via2 $x $yb
        dict lappend bias_reach $x $yb
    }

    # nets on both sides: metal3 jumpers above the columns
    set y $jumper_y0
    foreach net $jumpers {
        set x0 [dict get $left_tracks $net]
        set x1 [dict get $right_tracks $net]
        rect metal3 [expr {$x0 - 0.17}] [expr {$y - 0.15}] [expr {$x1 + 0.17}] [expr {$y + 0.15}]
        foreach x [list $x0 $x1] {
            via2 $x $y
            dict lappend bias_reach $x $y
        }
        set y [expr {$y + 0.7}]
    }

    # ports up past the ring; both VSS tracks down to the ring
    foreach {tracks net} [list $left_tracks IOUT0 $left_tracks IOUT1 $right_tracks EN $right_tracks VDD] {
        dict lappend bias_reach [dict get $tracks $net] $top
    }
    foreach x [list [dict get $left_tracks VSS] [dict get $right_tracks VSS]] {
        dict lappend bias_reach $x $ring_mid
        via1 $x $ring_mid x
    }

    # tracks: metal2 over the span of what each reaches
    set hw [expr {$track_w / 2.0}]
    dict for {x ys} $bias_reach {
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        rect metal2 [expr {$x - $hw}] [expr {$lo - 0.16}] [expr {$x + $hw}] [expr {min($hi + 0.16, $top)}]
    }

    # ports
    set n 1
    foreach {tracks net label class use} [list $right_tracks EN EN input signal $left_tracks IOUT0 IOUT\[0\] inout signal \
                                         $left_tracks IOUT1 IOUT\[1\] inout signal $right_tracks VDD VDD inout power] {
        set x [dict get $tracks $net]
        pin $label metal2 [expr {$x - $hw}] $ring_top [expr {$x + $hw}] $top $n $class $use
        incr n
    }
    lassign [lindex [ring_pieces 0 0 $inner_w $inner_h $ring_w] 4] x0 y0 x1 y1
    pin VSS metal1 $x0 $y0 $x1 $y1 $n inout ground

    property FIXED_BBOX "0 0 [iu $ring_right] [iu $top]"
    property LEFclass BLOCK
    property grotile_lef hide
    return $p
}

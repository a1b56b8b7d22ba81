# grotile bitcell: a thick-oxide 6T row cell, beta set by the access width alone

namespace eval grotile {}

proc grotile::bitcell_defaults {} {
    return [dict create \
        beta       1.0  \
        l          0.8  \
        w_pd       0.84 \
        w_pu       0.84 \
        w_ax       0.84 \
        width      5.52 \
        gate_gap   0.12 \
        bl_gap     0.11 \
        q_gap      0.13 \
        jog        0.08 \
        y1         2.15 \
        y2         2.49 \
    ]
}

# Access width for a beta, at a pull-down of w_pd: beta = (W/L)PD / (W/L)AX.
proc grotile::bitcell_ax_width {beta w_pd} {
    set w [expr {$w_pd / $beta}]
    return [expr {round($w / 0.005) * 0.005}]
}

proc grotile::bitcell_check {p} {
    set l [dict get $p l]
    if {$l < [dict get $p mv_gate_l]} {
        error "bitcell: L $l is under the thick-oxide minimum"
    }
    foreach key {w_pd w_pu w_ax} {
        if {[dict get $p $key] < 0.42} {
            error "bitcell: $key [dict get $p $key] is under the model's 0.42 um"
        }
    }
    if {[dict get $p w_ax] > [dict get $p w_pd]} {
        error "bitcell: the access device may not be wider than the pull-down"
    }
}

# The shared 6T geometry: every coordinate that the bitcell and the edge dummy
# take from one another, as a dictionary merged into the parameters.
proc grotile::sixt_geometry {p} {
    dict with p {}
    set c [expr {$width / 2.0}]
    set hk [expr {$licon / 2.0}]
    # x positions, symmetric about the centre c
    set vss_x0   [expr {$c - $hk}]
    set pd_in    [expr {$vss_x0 - $gate_gap}]            ;# inner edge of PD_L gate
    set pd_out   [expr {$pd_in - $l}]
    set q_x1     [expr {$pd_out - $q_gap}]
    set q_x0     [expr {$q_x1 - $licon}]
    set ax_in    [expr {$q_x0 - $q_gap}]
    set ax_out   [expr {$ax_in - $l}]
    set bl_x1    [expr {$ax_out - $bl_gap}]
    set bl_x0    [expr {$bl_x1 - $licon}]
    set diff_x0  [expr {$bl_x0 - $licon_diff}]
    # The diffusion stands at least 0.185 um (the HVI growth) from the side edges, so
    # that this cell's HVI starts on its edge and meets the tap strap's there.
    if {$diff_x0 < 0.185 - 1e-9} {
        error "6T cell: width $width leaves the diffusion $diff_x0 um from the edge"
    }
    set nd_y0 $ndiff_y0
    set nd_y1 [expr {$ndiff_y0 + $w_pd}]
    set ax_y1 [expr {$ndiff_y0 + $w_ax}]
    set pd_y0 $pdiff_y0
    set pd_y1 [expr {$pdiff_y0 + $w_pu}]
    set wl_yc [expr {($wl_y0 + $wl_y1) / 2.0}]
    set pc_y0 [expr {$wl_yc - $hk}]
    set g [dict create \
        c $c hk $hk pd_in $pd_in pd_out $pd_out q_x0 $q_x0 q_x1 $q_x1 ax_in $ax_in ax_out $ax_out \
        bl_x0 $bl_x0 bl_x1 $bl_x1 diff_x0 $diff_x0 nd_y0 $nd_y0 nd_y1 $nd_y1 ax_y1 $ax_y1 \
        pd_y0 $pd_y0 pd_y1 $pd_y1 wl_yc $wl_yc pc_y0 $pc_y0 poly_y0 [expr {$pc_y0 - $poly_encl_pc}] \
        g_y0 [expr {$nd_y0 - $poly_ext}] g_y1 [expr {$pd_y1 + $poly_ext}] ax_g_y1 [expr {$ax_y1 + $poly_ext}] \
        ax_yc [expr {$nd_y0 + $w_ax / 2.0}] nd_yc [expr {($nd_y0 + $nd_y1) / 2.0}] pd_yc [expr {($pd_y0 + $pd_y1) / 2.0}] \
        blc [expr {($bl_x0 + $bl_x1) / 2.0}] qc [expr {($q_x0 + $q_x1) / 2.0}] \
        pcl [expr {($pd_out + $pd_in) / 2.0}] pcr [expr {2 * $c - ($pd_out + $pd_in) / 2.0}] \
        axl [expr {($ax_out + $ax_in) / 2.0}] axr [expr {2 * $c - ($ax_out + $ax_in) / 2.0}] \
        rail_c [expr {$rail_w / 2.0}] top_c [expr {$height - $rail_w / 2.0}]]
    return [dict merge $p $g]
}

# The bitline tracks of a bitcell placed at x: {BL left, BL right, BLB left, BLB right},
# mirrored about the vertical axis when flipped.
proc grotile::bitline_tracks {x flipped} {
    set g [sixt_geometry [params [bitcell_defaults]]]
    set w [dict get $g width]
    set near [expr {[dict get $g blc] - 0.15}]
    set far [expr {$w - [dict get $g blc] - 0.15}]
    if {$flipped} { lassign [list $far $near] near far }
    return [list [expr {$x + $near}] [expr {$x + $near + 0.3}] [expr {$x + $far}] [expr {$x + $far + 0.3}]]
}

# Mirror an x coordinate of the left half about the centre for side 1.
proc grotile::side_x {x side c} {
    expr {$side < 0 ? $x : 2.0 * $c - $x}
}

# The diffusions of the 6T pattern: the n-strip (access parts bottom-aligned and
# w_ax tall, jogging to the pull-down's width) and the p-strip in the well.
proc grotile::sixt_diffusions {g} {
    dict with g {}
    foreach side {-1 1} {
        set xa [side_x $diff_x0 $side $c]
        set xb [side_x [expr {$ax_in + $jog}] $side $c]
        if {$w_ax >= $w_pd} { set xb [side_x $c $side $c] }
        rect mvndiff [expr {min($xa,$xb)}] $nd_y0 [expr {max($xa,$xb)}] $ax_y1
        set xj [side_x [expr {$ax_in + $jog}] $side $c]
        if {$w_ax >= $w_pd} { set xj [side_x $diff_x0 $side $c] }
        rect mvndiff [expr {min($xj,$c)}] $nd_y0 [expr {max($xj,$c)}] $nd_y1
    }
    rect mvpdiff [expr {$q_x0 - $licon_diff}] $pd_y0 [expr {2*$c - $q_x0 + $licon_diff}] $pd_y1
}

# The diffusion contacts of the 6T pattern with their li1: the bitline contacts
# (li pads only), Q and QB (n and p contacts joined in li1), VSS (centre n contact,
# li1 to the bottom rail) and VDD (centre p contact, li1 to the top rail). vdd_y0
# is where the VDD li1 starts (lower in the dummy, which joins its gates there).
proc grotile::sixt_contacts {g {vdd_y0 {}}} {
    dict with g {}
    foreach xc [list $blc [expr {2*$c - $blc}]] {
        cut mvndc $xc $ax_yc
        rect locali [expr {$xc - $hk}] [expr {$ax_yc - $hk - $li_encl}] [expr {$xc + $hk}] [expr {$ax_yc + $hk + $li_encl}]
    }
    foreach xc [list $qc [expr {2*$c - $qc}]] {
        cut mvndc $xc $nd_yc
        cut mvpdc $xc $pd_yc
        rect locali [expr {$xc - $hk}] [expr {$nd_yc - $hk - $li_encl}] [expr {$xc + $hk}] [expr {$pd_yc + $hk + $li_encl}]
    }
    cut mvndc $c $nd_yc
    rect locali [expr {$c - $hk}] [expr {$rail_c - $hk}] [expr {$c + $hk}] [expr {$nd_yc + $hk + $li_encl}]
    cut mcon $c $rail_c
    cut mvpdc $c $pd_yc
    if {$vdd_y0 eq {}} { set vdd_y0 [expr {$pd_yc - $hk - $li_encl}] }
    rect locali [expr {$c - $hk}] $vdd_y0 [expr {$c + $hk}] [expr {$top_c + $hk}]
    cut mcon $c $top_c
}

# Start a 6T row cell: a new cell of the name with the row frame (rails, n-well),
# the diffusions and the diffusion contacts; returns the geometry dictionary.
proc grotile::sixt_start {name p {vdd_y0 {}}} {
    set g [sixt_geometry $p]
    load $name -force
    row_frame $p [dict get $p width]
    sixt_diffusions $g
    sixt_contacts $g $vdd_y0
    return $g
}

proc grotile::bitcell_draw {name args} {
    set p [params [bitcell_defaults] {*}$args]
    if {![dict exists $args w_ax]} {
        dict set p w_ax [bitcell_ax_width [dict get $p beta] [dict get $p w_pd]]
    }
    bitcell_check $p
    set g [sixt_start $name $p]
    dict with g {}
    set W $width
    set H $height
    set k $licon

    # gates: inverter gates span both strips; access gates reach down to the WL pad
    foreach side {-1 1} {
        set gx0 [side_x $pd_out $side $c]; set gx1 [side_x $pd_in $side $c]
        set ax0 [side_x $ax_out $side $c]; set ax1 [side_x $ax_in $side $c]
        rect poly [expr {min($gx0,$gx1)}] $g_y0 [expr {max($gx0,$gx1)}] $g_y1
        rect poly [expr {min($ax0,$ax1)}] $poly_y0 [expr {max($ax0,$ax1)}] $ax_g_y1
        # access gate to the wordline: poly contact, li pad, mcon under WL metal1
        set axc [side_x $axl $side $c]
        cut pc $axc $wl_yc
        rect locali [expr {$axc - $hk - $li_encl}] $pc_y0 [expr {$axc + $hk + $li_encl}] [expr {$pc_y0 + $k}]
        cut mcon $axc $wl_yc
    }
    # wordline
    rect metal1 0 $wl_y0 $W $wl_y1

    # bitlines: the contacts rise through mcon and via1 to metal2 columns
    foreach xc [list $blc [expr {2*$c - $blc}]] {
        cut mcon $xc $ax_yc
        via1 $xc $ax_yc x
        rect metal2 [expr {$xc - 0.15}] 0 [expr {$xc + 0.15}] $H
    }

    # cross-coupling in li1: Q to the right gate at y1, QB to the left gate at y2
    set y1c [expr {$y1 + $hk}]
    set y2c [expr {$y2 + $hk}]
    cut pc $pcr $y1c
    rect locali $q_x0 $y1 [expr {$pcr + $hk + $li_encl}] [expr {$y1 + $k}]
    cut pc $pcl $y2c
    rect locali [expr {$pcl - $hk - $li_encl}] $y2 [expr {2*$c - $q_x0}] [expr {$y2 + $k}]

    # ports: signals on their metal, rails across the width
    pin BL  metal2 [expr {$blc - 0.15}] 0 [expr {$blc + 0.15}] $H 1
    pin BLB metal2 [expr {2*$c - $blc - 0.15}] 0 [expr {2*$c - $blc + 0.15}] $H 2
    pin WL  metal1 0 $wl_y0 $W $wl_y1 3 input
    pin Q   locali [expr {$qc - $hk}] [expr {$nd_yc + $hk + 0.2}] [expr {$qc + $hk}] [expr {$nd_yc + $hk + 0.37}] 4
    pin QB  locali [expr {2*$c - $qc - $hk}] [expr {$nd_yc + $hk + 0.2}] [expr {2*$c - $qc + $hk}] [expr {$nd_yc + $hk + 0.37}] 5
    pin VDD metal1 0 [expr {$H - $rail_w}] $W $H 6 inout power
    pin VSS metal1 0 0 $W $rail_w 7 inout ground

    row_props $W $H
    return $p
}

# grotile bitcell: a thick-oxide 6T row cell; beta set by the access width alone.
#
# Topology, left to right, on one n-diffusion strip:
#   BL | AX_L | Q | PD_L | VSS | PD_R | QB | AX_R | BLB
# and above it, in the n-well, one p-diffusion strip:
#   Q | PU_L | VDD | PU_R | QB
# PD_L and PU_L share one vertical poly gate (net QB), PD_R and PU_R another (net Q).
# The cross-coupling runs in li1 between the strips (Q to the right gate at y1, QB
# to the left gate at y2); the access gates drop to poly contacts under the strip
# and meet the wordline (metal1) there; BL and BLB rise to metal2 at the side edges.
# Rails: VSS (metal1) at the bottom, VDD (metal1) at the top. No taps: the cell is a
# row cell between grotile_tap straps.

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

proc grotile::bitcell_draw {name args} {
    set p [params [bitcell_defaults] {*}$args]
    if {![dict exists $args w_ax]} {
        dict set p w_ax [bitcell_ax_width [dict get $p beta] [dict get $p w_pd]]
    }
    bitcell_check $p
    dict with p {}

    load $name -force
    set W $width
    set H $height
    set c [expr {$W / 2.0}]
    set k $licon
    set hk [expr {$k / 2.0}]

    row_frame $p $W

    # x positions, symmetric about the centre c
    set vss_x0   [expr {$c - $hk}]
    set pd_in    [expr {$vss_x0 - $gate_gap}]            ;# inner edge of PD_L gate
    set pd_out   [expr {$pd_in - $l}]
    set q_x1     [expr {$pd_out - $q_gap}]
    set q_x0     [expr {$q_x1 - $k}]
    set ax_in    [expr {$q_x0 - $q_gap}]
    set ax_out   [expr {$ax_in - $l}]
    set bl_x1    [expr {$ax_out - $bl_gap}]
    set bl_x0    [expr {$bl_x1 - $k}]
    set diff_x0  [expr {$bl_x0 - $licon_diff}]
    # The diffusion stands at least 0.185 um (the HVI growth) from the side edges, so
    # that this cell's HVI starts on its edge and meets the tap strap's there.
    if {$diff_x0 < 0.185 - 1e-9} {
        error "bitcell: width $W leaves the diffusion $diff_x0 um from the edge"
    }
    # n-diffusion strip; the access part is bottom-aligned and only w_ax tall
    set nd_y0 $ndiff_y0
    set nd_y1 [expr {$ndiff_y0 + $w_pd}]
    set ax_y1 [expr {$ndiff_y0 + $w_ax}]
    foreach side {-1 1} {
        set m [list apply {{x side c} { expr {$side < 0 ? $x : 2.0*$c - $x} }}]
        set xa [{*}$m $diff_x0 $side $c]
        set xb [{*}$m [expr {$ax_in + $jog}] $side $c]
        set ax_top $ax_y1
        if {$w_ax >= $w_pd} { set xb [{*}$m $c $side $c] }
        # narrow access part of the diffusion (to jog + ax_in)
        rect mvndiff [expr {min($xa,$xb)}] $nd_y0 [expr {max($xa,$xb)}] $ax_top
        # full-height part from the jog to the centre
        set xj [{*}$m [expr {$ax_in + $jog}] $side $c]
        if {$w_ax >= $w_pd} { set xj [{*}$m $diff_x0 $side $c] }
        rect mvndiff [expr {min($xj,$c)}] $nd_y0 [expr {max($xj,$c)}] $nd_y1
    }
    # p-diffusion strip in the well, from the Q contact to the QB contact
    set pd_y0 $pdiff_y0
    set pd_y1 [expr {$pdiff_y0 + $w_pu}]
    rect mvpdiff [expr {$q_x0 - $licon_diff}] $pd_y0 [expr {2*$c - $q_x0 + $licon_diff}] $pd_y1

    # gates. Inverter gates span both strips; access gates reach down to the WL pad.
    set wl_yc [expr {($wl_y0 + $wl_y1) / 2.0}]
    set pc_y0 [expr {$wl_yc - $hk}]
    set poly_y0 [expr {$pc_y0 - $poly_encl_pc}]
    set g_y0 [expr {$nd_y0 - $poly_ext}]
    set g_y1 [expr {$pd_y1 + $poly_ext}]
    set ax_g_y1 [expr {$ax_y1 + $poly_ext}]
    foreach side {-1 1} {
        if {$side < 0} {
            set gx0 $pd_out; set gx1 $pd_in
            set ax0 $ax_out; set ax1 $ax_in
        } else {
            set gx0 [expr {2*$c - $pd_in}]; set gx1 [expr {2*$c - $pd_out}]
            set ax0 [expr {2*$c - $ax_in}]; set ax1 [expr {2*$c - $ax_out}]
        }
        rect poly $gx0 $g_y0 $gx1 $g_y1
        rect poly $ax0 $poly_y0 $ax1 $ax_g_y1
        # access gate to the wordline: poly contact, li pad, mcon under WL metal1
        set axc [expr {($ax0 + $ax1) / 2.0}]
        cut pc $axc $wl_yc
        rect locali [expr {$axc - $hk - $li_encl}] $pc_y0 [expr {$axc + $hk + $li_encl}] [expr {$pc_y0 + $k}]
        cut mcon $axc $wl_yc
    }
    # wordline
    rect metal1 0 $wl_y0 $W $wl_y1

    # diffusion contacts: BL/BLB on the access parts, Q/QB and VSS on the full strip
    set ax_yc [expr {$nd_y0 + $w_ax / 2.0}]
    set nd_yc [expr {($nd_y0 + $nd_y1) / 2.0}]
    set pd_yc [expr {($pd_y0 + $pd_y1) / 2.0}]
    set blc [expr {($bl_x0 + $bl_x1) / 2.0}]
    set qc  [expr {($q_x0 + $q_x1) / 2.0}]
    foreach {xc net} [list $blc BL [expr {2*$c - $blc}] BLB] {
        cut mvndc $xc $ax_yc
        rect locali [expr {$xc - $hk}] [expr {$ax_yc - $hk - $li_encl}] [expr {$xc + $hk}] [expr {$ax_yc + $hk + $li_encl}]
        cut mcon $xc $ax_yc
        via1 $xc $ax_yc x
        rect metal2 [expr {$xc - 0.15}] 0 [expr {$xc + 0.15}] $H
    }
    # Q and QB: n contact, p contact, li1 between them
    foreach xc [list $qc [expr {2*$c - $qc}]] {
        cut mvndc $xc $nd_yc
        cut mvpdc $xc $pd_yc
        rect locali [expr {$xc - $hk}] [expr {$nd_yc - $hk - $li_encl}] [expr {$xc + $hk}] [expr {$pd_yc + $hk + $li_encl}]
    }
    # VSS: centre n contact, li1 down to the rail; VDD: centre p contact, li1 up
    cut mvndc $c $nd_yc
    set rail_c [expr {$rail_w / 2.0}]
    rect locali [expr {$c - $hk}] [expr {$rail_c - $hk}] [expr {$c + $hk}] [expr {$nd_yc + $hk + $li_encl}]
    cut mcon $c $rail_c
    cut mvpdc $c $pd_yc
    set top_c [expr {$H - $rail_w / 2.0}]
    rect locali [expr {$c - $hk}] [expr {$pd_yc - $hk - $li_encl}] [expr {$c + $hk}] [expr {$top_c + $hk}]
    cut mcon $c $top_c

    # cross-coupling in li1: Q to the right gate at y1, QB to the left gate at y2
    set pcl [expr {($pd_out + $pd_in) / 2.0}]
    set pcr [expr {2*$c - $pcl}]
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

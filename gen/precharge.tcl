# grotile precharge-equalise cell, one bitcell column wide
#
#   y: 0      VDD rail (metal1), n+ tap under it
#      0.9    strip A: BL | P1 | VDD | P2 | BLB
#      3.02   PRE_N (metal1) and the three gate contacts
#      3.55   strip B: BL ........ | P3 | ........ BLB
#      5.0    top edge

namespace eval grotile {}
source [file join [file dirname [info script]] bitcell.tcl]

proc grotile::precharge_defaults {} {
    return [dict create \
        width      5.52 \
        pheight    5.00 \
        l_pre      0.5  \
        w_pre      2.0  \
        w_eq       1.0  \
        vdd_w      0.62 \
        ntap_y0    0.33 \
        ntap_y1    0.60 \
        ntap_x0    0.90 \
        stripa_y0  0.90 \
        pren_y0    3.02 \
        pren_y1    3.42 \
        stripb_y0  3.55 \
        diff_x0    0.33 \
        gate_gap   0.115 \
        vdd_pitch  0.68 \
        bl_via_y   1.75 \
    ]
}

proc grotile::precharge_check {p} {
    dict with p {}
    if {$l_pre < $mv_gate_l} { error "precharge: L under the thick-oxide minimum" }
    if {$stripa_y0 - $ntap_y1 < $mv_diff_tap - 1e-9} { error "precharge: n+ tap too near strip A" }
    if {$ntap_y0 < $nwell_encl - 1e-9} { error "precharge: n+ tap not enclosed by the well" }
    if {$stripb_y0 + $w_eq + $nwell_encl > $pheight + 1e-9} { error "precharge: strip B not enclosed by the well" }
    if {$diff_x0 < $nwell_encl - 1e-9} { error "precharge: strips not enclosed by the well" }
}

proc grotile::precharge_draw {name args} {
    set p [params [precharge_defaults] {*}$args]
    precharge_check $p
    # bitline tracks: the bitcell's metal2 columns, from the shared 6T geometry
    set cell [sixt_geometry [params [bitcell_defaults]]]
    if {abs([dict get $cell width] - [dict get $p width]) > 1e-9} {
        error "precharge: width [dict get $p width] is not the bitcell's [dict get $cell width]"
    }
    set m2c [dict get $cell blc]
    dict with p {}
    load $name -force
    set W $width
    set H $pheight
    set c [expr {$W / 2.0}]
    set k $licon
    set hk [expr {$k / 2.0}]
    set mx [list apply {{x c} { expr {2.0 * $c - $x} }}]

    rect nwell 0 0 $W $H
    rect metal1 0 0 $W $vdd_w

    # n+ tap under the VDD rail, contacted along its length
    set ty [expr {($ntap_y0 + $ntap_y1) / 2.0}]
    rect mvnsd $ntap_x0 $ntap_y0 [expr {$W - $ntap_x0}] $ntap_y1
    rect locali $ntap_x0 $ntap_y0 [expr {$W - $ntap_x0}] $ntap_y1
    for {set x [expr {$ntap_x0 + 0.12 + $hk}]} {$x <= $W - $ntap_x0 - 0.12 - $hk + 1e-9} {set x [expr {$x + 0.5}]} {
        cut mvnsc $x $ty
        cut mcon $x $ty
    }

    # strip A: BL | P1 | VDD ... VDD | P2 | BLB
    set ya0 $stripa_y0
    set ya1 [expr {$stripa_y0 + $w_pre}]
    rect mvpdiff $diff_x0 $ya0 [expr {$W - $diff_x0}] $ya1
    set blc [expr {$diff_x0 + $licon_diff + 0.025 + $hk}]     ;# BL contact column centre
    set g1_0 [expr {$blc + $hk + $gate_gap}]
    set g1_1 [expr {$g1_0 + $l_pre}]
    set pc_y [expr {$ya1 + $pc_pdiff + $hk}]
    set pad0 [expr {$pc_y - $hk - $poly_encl_pc}]
    foreach {x0 x1} [list $g1_0 $g1_1 [{*}$mx $g1_1 $c] [{*}$mx $g1_0 $c]] {
        rect poly $x0 [expr {$ya0 - $poly_ext}] $x1 [expr {$pc_y + $hk + $poly_encl_pc}]
    }
    # contact columns along strip A's height
    set ys [list]
    for {set y [expr {$ya0 + 0.1 + $hk}]} {$y <= $ya1 - 0.1 - $hk + 1e-9} {set y [expr {$y + 0.5}]} { lappend ys $y }
    foreach x [list $blc [{*}$mx $blc $c]] {
        foreach y $ys { cut mvpdc $x $y }
    }
    # VDD region: contact columns, li1 fingers down to the tap's li1
    set xs [list]
    for {set i -2} {$i <= 2} {incr i} { lappend xs [expr {$c + $i * $vdd_pitch}] }
    foreach x $xs {
        foreach y $ys { cut mvpdc $x $y }
        rect locali [expr {$x - $hk}] $ntap_y0 [expr {$x + $hk}] [expr {[lindex $ys end] + $hk + $li_encl}]
    }

    # strip B: BL ........ | P3 | ........ BLB
    set yb0 $stripb_y0
    set yb1 [expr {$stripb_y0 + $w_eq}]
    set ybc [expr {($yb0 + $yb1) / 2.0}]
    rect mvpdiff $diff_x0 $yb0 [expr {$W - $diff_x0}] $yb1
    set g3_0 [expr {$c - $l_pre / 2.0}]
    set g3_1 [expr {$c + $l_pre / 2.0}]
    rect poly $g3_0 $pad0 $g3_1 [expr {$yb1 + $poly_ext}]
    set bx [list]
    for {set x $blc} {$x + $hk <= $g3_0 - $gate_gap + 1e-9} {set x [expr {$x + 0.55}]} { lappend bx $x }
    foreach x $bx {
        cut mvpdc $x $ybc
        cut mvpdc [{*}$mx $x $c] $ybc
    }
    set bx_end [expr {[lindex $bx end] + $hk + $li_encl}]
    rect locali [expr {$blc - $hk}] [expr {$ybc - $hk}] $bx_end [expr {$ybc + $hk}]
    rect locali [{*}$mx $bx_end $c] [expr {$ybc - $hk}] [expr {[{*}$mx $blc $c] + $hk}] [expr {$ybc + $hk}]

    # BL and BLB: li1 column from strip A to strip B, mcon, metal1 pad, via1, metal2 column
    foreach {x m2} [list $blc $m2c [{*}$mx $blc $c] [{*}$mx $m2c $c]] {
        rect locali [expr {$x - $hk}] [expr {[lindex $ys 0] - $hk - $li_encl}] [expr {$x + $hk}] [expr {$ybc + $hk + $li_encl}]
        cut mcon $x $bl_via_y
        via1 $m2 $bl_via_y x
        rect metal1 [expr {min($x, $m2) - 0.16}] [expr {$bl_via_y - 0.13}] [expr {max($x, $m2) + 0.16}] [expr {$bl_via_y + 0.13}]
        rect metal2 [expr {$m2 - 0.15}] 0 [expr {$m2 + 0.15}] $H
    }

    # gate contacts on PRE_N
    foreach x [list [expr {($g1_0 + $g1_1) / 2.0}] $c [{*}$mx [expr {($g1_0 + $g1_1) / 2.0}] $c]] {
        cut pc $x $pc_y
        rect locali [expr {$x - $hk - $li_encl}] [expr {$pc_y - $hk}] [expr {$x + $hk + $li_encl}] [expr {$pc_y + $hk}]
        cut mcon $x $pc_y
    }
    rect metal1 0 $pren_y0 $W $pren_y1

    pin BL    metal2 [expr {$m2c - 0.15}] 0 [expr {$m2c + 0.15}] $H 1
    pin BLB   metal2 [expr {[{*}$mx $m2c $c] - 0.15}] 0 [expr {[{*}$mx $m2c $c] + 0.15}] $H 2
    pin PRE_N metal1 0 $pren_y0 $W $pren_y1 3 input
    pin VDD   metal1 0 0 $W $vdd_w 4 inout power
    property FIXED_BBOX "0 0 [iu $W] [iu $H]"
    property LEFclass BLOCK
    return $p
}

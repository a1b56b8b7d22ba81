# grotile latch sense amplifier, one column pitch wide

namespace eval grotile {}
source [file join [file dirname [info script]] bitcell.tcl]
source [file join [file dirname [info script]] tap.tcl]

# Finger widths and lengths by the schematic's device names (a pair shares its entry),
# then the layout's spacings.
proc grotile::sense_defaults {} {
    return [dict create \
        w_mpa       1.0   \
        l_mpa       0.5   \
        w_mn1       2.0   \
        w_mn2       2.0   \
        l_mn1       0.5   \
        w_mp1       2.0   \
        l_mp1       0.5   \
        w_mnt       2.0   \
        l_mnt       1.0   \
        w_mnsn      1.0   \
        w_mpsn      2.0   \
        l_sense     0.5   \
        w_mnr       3.0   \
        l_mnr       1.0   \
        w_hold      0.42  \
        l_mnxa      1.0   \
        l_mpxa      2.0   \
        w_mno       1.0   \
        l_mno       1.0   \
        w_mpo       2.0   \
        l_mpo       0.5   \
        gate_gap    0.055 \
        diff_end    0.045 \
        jog         0.08  \
        edge        0.185 \
        tap_h       0.42  \
        gap_latch   0.94  \
        gap_set     0.47  \
        gap_well    0.67  \
        gap_hold    0.64  \
        sae_y       0.5   \
        sae_w       0.28  \
        tap_distance 5.0  \
    ]
}

# The bottom edge of each row, bottom up.
proc grotile::sense_plan {p} {
    dict with p {}
    set y [dict create]
    dict set y ntap_bottom $nwell_encl
    dict set y hold_p [expr {$nwell_encl + $tap_h + $mv_diff_tap}]
    dict set y out_p [expr {[dict get $y hold_p] + $w_hold + $gap_hold}]
    dict set y set_n [expr {[dict get $y out_p] + max($w_mpsn, $w_mpo) + $gap_well}]
    dict set y hold_n [expr {[dict get $y set_n] + max($w_mnr, $w_mnsn) + $gap_set}]
    dict set y ptap [expr {[dict get $y hold_n] + max($w_mno, $w_hold) + $ndiff_ptap}]
    dict set y latch_n [expr {[dict get $y ptap] + $tap_h + $ndiff_ptap}]
    dict set y latch_p [expr {[dict get $y latch_n] + max($w_mn1, $w_mn2, $w_mnt) + $gap_latch}]
    dict set y ntap_top [expr {[dict get $y latch_p] + max($w_mpa, $w_mp1) + $mv_diff_tap}]
    dict set y height [expr {[dict get $y ntap_top] + $tap_h + $nwell_encl}]
    return $y
}

proc grotile::sense_check {p} {
    dict with p {}
    foreach key {l_mpa l_mn1 l_mp1 l_mnt l_sense l_mnr l_mnxa l_mpxa l_mno l_mpo} {
        if {[dict get $p $key] < $mv_gate_l} { error "sense: $key [dict get $p $key] is under the thick-oxide minimum" }
    }
    foreach key {w_mpa w_mn1 w_mn2 w_mp1 w_mnt w_mnsn w_mpsn w_mnr w_hold w_mno w_mpo} {
        if {[dict get $p $key] < 0.42} { error "sense: $key [dict get $p $key] is under the model's 0.42 um" }
    }
    if {$gate_gap < 0.055} { error "sense: gate_gap $gate_gap is under the contact-to-gate spacing" }
    foreach key {gap_latch gap_well} {
        if {[dict get $p $key] < $ndiff_nwell + $nwell_encl} { error "sense: $key leaves no room for the n-well's edge" }
    }
    if {$gap_latch < $pc_ndiff + 2 * $licon + $li_space + $pc_pdiff} { error "sense: gap_latch holds no two contact rows" }
    if {$gap_well < $pc_ndiff + $licon + $pc_pdiff} { error "sense: gap_well holds no contact row" }
    if {$gap_hold < 2 * $pc_pdiff + $licon} { error "sense: gap_hold holds no contact row" }

    # the farthest diffusion of each row from its row's tap
    set y [sense_plan $p]
    dict with y {}
    set far [list \
        [expr {$ptap - $set_n}] \
        [expr {$latch_n + max($w_mn1, $w_mn2, $w_mnt) - $ptap - $tap_h}] \
        [expr {$ntap_top - $latch_p}] \
        [expr {$out_p + max($w_mpsn, $w_mpo) - $ntap_bottom - $tap_h}]]
    foreach d $far {
        if {$d > $tap_distance + 1e-9} { error "sense: a diffusion lies [format %.3f $d] um from its tap, over $tap_distance" }
    }
}

# A strip of devices sharing diffusion: items alternate columns {net} and gates
# {net L W}, left to right, with column anchor's contacts centred at x. Gates of
# unequal width meet in a column that widens a jog away from the narrower gate; the
# strip is aligned on its bottom or top edge. Paints diffusion, contacts and their
# li1; returns the columns {net x li-bottom li-top} and gates {net x0 x1 y0 y1}.
proc grotile::sense_strip {p kind y0 items anchor x align} {
    dict with p {}
    set hk [expr {$licon / 2.0}]
    set cols {}
    set gates {}
    foreach {col gate} [concat $items {{}}] {
        lappend cols $col
        if {$gate ne ""} { lappend gates $gate }
    }
    set n [llength $gates]
    set hmax 0.0
    foreach g $gates { set hmax [expr {max($hmax, [lindex $g 2])}] }

    # column centres and gate edges, from 0 at the left end
    set at [expr {$diff_end + $hk}]
    set cx {}
    set gx {}
    for {set j 0} {$j <= $n} {incr j} {
        set wl [expr {$j > 0 ? [lindex $gates [expr {$j - 1}] 2] : 0}]
        set wr [expr {$j < $n ? [lindex $gates $j 2] : 0}]
        if {$j > 0} {
            set gap [expr {$j < $n && $wl < $wr ? $jog + 0.04 : $gate_gap}]
            set at [expr {[lindex $gx end 1] + $gap + $hk}]
        }
        lappend cx $at
        if {$j < $n} {
            set gap [expr {$j > 0 && $wr < $wl ? $jog + 0.04 : $gate_gap}]
            set g0 [expr {$at + $hk + $gap}]
            lappend gx [list $g0 [expr {$g0 + [lindex $gates $j 1]}]]
        }
    }
    set shift [expr {$x - [lindex $cx $anchor]}]
    set x0 $shift
    set x1 [expr {[lindex $cx end] + $hk + $diff_end + $shift}]
    # An end near the cell's side runs out to the edge margin, so that the thick-oxide
    # marker meets the neighbour's on the side instead of leaving a gap under its spacing.
    if {$x0 < 0.15 - 1e-9 || $x1 > $width - 0.15 + 1e-9} { error "sense: a strip runs past the cell's side ($x0 $x1)" }
    if {$x0 > $edge && $x0 < $edge + 0.35} { set x0 $edge }
    if {$x1 < $width - $edge && $x1 > $width - $edge - 0.35} { set x1 [expr {$width - $edge}] }
    set diff [expr {$kind eq "n" ? "mvndiff" : "mvpdiff"}]
    set ct [expr {$kind eq "n" ? "mvndc" : "mvpdc"}]

    # diffusion under each gate at its width
    set out_gates {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $gx $i] g0 g1
        set g0 [expr {$g0 + $shift}]
        set g1 [expr {$g1 + $shift}]
        lassign [sense_band $y0 $hmax [lindex $gates $i 2] $align] b0 b1
        rect $diff $g0 $b0 $g1 $b1
        lappend out_gates [list [lindex $gates $i 0] $g0 $g1 $b0 $b1]
    }
    # columns at the wider side's width, contacts up the middle, li1 over them
    set out_cols {}
    for {set j 0} {$j <= $n} {incr j} {
        set a [expr {$j > 0 ? [lindex $out_gates [expr {$j - 1}] 2] : $x0}]
        set b [expr {$j < $n ? [lindex $out_gates $j 1] : $x1}]
        set wl [expr {$j > 0 ? [lindex $gates [expr {$j - 1}] 2] : 0}]
        set wr [expr {$j < $n ? [lindex $gates $j 2] : 0}]
        set w [expr {max($wl, $wr)}]
        lassign [sense_band $y0 $hmax $w $align] b0 b1
        if {$j > 0 && $j < $n && $wl < $wr} {
            lassign [sense_band $y0 $hmax $wl $align] n0 n1
            rect $diff $a $n0 [expr {$a + $jog}] $n1
            set a [expr {$a + $jog}]
        }
        if {$j > 0 && $j < $n && $wr < $wl} {
            lassign [sense_band $y0 $hmax $wr $align] n0 n1
            rect $diff [expr {$b - $jog}] $n0 $b $n1
            set b [expr {$b - $jog}]
        }
        rect $diff $a $b0 $b $b1
        set xc [expr {[lindex $cx $j] + $shift}]
        set count [expr {max(1, int(floor(($w - 2 * $licon_diff - $licon) / 0.34 + 1e-9)) + 1)}]
        set first [expr {($b0 + $b1) / 2.0 - ($count - 1) * 0.17}]
        for {set k 0} {$k < $count} {incr k} {
            cut $ct $xc [expr {$first + $k * 0.34}]
        }
        set l0 [expr {$first - $hk - $li_encl}]
        set l1 [expr {$first + ($count - 1) * 0.34 + $hk + $li_encl}]
        rect locali [expr {$xc - $hk}] $l0 [expr {$xc + $hk}] $l1
        lappend out_cols [list [lindex $cols $j] $xc $l0 $l1]
    }
    return [dict create cols $out_cols gates $out_gates]
}

# The y span of a diffusion of width w in a strip of height hmax from y0.
proc grotile::sense_band {y0 hmax w align} {
    if {$align eq "top"} { return [list [expr {$y0 + $hmax - $w}] [expr {$y0 + $hmax}]] }
    return [list $y0 [expr {$y0 + $w}]]
}

# The same strip mirrored about the cell's centre line.
proc grotile::sense_mirror_strip {p kind y0 items anchor x align} {
    set reversed {}
    foreach item $items { set reversed [linsert $reversed 0 $item] }
    set last [expr {([llength $items] - 1) / 2}]
    return [sense_strip $p $kind $y0 $reversed [expr {$last - $anchor}] [expr {[dict get $p width] - $x}] $align]
}

proc grotile::sense_col {strip i} { return [lindex [dict get $strip cols] $i 1] }
proc grotile::sense_col_li {strip i} { return [lrange [lindex [dict get $strip cols] $i] 2 3] }
proc grotile::sense_gate {strip i} { return [lrange [lindex [dict get $strip gates] $i] 1 2] }
proc grotile::sense_gate_x {strip i} {
    lassign [sense_gate $strip $i] g0 g1
    return [expr {($g0 + $g1) / 2.0}]
}

# Poly of gate i of a strip from y0 to y1.
proc grotile::sense_poly {strip i y0 y1} {
    lassign [sense_gate $strip $i] g0 g1
    rect poly $g0 $y0 $g1 $y1
}

# A poly contact at (x, y) with its li1 pad, long along x or y.
proc grotile::sense_pc {x y {dir x}} {
    set h 0.085
    set e [expr {$h + 0.08}]
    cut pc $x $y
    if {$dir eq "x"} {
        rect locali [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
    } else {
        rect locali [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
    }
}

# An mcon at (x, y) with its metal1 pad.
proc grotile::sense_mcon {x y} {
    cut mcon $x $y
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# A tap strip across the cell, contacted to li1 and through mcons to the rail over it.
proc grotile::sense_tap {p kind y0} {
    dict with p {}
    set y1 [expr {$y0 + $tap_h}]
    set yc [expr {($y0 + $y1) / 2.0}]
    # an n+ tap stays inside its own n-well; a p+ tap runs to the edge margin
    set m [expr {$kind eq "p" ? $edge : $nwell_encl}]
    rect [expr {$kind eq "p" ? "mvpsd" : "mvnsd"}] $m $y0 [expr {$width - $m}] $y1
    rect locali $m $y0 [expr {$width - $m}] $y1
    set n [expr {int(floor(($width - 2 * $m - 2 * $licon_tap - $licon) / 0.5 + 1e-9)) + 1}]
    set span [expr {($n - 1) * 0.5}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$width / 2.0 - $span / 2.0 + $i * 0.5}]
        cut [expr {$kind eq "p" ? "mvpsc" : "mvnsc"}] $x $yc
        cut mcon $x $yc
    }
}

proc grotile::sense_draw {name args} {
    set p [params [sense_defaults] {*}$args]
    # the column pitch: a strap and a bitcell; BL and BLB on the tiled column's tracks
    set cell [sixt_geometry [params [bitcell_defaults]]]
    set strap [tap_defaults]
    set W [expr {[dict get $strap width] + [dict get $cell width]}]
    dict set p width $W
    sense_check $p
    set y [sense_plan $p]
    dict with p {}
    dict with y {}
    set H $height
    set c [expr {$W / 2.0}]
    set hk [expr {$licon / 2.0}]
    set bl_x [expr {[dict get $strap width] + [dict get $cell blc]}]
    set blb_x [expr {$W - [dict get $cell blc]}]
    load $name -force

    # wells, taps and rails
    set latch_n1 [expr {$latch_n + max($w_mn1, $w_mn2, $w_mnt)}]
    set latch_p1 [expr {$latch_p + max($w_mpa, $w_mp1)}]
    set out_p1 [expr {$out_p + max($w_mpsn, $w_mpo)}]
    set set_n1 [expr {$set_n + max($w_mnr, $w_mnsn)}]
    set hold_n1 [expr {$hold_n + max($w_mno, $w_hold)}]
    set hold_p1 [expr {$hold_p + $w_hold}]
    rect nwell 0 0 $W [expr {$set_n - $ndiff_nwell}]
    rect nwell 0 [expr {$latch_n1 + $ndiff_nwell}] $W $H
    sense_tap $p n $ntap_bottom
    sense_tap $p p $ptap
    sense_tap $p n $ntap_top
    set vdd_bottom1 [expr {$ntap_bottom + $tap_h + 0.07}]
    set vss0 [expr {$ptap - 0.07}]
    set vss1 [expr {$ptap + $tap_h + 0.07}]
    set vss_y [expr {($vss0 + $vss1) / 2.0}]
    set vdd_top0 [expr {$ntap_top - 0.07}]
    rect metal1 0 0 $W $vdd_bottom1
    rect metal1 0 $vss0 $W $vss1
    rect metal1 0 $vdd_top0 $W $H

    # latch n-strip: the tail MNT, MN1 and MN2 in two fingers each, about the middle T
    set items [list VSS [list SAE $l_mnt $w_mnt] T [list SB $l_mn1 $w_mn1] S [list SB $l_mn1 $w_mn1] T \
                   [list S $l_mn1 $w_mn2] SB [list S $l_mn1 $w_mn2] T [list SAE $l_mnt $w_mnt] VSS]
    set LN [sense_strip $p n $latch_n $items 3 $c bottom]
    # latch p-strip: MPA, MP1, MP2, MPB, the pass devices top-aligned
    set items [list BL [list SAE $l_mpa $w_mpa] S [list SB $l_mp1 $w_mp1] VDD [list S $l_mp1 $w_mp1] SB \
                   [list SAE $l_mpa $w_mpa] BLB]
    set LP [sense_strip $p p $latch_p $items 2 $c top]
    foreach i {2 3} {
        if {abs([lindex [sense_gate $LN $i] 0] - [lindex [sense_gate $LP [expr {$i - 1}]] 0]) > 1e-9} {
            error "sense: the latch's n and p gates do not line up"
        }
    }

    # latch gates: the inner fingers run from strip to strip, bars join the outer ones;
    # S's contact on the lower row, SB's on the upper one
    set y_s [expr {$latch_n1 + $pc_ndiff + $hk}]
    set y_sb [expr {$y_s + $licon + $li_space}]
    if {$y_sb + $hk + $pc_pdiff > $latch_p + 1e-9} { error "sense: the latch's contact rows do not fit" }
    set bar_h [expr {$hk + 0.05}]
    sense_poly $LN 2 [expr {$latch_n - $poly_ext}] [expr {$latch_p1 + $poly_ext}]
    sense_poly $LN 3 [expr {$latch_n - $poly_ext}] [expr {$latch_p1 + $poly_ext}]
    sense_poly $LN 1 [expr {$latch_n - $poly_ext}] [expr {$y_sb + $bar_h}]
    sense_poly $LN 4 [expr {$latch_n - $poly_ext}] [expr {$y_s + $bar_h}]
    lassign [sense_gate $LN 1] g1a0 -
    lassign [sense_gate $LN 2] - g1b1
    lassign [sense_gate $LN 3] g2a0 -
    lassign [sense_gate $LN 4] - g2b1
    rect poly $g1a0 [expr {$y_sb - $bar_h}] $g1b1 [expr {$y_sb + $bar_h}]
    rect poly $g2a0 [expr {$y_s - $bar_h}] $g2b1 [expr {$y_s + $bar_h}]
    set pc_s [expr {$g2a0 + $hk + 0.055}]
    set pc_sb [expr {$W - $pc_s}]
    cut pc $pc_s $y_s
    cut pc $pc_sb $y_sb
    # S and SB: li1 from strip to strip, a row across to the other side's gates
    set s_x [sense_col $LN 2]
    set sb_x [sense_col $LN 4]
    foreach x [list $s_x $sb_x] n {2 4} pcol {1 3} {
        rect locali [expr {$x - $hk}] [lindex [sense_col_li $LN $n] 0] [expr {$x + $hk}] [lindex [sense_col_li $LP $pcol] 1]
    }
    rect locali [expr {$s_x - $hk}] [expr {$y_s - $hk}] [expr {$pc_s + $hk + $li_encl}] [expr {$y_s + $hk}]
    rect locali [expr {$pc_sb - $hk - $li_encl}] [expr {$y_sb - $hk}] [expr {$sb_x + $hk}] [expr {$y_sb + $hk}]
    setbox $s_x $y_sb $s_x $y_sb
    label S c locali
    setbox $sb_x $y_s $sb_x $y_s
    label SB c locali
    # S and SB leave on metal2 for the sense inverters
    set y_v [expr {($y_s + $y_sb) / 2.0}]
    foreach x [list $s_x $sb_x] {
        sense_mcon $x $y_v
        via1 $x $y_v x
    }

    # tail gates: contacts on the lower row, metal1 up to SAE
    set y_sae [expr {$latch_p + $sae_y}]
    foreach i {0 5} {
        set x [sense_gate_x $LN $i]
        sense_poly $LN $i [expr {$latch_n - $poly_ext}] [expr {$y_s + $bar_h}]
        sense_pc $x $y_s x
        sense_mcon $x $y_s
        rect metal1 [expr {$x - 0.145}] $y_s [expr {$x + 0.145}] $y_sae
    }
    # T: the three T columns joined in metal1 over the strip
    set t_y [expr {($latch_n + $latch_n1) / 2.0}]
    set t_xs [list [sense_col $LN 1] [sense_col $LN 3] [sense_col $LN 5]]
    foreach x $t_xs { sense_mcon $x $t_y }
    rect metal1 [expr {[lindex $t_xs 0] - 0.145}] [expr {$t_y - 0.13}] [expr {[lindex $t_xs end] + 0.145}] [expr {$t_y + 0.13}]
    set x [expr {([lindex $t_xs 0] + [lindex $t_xs 1]) / 2.0}]
    setbox $x $t_y $x $t_y
    label T c metal1
    # tail sources: li1 down to the p+ tap
    foreach i {0 6} {
        set x [sense_col $LN $i]
        rect locali [expr {$x - $hk}] $ptap [expr {$x + $hk}] [lindex [sense_col_li $LN $i] 1]
    }

    # pass gates: contacts under the narrow pass devices, on the SAE line
    foreach i {0 3} {
        set x [sense_gate_x $LP $i]
        sense_poly $LP $i [expr {$y_sae - $hk - $poly_encl_pc}] [expr {$latch_p1 + $poly_ext}]
        sense_pc $x $y_sae y
        cut mcon $x $y_sae
    }
    rect metal1 0 [expr {$y_sae - $sae_w / 2.0}] $W [expr {$y_sae + $sae_w / 2.0}]
    # MP1 and MP2 sources: li1 up to the n+ tap
    set x [sense_col $LP 2]
    rect locali [expr {$x - $hk}] [lindex [sense_col_li $LP 2] 0] [expr {$x + $hk}] [expr {$ntap_top + $tap_h}]
    # BL and BLB: down the column's tracks from the top edge, a metal2 jog to the pass devices
    set bl_y [expr {$latch_p1 - $w_mpa / 2.0}]
    foreach track [list $bl_x $blb_x] i {0 4} {
        set x [sense_col $LP $i]
        sense_mcon $x $bl_y
        via1 $x $bl_y x
        set a [expr {$x < $track ? $x - 0.13 : $track - 0.15}]
        set b [expr {$x < $track ? $track + 0.15 : $x + 0.13}]
        rect metal2 $a [expr {$bl_y - 0.16}] $b [expr {$bl_y + 0.16}]
        rect metal2 [expr {$track - 0.15}] [expr {$bl_y - 0.16}] [expr {$track + 0.15}] $H
    }

    # output rows: MNXA, MNO in two fingers, MNXB; MNR and MNSN, MNSB and MNS; MPSN,
    # MPO in two fingers, MPSB; MPXA and MPXB
    set items [list XA [list XB $l_mnxa $w_hold] VSS [list XB $l_mno $w_mno] DOUT [list XB $l_mno $w_mno] VSS \
                   [list XA $l_mnxa $w_hold] XB]
    set HN [sense_strip $p n $hold_n $items 2 $c bottom]
    set items [list SN [list S $l_sense $w_mpsn] VDD [list XB $l_mpo $w_mpo] DOUT [list XB $l_mpo $w_mpo] VDD \
                   [list SB $l_sense $w_mpsn] SBN]
    set OP [sense_strip $p p $out_p $items 2 $c bottom]
    # MNSN lines up with MPSN (MNSB with MPSB), one gate for each inverter
    set x [expr {[lindex [sense_gate $OP 0] 1] + $gate_gap + $hk}]
    set SA [sense_strip $p n $set_n [list XA [list SN $l_mnr $w_mnr] VSS [list S $l_sense $w_mnsn] SN] 2 $x bottom]
    set SB [sense_mirror_strip $p n $set_n [list XB [list SBN $l_mnr $w_mnr] VSS [list SB $l_sense $w_mnsn] SBN] 2 $x bottom]
    set HP [sense_strip $p p $hold_p [list XA [list XB $l_mpxa $w_hold] VDD [list XA $l_mpxa $w_hold] XB] 1 $c bottom]

    # S and SB: a contact above each sense nfet, the metal2 from the latch landing beside it
    set y_in [expr {$set_n + $w_mnsn + $pc_ndiff + $hk}]
    foreach strip [list $SA $SB] gi {1 0} oi {0 3} lx [list $s_x $sb_x] {
        lassign [sense_gate $strip $gi] g0 g1
        set x [expr {($g0 + $g1) / 2.0}]
        if {abs([lindex [sense_gate $OP $oi] 0] - $g0) > 1e-9} { error "sense: the sense inverter's gates do not line up" }
        rect poly $g0 [expr {$out_p - $poly_ext}] $g1 [expr {$y_in + $hk + $poly_encl_pc}]
        sense_pc $x $y_in y
        sense_mcon $x $y_in
        via1 $lx $y_in x
        rect metal1 [expr {min($x, $lx) - 0.145}] [expr {$y_in - 0.13}] [expr {max($x, $lx) + 0.16}] [expr {$y_in + 0.13}]
        rect metal2 [expr {$lx - 0.13}] [expr {$y_in - 0.16}] [expr {$lx + 0.13}] [expr {$y_v + 0.16}]
    }

    # SN and SBN: li1 rows over the n-well's edge to MNR's and MNS's gates
    set y_well [expr {$out_p1 + $pc_pdiff + $hk}]
    if {$y_well + $hk + $pc_ndiff > $set_n + 1e-9} { error "sense: gap_well holds no contact row" }
    foreach strip [list $SA $SB] gi {0 1} ci {2 0} oc {0 4} net {SN SBN} {
        set x [sense_gate_x $strip $gi]
        sense_poly $strip $gi [expr {$y_well - $hk - $poly_encl_pc}] [expr {$set_n1 + $poly_ext}]
        sense_pc $x $y_well x
        set xc [sense_col $strip $ci]
        set xo [sense_col $OP $oc]
        rect locali [expr {min($x, $xc) - $hk - $li_encl}] [expr {$y_well - $hk}] [expr {max($x, $xc) + $hk + $li_encl}] [expr {$y_well + $hk}]
        rect locali [expr {$xc - $hk}] [expr {$y_well - $hk}] [expr {$xc + $hk}] [lindex [sense_col_li $strip $ci] 1]
        rect locali [expr {$xo - $hk}] [lindex [sense_col_li $OP $oc] 0] [expr {$xo + $hk}] [expr {$y_well + $hk}]
        setbox $xc $y_well $xc $y_well
        label $net c locali
    }

    # XB gates: MNO's fingers and MPO's joined by bars and a stem between the set row's
    # halves; MPXA's gate continues MPO's first finger; MNXA has a contact of its own
    lassign [sense_gate $HN 1] o0 -
    lassign [sense_gate $HN 2] - o1
    set y_bar [expr {$hold_n - $pc_ndiff - $hk}]
    set bar0 [expr {$y_bar - $hk - $poly_encl_pc}]
    sense_poly $HN 1 $bar0 [expr {$hold_n1 + $poly_ext}]
    sense_poly $HN 2 $bar0 [expr {$hold_n1 + $poly_ext}]
    rect poly $o0 $bar0 $o1 [expr {$hold_n - $poly_ext}]
    lassign [sense_gate $OP 1] p0 p01
    lassign [sense_gate $OP 2] - p1
    sense_poly $OP 1 [expr {$hold_p1 + $poly_ext}] [expr {$out_p1 + $poly_ext}]
    sense_poly $OP 2 [expr {$out_p - $poly_ext}] [expr {$out_p1 + $poly_ext}]
    rect poly $p0 [expr {$out_p1 + $poly_ext}] $p1 [expr {$out_p1 + $poly_ext + 0.2}]
    rect poly [expr {$c - 0.15}] [expr {$out_p1 + $poly_ext}] [expr {$c + 0.15}] $bar0
    if {abs([lindex [sense_gate $HP 0] 1] - $p01) > 1e-9} { error "sense: MPXA's gate does not meet MPO's" }
    sense_poly $HP 0 [expr {$hold_p - $poly_ext}] [expr {$hold_p1 + $poly_ext}]
    sense_pc $c $y_well x
    sense_mcon $c $y_well
    # MNXA: a contact above its narrow diffusion, li1 down over the gate to a contact on the bar
    set y_hold [expr {$hold_n + $w_hold + $pc_ndiff + $hk}]
    set x [sense_gate_x $HN 0]
    sense_poly $HN 0 [expr {$hold_n - $poly_ext}] [expr {$y_hold + $hk + $poly_encl_pc}]
    cut pc $x $y_hold
    set bar_pc [expr {$o0 + $hk + $poly_encl_pc + 0.06}]
    cut pc $bar_pc $y_bar
    rect locali [expr {$x - $hk}] [expr {$y_bar - $hk}] [expr {$x + $hk}] [expr {$y_hold + $hk + $li_encl}]
    rect locali [expr {$x - $hk}] [expr {$y_bar - $hk}] [expr {$bar_pc + $hk + $li_encl}] [expr {$y_bar + $hk}]

    # XA gates: MNXB's contact above its narrow diffusion, MPXB's over the hold row
    set xb_g [sense_gate_x $HN 3]
    sense_poly $HN 3 [expr {$hold_n - $poly_ext}] [expr {$y_hold + $hk + $poly_encl_pc}]
    sense_pc $xb_g $y_hold y
    sense_mcon $xb_g $y_hold
    lassign [sense_gate $HP 1] q0 q1
    set y_hp [expr {$hold_p1 + $pc_pdiff + $hk}]
    if {$y_hp + $hk + $pc_pdiff > $out_p + 1e-9} { error "sense: gap_hold holds no contact row" }
    set xp_g [expr {max([lindex [sense_gate $OP 3] 1] + $poly_space + $poly_encl_pc + $hk, ($q0 + $q1) / 2.0)}]
    if {$xp_g + $hk + $poly_encl_pc > $q1 + 1e-9} { error "sense: no room for MPXB's gate contact" }
    sense_poly $HP 1 [expr {$hold_p - $poly_ext}] [expr {$hold_p1 + $poly_ext}]
    rect poly [expr {$xp_g - $hk - $poly_encl_pc}] $hold_p1 $q1 [expr {$y_hp + $hk + $poly_encl_pc}]
    sense_pc $xp_g $y_hp x
    sense_mcon $xp_g $y_hp

    # VDD of the output p-rows: li1 across the gap over the hold row, down its middle to the tap
    set v0 [sense_col $OP 1]
    set v1 [sense_col $OP 3]
    foreach x [list $v0 $v1] i {1 3} {
        rect locali [expr {$x - $hk}] [expr {$y_hp - $hk}] [expr {$x + $hk}] [lindex [sense_col_li $OP $i] 1]
    }
    rect locali [expr {$v0 - $hk}] [expr {$y_hp - $hk}] [expr {$v1 + $hk}] [expr {$y_hp + $hk}]
    set x [sense_col $HP 1]
    rect locali [expr {$x - $hk}] $ntap_bottom [expr {$x + $hk}] [expr {$y_hp + $hk}]

    # VSS of the hold row: li1 up to the p+ tap; of the set row: metal2 up to the VSS rail
    foreach i {1 3} {
        set x [sense_col $HN $i]
        rect locali [expr {$x - $hk}] [lindex [sense_col_li $HN $i] 0] [expr {$x + $hk}] $ptap
    }
    foreach strip [list $SA $SB] {
        set x [sense_col $strip 1]
        set yv [expr {[lindex [sense_col_li $strip 1] 1] - 0.25}]
        sense_mcon $x $yv
        via1 $x $yv x
        via1 $x $vss_y x
        rect metal2 [expr {$x - 0.13}] $yv [expr {$x + 0.13}] $vss_y
    }

    # DOUT: metal2 from the hold row's middle column through MPO's down over the bottom edge
    set d_top [expr {$hold_n + $w_mno / 2.0 - 0.25}]
    foreach x [list [sense_col $HN 2] [sense_col $OP 2]] yd [list $d_top [expr {$out_p + $w_mpo / 2.0}]] {
        sense_mcon $x $yd
        via1 $x $yd x
    }
    rect metal2 [expr {$c - 0.15}] 0 [expr {$c + 0.15}] [expr {$d_top + 0.16}]

    # XA: metal1 down the left side from the hold row to MPXA, across to MNXB's and MPXB's gates
    set xa [sense_col $SA 0]
    set y_hn [expr {[lindex [sense_col_li $HN 0] 0] + $hk + $li_encl}]
    set y_hp0 [expr {$hold_p + $w_hold / 2.0}]
    set y_mid [expr {($set_n + $set_n1) / 2.0}]
    rect metal1 [expr {$xa - 0.145}] [expr {$y_hp0 - 0.13}] [expr {$xa + 0.145}] [expr {$y_hold + 0.13}]
    sense_mcon $xa $y_mid
    foreach x [list [sense_col $HN 0] [sense_col $HP 0]] yc [list $y_hn $y_hp0] {
        sense_mcon $x $yc
        rect metal1 [expr {$xa - 0.145}] [expr {$yc - 0.115}] [expr {$x + 0.145}] [expr {$yc + 0.115}]
    }
    rect metal1 [expr {$xa - 0.145}] [expr {$y_hold - 0.13}] [expr {$xb_g + 0.145}] [expr {$y_hold + 0.13}]
    rect metal1 [expr {$xa - 0.145}] [expr {$y_hp - 0.13}] [expr {$xp_g + 0.145}] [expr {$y_hp + 0.13}]
    set yl [expr {$y_mid + 0.5}]
    setbox $xa $yl $xa $yl
    label XA c metal1

    # XB: metal1 down the right side, across to the stem's contact
    set xb [sense_col $SB 2]
    rect metal1 [expr {$xb - 0.145}] [expr {$y_hp0 - 0.13}] [expr {$xb + 0.145}] [expr {$y_hn + 0.13}]
    sense_mcon $xb $y_mid
    foreach x [list [sense_col $HN 4] [sense_col $HP 2]] yc [list $y_hn $y_hp0] {
        sense_mcon $x $yc
        rect metal1 [expr {$x - 0.145}] [expr {$yc - 0.115}] [expr {$xb + 0.145}] [expr {$yc + 0.115}]
    }
    rect metal1 [expr {$c - 0.145}] [expr {$y_well - 0.13}] [expr {$xb + 0.145}] [expr {$y_well + 0.13}]
    setbox $xb $yl $xb $yl
    label XB c metal1

    # the strap's supply lines on metal2, the full height, joined to the rails
    set hm [expr {[dict get $strap m2_w] / 2.0}]
    set vss_m2 [dict get $strap vss_m2_x]
    set vdd_m2 [dict get $strap vdd_m2_x]
    rect metal2 [expr {$vss_m2 - $hm}] 0 [expr {$vss_m2 + $hm}] $H
    rect metal2 [expr {$vdd_m2 - $hm}] 0 [expr {$vdd_m2 + $hm}] $H
    via1 $vss_m2 $vss_y x
    via1 $vdd_m2 [expr {$vdd_bottom1 / 2.0}] x
    via1 $vdd_m2 [expr {($vdd_top0 + $H) / 2.0}] x

    # ports, each label on a spot of its own (the LEF takes the whole net)
    pin BL   metal2 [expr {$bl_x - 0.15}] [expr {$H - 0.5}] [expr {$bl_x + 0.15}] $H 1
    pin BLB  metal2 [expr {$blb_x - 0.15}] [expr {$H - 0.5}] [expr {$blb_x + 0.15}] $H 2
    pin SAE  metal1 0 [expr {$y_sae - $sae_w / 2.0}] $W [expr {$y_sae + $sae_w / 2.0}] 3 input
    pin DOUT metal2 [expr {$c - 0.15}] 0 [expr {$c + 0.15}] 0.5 4 output
    pin VDD  metal1 [expr {$c + 1.0}] 0 [expr {$c + 1.5}] $vdd_bottom1 5 inout power
    pin VDD  metal1 [expr {$c - 0.25}] $vdd_top0 [expr {$c + 0.25}] $H 5 inout power
    pin VSS  metal1 [expr {$c - 0.25}] $vss0 [expr {$c + 0.25}] $vss1 6 inout ground
    property FIXED_BBOX "0 0 [iu $W] [iu $H]"
    property LEFclass BLOCK
    return $p
}

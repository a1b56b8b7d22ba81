# grotile latch sense amplifier, one column pitch wide

namespace eval grotile {}
source [file join [file dirname [info script]] bitcell.tcl]
source [file join [file dirname [info script]] tap.tcl]

# Device widths and lengths by the schematic's names, a pair sharing its entry (MN1, MN2,
# MNT, MPT, MNSNN, MPR, MPO and MNO are drawn in two fingers of half the width), the two
# fault patches, then the layout's spacings.
proc grotile::sense_defaults {} {
    return [dict create \
        w_mpa       1.0   \
        l_mpa       0.5   \
        w_mn1       4.0   \
        w_mn2       4.0   \
        l_mn1       0.5   \
        w_mp1       2.0   \
        l_mp1       0.5   \
        w_mnt       4.0   \
        l_mnt       1.0   \
        w_mpt       1.0   \
        l_mpt       0.5   \
        w_mpsn      2.0   \
        w_mnsn      2.0   \
        l_sense     0.5   \
        w_mpsnn     0.84  \
        w_mnsnn     2.0   \
        l_second    0.5   \
        w_mnr       1.5   \
        l_mnr       1.0   \
        w_mpr       3.0   \
        l_mpr       0.5   \
        w_hold      0.42  \
        l_hold_n    1.3   \
        l_hold_p    1.0   \
        w_mpo       3.0   \
        l_mpo       0.5   \
        w_mno       2.0   \
        l_mno       1.0   \
        mn1_half    0     \
        iso_gate    SAE   \
        gate_gap    0.055 \
        diff_end    0.045 \
        jog         0.08  \
        edge        0.185 \
        tap_h       0.42  \
        gap_latch   0.985 \
        row_pitch   0.39  \
        gap_tail    0.78  \
        gap_set     0.8   \
        gap_well    0.67  \
        gap_out     0.83  \
        stem_w      0.28  \
        sae_y       0.5   \
        sae_w       0.28  \
        tap_distance 5.0  \
    ]
}

# The bottom edge and height of each row, bottom up.
proc grotile::sense_plan {p} {
    dict with p {}
    set y [dict create]
    dict set y ntap_bottom $nwell_encl
    set at [expr {$nwell_encl + $tap_h + $mv_diff_tap}]
    # the hold row's gap also holds MNXB's gate contact, its metal1 clear of the VSS rail
    set h_hold [expr {max($w_hold, $w_mno / 2.0)}]
    set gap_hold [expr {max($ndiff_ptap, $w_hold + $pc_ndiff + $licon / 2.0 + 0.13 + $m1_space + 0.07 - $h_hold)}]
    foreach {row h gap} [list \
        row_a [expr {max($w_mpr, $w_mpo) / 2.0}] $gap_out \
        row_b [expr {max($w_mpsn, $w_mpsnn + $w_hold + $mv_diff_space)}] $gap_well \
        row_n1 [expr {max($w_mnsn, $w_mnr)}] $gap_set \
        row_n2 $h_hold $gap_hold] {
        dict set y $row $at
        dict set y h_$row $h
        set at [expr {$at + $h + $gap}]
    }
    dict set y ptap $at
    set at [expr {$at + $tap_h + $ndiff_ptap}]
    foreach {row h gap} [list \
        row_n3 [expr {$w_mnsnn / 2.0}] $gap_tail \
        latch_n [expr {max($w_mn1, $w_mn2, $w_mnt) / 2.0}] $gap_latch \
        latch_p [expr {max($w_mpa, $w_mp1, $w_mpt / 2.0)}] $mv_diff_tap] {
        dict set y $row $at
        dict set y h_$row $h
        set at [expr {$at + $h + $gap}]
    }
    dict set y ntap_top $at
    dict set y height [expr {$at + $tap_h + $nwell_encl}]
    return $y
}

proc grotile::sense_check {p} {
    dict with p {}
    foreach key {l_mpa l_mn1 l_mp1 l_mnt l_mpt l_sense l_second l_mnr l_mpr l_hold_n l_hold_p l_mpo l_mno} {
        if {[dict get $p $key] < $mv_gate_l} { error "sense: $key [dict get $p $key] is under the thick-oxide minimum" }
    }
    foreach key {w_mpa w_mp1 w_mpsn w_mnsn w_mpsnn w_mnr w_hold} {
        if {[dict get $p $key] < 0.42} { error "sense: $key [dict get $p $key] is under the model's 0.42 um" }
    }
    foreach key {w_mn1 w_mn2 w_mnt w_mpt w_mnsnn w_mpr w_mpo w_mno} {
        if {[dict get $p $key] / 2.0 < 0.42} { error "sense: $key [dict get $p $key] gives fingers under the model's 0.42 um" }
    }
    if {$mn1_half ni {0 1}} { error "sense: mn1_half is 0 or 1, not $mn1_half" }
    if {$iso_gate ni {SAE VSS}} { error "sense: iso_gate is SAE or VSS, not $iso_gate" }
    if {$gate_gap < 0.055} { error "sense: gate_gap $gate_gap is under the contact-to-gate spacing" }
    foreach key {gap_latch gap_well} {
        if {[dict get $p $key] < $ndiff_nwell + $nwell_encl} { error "sense: $key leaves no room for the n-well's edge" }
    }
    # contact rows: each gap holds a poly contact clear of both rows' diffusion and of
    # the far row's gate ends
    if {$row_pitch < 0.13 + $m1_space + 0.115} { error "sense: row_pitch $row_pitch puts the latch's metal1 rows too close" }
    if {$gap_latch < $pc_ndiff + $licon + $row_pitch + $pc_pdiff} { error "sense: gap_latch holds no two contact rows" }
    if {$gap_well < $pc_pdiff + $licon + $pc_ndiff} { error "sense: gap_well holds no contact row" }
    foreach {key near} [list gap_out $pc_pdiff gap_set $pc_ndiff gap_tail $pc_ndiff] {
        if {[dict get $p $key] < $near + $licon + $poly_encl_pc + $poly_space + $poly_ext - 1e-9} {
            error "sense: $key holds no contact row"
        }
    }

    # the farthest diffusion of each row from its row's tap
    set y [sense_plan $p]
    dict with y {}
    set far [list \
        [expr {$row_b + $h_row_b - $ntap_bottom - $tap_h}] \
        [expr {$ptap - $row_n1}] \
        [expr {$latch_n + $h_latch_n - $ptap - $tap_h}] \
        [expr {$ntap_top - $latch_p}]]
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
    # An n-diffusion end near the cell's side runs out to the edge margin, so that the
    # thick-oxide marker meets the neighbour's on the side instead of leaving a gap under
    # its spacing. A p-diffusion keeps the n-well's enclosure; the marker covers the well.
    set margin [expr {$kind eq "p" ? $nwell_encl : 0.15}]
    if {$x0 < $margin - 1e-9 || $x1 > $width - $margin + 1e-9} { error "sense: a strip runs past the cell's side ($x0 $x1)" }
    if {$kind eq "n" && $x0 > $edge && $x0 < $edge + 0.35} { set x0 $edge }
    if {$kind eq "n" && $x1 < $width - $edge && $x1 > $width - $edge - 0.35} { set x1 [expr {$width - $edge}] }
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

# A metal2 line of width w at x from y0 to y1.
proc grotile::sense_m2 {x y0 y1 {w 0.14}} {
    rect metal2 [expr {$x - $w / 2.0}] [expr {min($y0, $y1)}] [expr {$x + $w / 2.0}] [expr {max($y0, $y1)}]
}

# A metal1 run at y from x0 to x1, wide enough for the mcon and via1 pads at its ends.
proc grotile::sense_m1 {y x0 x1} {
    rect metal1 [expr {min($x0, $x1) - 0.16}] [expr {$y - 0.13}] [expr {max($x0, $x1) + 0.16}] [expr {$y + 0.13}]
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
    set bar_h [expr {$hk + 0.05}]
    set pad [expr {$hk + $poly_encl_pc}]
    set bl_x [expr {[dict get $strap width] + [dict get $cell blc]}]
    set blb_x [expr {$W - [dict get $cell blc]}]
    foreach key {mn1 mn2 mnt mpt mnsnn mpr mno mpo} { set f_$key [expr {[set w_$key] / 2.0}] }
    load $name -force

    # wells, taps and rails
    set latch_n1 [expr {$latch_n + $h_latch_n}]
    set latch_p1 [expr {$latch_p + $h_latch_p}]
    set row_a1 [expr {$row_a + $h_row_a}]
    set row_b1 [expr {$row_b + $h_row_b}]
    set row_n11 [expr {$row_n1 + $h_row_n1}]
    set row_n31 [expr {$row_n3 + $h_row_n3}]
    rect nwell 0 0 $W [expr {$row_n1 - $ndiff_nwell}]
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
    set items [list VSS [list SAE $l_mnt $f_mnt] T [list SB $l_mn1 $f_mn1] S [list SB $l_mn1 $f_mn1] T \
                   [list S $l_mn1 $f_mn2] SB [list S $l_mn1 $f_mn2] T [list SAE $l_mnt $f_mnt] VSS]
    set LN [sense_strip $p n $latch_n $items 3 $c bottom]
    # latch p-strip: MPA, MP1, MPT in two fingers about the middle T, MP2, MPB, top-aligned
    set items [list BL [list SAE $l_mpa $w_mpa] S [list SB $l_mp1 $w_mp1] VDD [list SAE $l_mpt $f_mpt] T \
                   [list SAE $l_mpt $f_mpt] VDD [list S $l_mp1 $w_mp1] SB [list SAE $l_mpa $w_mpa] BLB]
    set LP [sense_strip $p p $latch_p $items 3 $c top]

    # latch gates: MP1 continues MN1's outer finger, MP2 MN2's; a bar on the lower row
    # joins each side's fingers, its contact over the inner finger
    set y_g [expr {$latch_n1 + $pc_ndiff + $hk}]
    set y_d [expr {$y_g + $row_pitch}]
    set bottom [expr {$latch_n - $poly_ext}]
    set top [expr {$latch_p1 + $poly_ext}]
    lassign [sense_gate $LN 1] n1a0 n1a1
    lassign [sense_gate $LN 2] n1b0 n1b1
    lassign [sense_gate $LN 3] n2a0 n2a1
    lassign [sense_gate $LN 4] n2b0 n2b1
    lassign [sense_gate $LP 1] p10 p11
    lassign [sense_gate $LP 4] p20 p21
    if {min($n1a1, $p11) - max($n1a0, $p10) < 2 * $pad || min($n2b1, $p21) - max($n2b0, $p20) < 2 * $pad} {
        error "sense: MP1 and MP2 do not stand over MN1's and MN2's outer fingers"
    }
    foreach i {1 2 3 4} { sense_poly $LN $i $bottom [expr {$y_g + $bar_h}] }
    foreach i {1 4} { sense_poly $LP $i [expr {$y_g - $bar_h}] $top }
    rect poly $n2a0 [expr {$y_g - $bar_h}] [expr {max($n2b1, $p21)}] [expr {$y_g + $bar_h}]
    set pc_s [expr {$n2a0 + $pad}]
    set pc_sb [expr {$W - $pc_s}]
    set s_n [sense_col $LN 2]
    set s_p [sense_col $LP 1]
    set sb_n [sense_col $LN 4]
    set sb_p [sense_col $LP 5]
    if {$pc_sb - $pad - $s_n - $hk < $li_space - 1e-9} { error "sense: the latch's gate contacts run into the drains' li1" }
    if {$mn1_half} {
        # MN1's inner finger gated by T, its own source: off, so that MN1 works at half its
        # width; its contact on li1 down to the middle T column, SB's on the outer finger
        # and MP1, joined to the crossing on metal1
        rect poly [expr {min($n1a0, $p10)}] [expr {$y_g - $bar_h}] [expr {max($n1a1, $p11)}] [expr {$y_g + $bar_h}]
        sense_pc $pc_sb $y_g x
        set t0 [expr {[lindex [sense_col_li $LN 3] 1] - $licon}]
        rect locali [expr {$pc_sb - $pad}] $t0 [expr {$pc_sb + $pad}] [expr {$y_g + $hk}]
        rect locali [expr {$pc_sb - $pad}] $t0 [expr {$c + $hk}] [lindex [sense_col_li $LN 3] 1]
        set x [expr {(max($n1a0, $p10) + min($n1a1, $p11)) / 2.0}]
        sense_pc $x $y_g x
        sense_mcon $x $y_g
        rect metal1 [expr {$x - 0.145}] [expr {$y_g - 0.115}] [expr {$pc_sb + 0.145}] [expr {$y_g + 0.115}]
    } else {
        rect poly [expr {min($n1a0, $p10)}] [expr {$y_g - $bar_h}] $n1b1 [expr {$y_g + $bar_h}]
        sense_pc $pc_sb $y_g x
        sense_mcon $pc_sb $y_g
    }
    # S and SB: li1 joins each side's drains on the upper row
    foreach n [list $s_n $sb_n] pp [list $s_p $sb_p] i {2 4} j {1 5} {
        rect locali [expr {$n - $hk}] [lindex [sense_col_li $LN $i] 1] [expr {$n + $hk}] [expr {$y_d + $hk}]
        rect locali [expr {min($n, $pp) - $hk}] [expr {$y_d - $hk}] [expr {max($n, $pp) + $hk}] [expr {$y_d + $hk}]
        rect locali [expr {$pp - $hk}] [expr {$y_d - $hk}] [expr {$pp + $hk}] [lindex [sense_col_li $LP $j] 0]
    }
    # the crossing: S's li1 on to MN2's bar, SB's metal1 over it to MN1's
    rect locali [expr {$s_n - $hk}] [expr {$y_d - $hk}] [expr {$pc_s + $hk}] [expr {$y_d + $hk}]
    rect locali [expr {$pc_s - $hk}] $y_g [expr {$pc_s + $hk}] [expr {$y_d + $hk}]
    sense_pc $pc_s $y_g x
    sense_mcon $sb_n $y_d
    rect metal1 [expr {$pc_sb - 0.145}] [expr {$y_g - 0.115}] [expr {$pc_sb + 0.145}] [expr {$y_d + 0.115}]
    rect metal1 [expr {$pc_sb - 0.145}] [expr {$y_d - 0.115}] [expr {$sb_n + 0.145}] [expr {$y_d + 0.115}]
    foreach x [list $s_p $sb_p] net {S SB} {
        set yl [expr {$y_d + $hk + 0.1}]
        setbox $x $yl $x $yl
        label $net c locali
    }
    # S and SB leave on metal2 for the first inverters
    foreach x [list $s_p $sb_p] {
        sense_mcon $x $y_d
        via1 $x $y_d x
    }

    # tail gates: contacts on the lower row, metal1 up to SAE
    set y_sae [expr {$latch_p + $sae_y}]
    foreach i {0 5} {
        set x [sense_gate_x $LN $i]
        sense_poly $LN $i $bottom [expr {$y_g + $bar_h}]
        sense_pc $x $y_g x
        sense_mcon $x $y_g
        rect metal1 [expr {$x - 0.145}] $y_g [expr {$x + 0.145}] $y_sae
    }
    # T: the three T columns joined in metal1 over the strip; MPT's drain on metal2, down
    # both sides of the crossing
    set t_y [expr {($latch_n + $latch_n1) / 2.0}]
    set t_xs [list [sense_col $LN 1] [sense_col $LN 3] [sense_col $LN 5]]
    foreach x $t_xs { sense_mcon $x $t_y }
    rect metal1 [expr {[lindex $t_xs 0] - 0.145}] [expr {$t_y - 0.13}] [expr {[lindex $t_xs end] + 0.145}] [expr {$t_y + 0.13}]
    lassign [sense_col_li $LP 3] l0 l1
    set t_p [expr {($l0 + $l1) / 2.0}]
    sense_mcon $c $t_p
    via1 $c $t_p x
    set t_l [expr {$s_p + 0.13 + $m2_space + 0.1}]
    if {$t_l + 0.1 > $pc_sb - 0.145} { error "sense: T's metal2 runs over the crossing" }
    foreach x [list $t_l [expr {$W - $t_l}]] {
        via1 $x $t_y x
        sense_m2 $x [expr {$t_y - 0.16}] [expr {$t_p + 0.1}] 0.2
    }
    rect metal2 [expr {$t_l - 0.1}] [expr {$t_p - 0.1}] [expr {$W - $t_l + 0.1}] [expr {$t_p + 0.1}]
    set x [expr {([lindex $t_xs 0] + [lindex $t_xs 1]) / 2.0}]
    setbox $x $t_y $x $t_y
    label T c metal1
    # shields: SB's metal1 over the crossing has no mirror image in S, so VDD metal1
    # stands between it and SAE's line, VSS metal1 between it and T's
    set sh_x [expr {[sense_gate_x $LN 0] + 0.145 + $m1_space}]
    set sh0 [expr {$y_d + 0.13 + $m1_space}]
    set sh1 [expr {$y_sae - $sae_w / 2.0 - $m1_space}]
    set sl0 [expr {($t_y + 0.13 + $y_g - 0.115) / 2.0 - 0.14}]
    set sl1 [expr {$sl0 + 0.28}]
    set y_vs [expr {max([lindex [sense_col_li $LP 2] 0] + $hk, $sh0 + 0.03 + $hk)}]
    if {$y_vs + $hk + 0.03 > $sh1 + 1e-9 || $sl0 - $t_y - 0.13 < $m1_space - 1e-9 || $y_g - 0.115 - $sl1 < $m1_space - 1e-9} {
        error "sense: no room for the crossing's shields"
    }
    rect metal1 $sh_x $sh0 [expr {$W - $sh_x}] $sh1
    foreach i {2 4} { cut mcon [sense_col $LP $i] $y_vs }
    foreach i {0 6} {
        set x [sense_col $LN $i]
        set y [expr {min([lindex [sense_col_li $LN $i] 1] - $hk, ($sl0 + $sl1) / 2.0)}]
        sense_mcon $x $y
        rect metal1 [expr {$x - 0.145}] [expr {min($y - 0.115, $sl0)}] [expr {$x + 0.145}] $sl1
    }
    rect metal1 [expr {[sense_col $LN 0] - 0.145}] $sl0 [expr {[sense_col $LN 6] + 0.145}] $sl1

    # tail sources: li1 down to the p+ tap
    foreach i {0 6} {
        set x [sense_col $LN $i]
        rect locali [expr {$x - $hk}] $ptap [expr {$x + $hk}] [lindex [sense_col_li $LN $i] 1]
    }

    # pass and precharge gates: contacts under the narrow devices, on the SAE line
    foreach i {0 2 3 5} {
        set x [sense_gate_x $LP $i]
        sense_poly $LP $i [expr {$y_sae - $pad}] $top
        sense_pc $x $y_sae y
        if {$iso_gate eq "SAE" || $i in {2 3}} { cut mcon $x $y_sae }
    }
    if {$iso_gate eq "VSS"} {
        # isolation held on: the pass gates on li1 from the tail's sources
        foreach i {0 6} pi {0 5} {
            set x [sense_col $LN $i]
            set g [sense_gate_x $LP $pi]
            rect locali [expr {$x - $hk}] [lindex [sense_col_li $LN $i] 1] [expr {$x + $hk}] [expr {$y_sae + $hk}]
            rect locali [expr {min($x, $g) - $hk}] [expr {$y_sae - $hk}] [expr {max($x, $g) + $hk}] [expr {$y_sae + $hk}]
        }
    }
    rect metal1 0 [expr {$y_sae - $sae_w / 2.0}] $W [expr {$y_sae + $sae_w / 2.0}]
    # MP1, MP2 and MPT sources: li1 up to the n+ tap
    foreach i {2 4} {
        set x [sense_col $LP $i]
        rect locali [expr {$x - $hk}] [lindex [sense_col_li $LP $i] 0] [expr {$x + $hk}] [expr {$ntap_top + $tap_h}]
    }
    # BL and BLB: metal1 from the pass devices to BL's track and its mirror image, metal2
    # to the top edge, BLB's over the top rail out to its own track
    set bl_y [expr {$latch_p1 - $w_mpa / 2.0}]
    set blb_m [expr {$W - $bl_x}]
    set y_j [expr {$vdd_top0 + 0.15}]
    foreach track [list $bl_x $blb_m] i {0 6} {
        set x [sense_col $LP $i]
        sense_mcon $x $bl_y
        sense_m1 $bl_y $x $track
        via1 $track $bl_y x
    }
    rect metal2 [expr {$bl_x - 0.15}] [expr {$bl_y - 0.16}] [expr {$bl_x + 0.15}] $H
    rect metal2 [expr {$blb_m - 0.15}] [expr {$bl_y - 0.16}] [expr {$blb_m + 0.15}] [expr {$y_j + 0.15}]
    rect metal2 [expr {$blb_m - 0.15}] [expr {$y_j - 0.15}] [expr {$blb_x + 0.15}] [expr {$y_j + 0.15}]
    rect metal2 [expr {$blb_x - 0.15}] [expr {$y_j - 0.15}] [expr {$blb_x + 0.15}] $H

    # tail of the second inverters: MNSNN and MNSBNN in two fingers each about the
    # middle T, under the latch's T columns
    set items [list T [list SN $l_second $f_mnsnn] SNN [list SN $l_second $f_mnsnn] T \
                   [list SBN $l_second $f_mnsnn] SBNN [list SBN $l_second $f_mnsnn] T]
    set N3 [sense_strip $p n $row_n3 $items 2 $c bottom]
    foreach i {0 2 4} j {1 3 5} {
        set x [sense_col $N3 $i]
        if {abs($x - [sense_col $LN $j]) > 1e-9} { error "sense: the second inverters' T columns do not meet the latch's" }
        rect locali [expr {$x - $hk}] [lindex [sense_col_li $N3 $i] 1] [expr {$x + $hk}] [lindex [sense_col_li $LN $j] 0]
    }
    # SN and SBN gates: a bar over each pair, its contact on metal2 down to the inverters
    set y_n3 [expr {$row_n31 + $pc_ndiff + $hk}]
    set sn_x [expr {max([lindex [sense_gate $N3 0] 0] + $pad, [sense_col $N3 0] + $licon + $li_space)}]
    set sbn_x [expr {$W - $sn_x}]
    foreach pair {{0 1} {2 3}} x [list $sn_x $sbn_x] {
        lassign $pair a b
        sense_poly $N3 $a [expr {$row_n3 - $poly_ext}] $y_n3
        sense_poly $N3 $b [expr {$row_n3 - $poly_ext}] $y_n3
        rect poly [lindex [sense_gate $N3 $a] 0] [expr {$y_n3 - $bar_h}] [lindex [sense_gate $N3 $b] 1] [expr {$y_n3 + $bar_h}]
        sense_pc $x $y_n3 y
        sense_mcon $x $y_n3
        via1 $x $y_n3 x
    }
    # SNN and SBNN drains on metal2 down to the second inverters' pfets
    set snn_x [sense_col $N3 1]
    set sbnn_x [sense_col $N3 3]
    set y_n3m [expr {$row_n3 + $h_row_n3 / 2.0}]
    foreach x [list $snn_x $sbnn_x] net {SNN SBNN} {
        sense_mcon $x $y_n3m
        via1 $x $y_n3m x
        setbox $x $y_n3m $x $y_n3m
        label $net c locali
    }

    # output hold row: MNXA, MNO in two fingers, MNXB
    set items [list XA [list XB $l_hold_n $w_hold] VSS [list XB $l_mno $f_mno] DOUT [list XB $l_mno $f_mno] VSS \
                   [list XA $l_hold_n $w_hold] XB]
    if {[catch {sense_strip $p n $row_n2 $items 2 $c bottom} N2]} {
        error "sense: l_hold_n $l_hold_n runs the hold row past the cell's side"
    }
    # sense rows: MNSN and MNR, MNS and MNSB under MPSN and MPSNN, MPSBNN and MPSB; the
    # hold pfets MPXA and MPXB under MPSNN and MPSBNN; MPR, MPO and MPS in two fingers each
    set x0 [expr {$nwell_encl + $diff_end + $hk}]
    set N1L [sense_strip $p n $row_n1 [list SN [list S $l_sense $w_mnsn] VSS [list SN $l_mnr $w_mnr] XA] 0 $x0 bottom]
    set N1R [sense_mirror_strip $p n $row_n1 [list SBN [list SB $l_sense $w_mnsn] VSS [list SBN $l_mnr $w_mnr] XB] 0 $x0 bottom]
    set PL [sense_strip $p p $row_b [list SN [list S $l_sense $w_mpsn] VDD [list SN $l_second $w_mpsnn] SNN] 0 $x0 top]
    set PR [sense_mirror_strip $p p $row_b [list SBN [list SB $l_sense $w_mpsn] VDD [list SBN $l_second $w_mpsnn] SBNN] 0 $x0 top]
    set HO [sense_strip $p p $row_b [list XA [list XB $l_hold_p $w_hold] VDD [list XA $l_hold_p $w_hold] XB] 1 $c bottom]
    set items [list VDD [list SNN $l_mpr $f_mpr] XB [list SNN $l_mpr $f_mpr] VDD [list XB $l_mpo $f_mpo] DOUT \
                   [list XB $l_mpo $f_mpo] VDD [list SBNN $l_mpr $f_mpr] XA [list SBNN $l_mpr $f_mpr] VDD]
    set RA [sense_strip $p p $row_a $items 3 $c bottom]
    foreach {n pstrip} [list $N1L $PL $N1R $PR] {
        foreach i {0 1} {
            lassign [sense_gate $n $i] a0 a1
            lassign [sense_gate $pstrip $i] b0 b1
            if {$b0 < $a0 - 1e-9 || $b1 > $a1 + 1e-9} { error "sense: the inverters' gates do not line up" }
        }
    }
    # the hold pfets stand below MPSNN and MPSBNN, clear of MPSN's and MPSB's diffusion
    set wide1 [expr {[lindex [sense_gate $PL 1] 0] - $jog}]
    set hold0 [expr {[sense_col $HO 0] - $hk - $diff_end}]
    if {$hold0 - $wide1 < $mv_diff_space - 1e-9 || $w_hold + $w_mpsnn + $mv_diff_space > $h_row_b + 1e-9} {
        error "sense: the hold pfets do not fit under MPSNN and MPSBNN"
    }

    # metal2 tracks of the lower rows: XA beside SNN and XB beside SBNN, each pair
    # falling together, so that their coupling speeds the output latch up
    set xa_x [expr {$c - 0.39}]
    set xb_x [expr {$c + 0.39}]
    set vss_l [expr {[sense_col $N1L 1] - 0.135}]
    set vss_r [expr {$W - $vss_l}]

    # S and SB: contacts above MNSN and MNSB on gates shared with MPSN and MPSB
    set y_in [expr {$row_n11 + $pc_ndiff + $hk}]
    foreach n [list $N1L $N1R] i {0 1} track [list $s_p $sb_p] {
        lassign [sense_gate $n $i] g0 g1
        set x [expr {($g0 + $g1) / 2.0}]
        rect poly $g0 [expr {$row_b - $poly_ext}] $g1 [expr {$y_in + $pad}]
        sense_pc $x $y_in y
        sense_mcon $x $y_in
        via1 $track $y_in x
        sense_m1 $y_in $x $track
        sense_m2 $track $y_in $y_d 0.2
    }

    # SN and SBN: one gate for MPSNN and MNR (MPSBNN and MNS), a contact over the
    # n-well's edge, li1 rows to the drains and to the metal2 from the tail row
    set y_well [expr {$row_b1 + $pc_pdiff + $hk}]
    foreach n [list $N1L $N1R] pstrip [list $PL $PR] gi {1 0} ci {0 2} net {SN SBN} track [list $sn_x $sbn_x] {
        lassign [sense_gate $n $gi] a0 a1
        lassign [sense_gate $pstrip $gi] b0 b1
        rect poly $b0 [expr {$row_b1 - $w_mpsnn - $poly_ext}] $b1 [expr {$row_n1 - $poly_ext}]
        rect poly $a0 [expr {$row_n1 - $poly_ext}] $a1 [expr {$row_n1 + $w_mnr + $poly_ext}]
        set x [expr {($b0 + $b1) / 2.0}]
        sense_pc $x $y_well x
        set xc [sense_col $n $ci]
        rect locali [expr {min($xc, $track) - $hk}] [expr {$y_well - $hk}] [expr {max($xc, $track) + $hk}] [expr {$y_well + $hk}]
        rect locali [expr {$xc - $hk}] [lindex [sense_col_li $pstrip $ci] 0] [expr {$xc + $hk}] [lindex [sense_col_li $n $ci] 1]
        sense_mcon $track $y_well
        via1 $track $y_well x
        sense_m2 $track $y_well $y_n3
        setbox $xc $y_well $xc $y_well
        label $net c locali
    }

    # SNN and SBNN: metal2 down past the pfets' drains to MPR's and MPS's gates
    set y_out [expr {$row_a1 + $pc_pdiff + $hk}]
    set y_snn [expr {$row_b1 - 0.25}]
    foreach pstrip [list $PL $PR] ci {2 0} track [list $snn_x $sbnn_x] gates {{0 1} {4 5}} {
        set xc [sense_col $pstrip $ci]
        sense_mcon $xc $y_snn
        sense_m1 $y_snn $xc $track
        via1 $track $y_snn x
        sense_m2 $track $y_out $y_n3m
        lassign $gates a b
        lassign [sense_gate $RA $a] g0 -
        lassign [sense_gate $RA $b] - g1
        foreach i $gates { sense_poly $RA $i [expr {$row_a - $poly_ext}] $y_out }
        rect poly $g0 [expr {$y_out - $pad}] $g1 [expr {$y_out + $pad}]
        set x [expr {$xc < $c ? $g1 - $pad : $g0 + $pad}]
        sense_pc $x $y_out y
        sense_mcon $x $y_out
        sense_m1 $y_out $x $track
        via1 $track $y_out x
    }

    # VDD of the output rows: li1 down to the bottom tap; the hold pfets' source up
    # and across to MPSNN's
    foreach i {0 2 4 6} {
        set x [sense_col $RA $i]
        rect locali [expr {$x - $hk}] $ntap_bottom [expr {$x + $hk}] [lindex [sense_col_li $RA $i] 1]
    }
    foreach strip [list $PL $PR] {
        set x [sense_col $strip 1]
        foreach i {1 5} {
            if {abs([sense_col $RA $i] - $x) < $licon + $li_space - 1e-9} { error "sense: VDD of the sense rows runs into an output drain" }
        }
        rect locali [expr {$x - $hk}] $ntap_bottom [expr {$x + $hk}] [lindex [sense_col_li $strip 1] 0]
    }
    set y_vr [expr {$row_b + 0.83}]
    set x [sense_col $PL 1]
    rect locali [expr {$c - $hk}] [lindex [sense_col_li $HO 1] 0] [expr {$c + $hk}] [expr {$y_vr + $hk}]
    rect locali [expr {$x - $hk}] [expr {$y_vr - $hk}] [expr {$c + $hk}] [expr {$y_vr + $hk}]

    # VSS of the hold row: li1 up to the p+ tap; of the sense rows: metal2 up to the rail
    foreach i {1 3} {
        set x [sense_col $N2 $i]
        rect locali [expr {$x - $hk}] [lindex [sense_col_li $N2 $i] 0] [expr {$x + $hk}] $ptap
    }
    set y_v [expr {$row_n11 - 0.3}]
    foreach n [list $N1L $N1R] track [list $vss_l $vss_r] {
        set x [sense_col $n 1]
        sense_mcon $x $y_v
        via1 $track $y_v x
        via1 $track $vss_y x
        sense_m2 $track $y_v $vss_y 0.2
    }

    # XB gates: MNO's fingers and MNXA joined by a bar under the hold row, a stem down
    # between the sense rows to MPXA, which continues into MPO's fingers
    set y_bar [expr {$row_n2 - $pc_ndiff - $hk}]
    lassign [sense_gate $N2 0] x00 x01
    lassign [sense_gate $N2 2] - o1
    lassign [sense_gate $N1L 0] - s1
    set bar0 [expr {max($x00, $s1 + $poly_space)}]
    if {$bar0 > $x01 - 0.2} { error "sense: the XB bar does not reach MNXA" }
    foreach i {1 2} { sense_poly $N2 $i [expr {$y_bar - $pad}] [expr {$row_n2 + $f_mno + $poly_ext}] }
    sense_poly $N2 0 [expr {$row_n2 - $poly_ext}] [expr {$row_n2 + $w_hold + $poly_ext}]
    rect poly $bar0 [expr {$y_bar - $pad}] $o1 [expr {$row_n2 - $poly_ext}]
    lassign [sense_gate $HO 0] h0 h1
    set stem0 [expr {$h1 - $stem_w}]
    set n1l1 [expr {[sense_col $N1L 2] + $hk + $diff_end}]
    if {$stem0 < $n1l1 + $poly_diff - 1e-9 || $h1 > $o1} { error "sense: the XB stem does not pass between the sense rows" }
    rect poly $stem0 [expr {$row_b + $w_hold}] $h1 [expr {$y_bar - $pad}]
    sense_poly $HO 0 [expr {$row_b - $poly_ext}] [expr {$row_b + $w_hold + $poly_ext}]
    lassign [sense_gate $RA 2] m0 m1
    lassign [sense_gate $RA 3] - m3
    if {$m0 < $h0 - 1e-9 || $m1 > $h1 + 1e-9} { error "sense: MPO's finger does not stand under MPXA" }
    foreach i {2 3} { sense_poly $RA $i [expr {$row_a - $poly_ext}] $y_out }
    rect poly $m0 [expr {$y_out - $pad}] $m3 [expr {$y_out + $pad}]
    rect poly $m0 $y_out $m1 $row_b
    # XB: a contact on the stem above the hold pfets
    set y_xbb [expr {$y_vr + 0.44}]
    set x [expr {$h1 - $stem_w / 2.0}]
    rect poly [expr {$x - $pad}] [expr {$y_xbb - $pad}] [expr {$x + $pad}] [expr {$y_xbb + $pad}]
    sense_pc $x $y_xbb y
    sense_mcon $x $y_xbb
    sense_m1 $y_xbb $x $xb_x
    via1 $xb_x $y_xbb x

    # XA gates: MNXB's contact above its narrow diffusion, MPXB's above its own
    set y_hold [expr {$row_n2 + $w_hold + $pc_ndiff + $hk}]
    set x [sense_gate_x $N2 3]
    sense_poly $N2 3 [expr {$row_n2 - $poly_ext}] [expr {$y_hold + $pad}]
    sense_pc $x $y_hold y
    sense_mcon $x $y_hold
    sense_m1 $y_hold $x $xa_x
    via1 $xa_x $y_hold x
    # MNXA's gate carries the mirror image of MNXB's contact, unwired, so that XB couples
    # into S about as XA does into SB
    set x [sense_gate_x $N2 0]
    sense_poly $N2 0 [expr {$row_n2 - $poly_ext}] [expr {$y_hold + $pad}]
    sense_pc $x $y_hold y
    set y_hp [expr {$row_b + $w_hold + $pc_pdiff + $hk}]
    lassign [sense_gate $HO 1] g0 g1
    set x [expr {max($g0 + $pad, $c + $licon + $li_space)}]
    sense_poly $HO 1 [expr {$row_b - $poly_ext}] [expr {$row_b + $w_hold + $poly_ext}]
    rect poly [expr {$x - $pad}] [expr {$row_b + $w_hold}] [expr {$x + $pad}] [expr {$y_hp + $pad}]
    sense_pc $x $y_hp y
    sense_mcon $x $y_hp
    sense_m1 $y_hp $x $xa_x
    via1 $xa_x $y_hp x

    # XA and XB drains: hold row, sense rows, hold pfets, MPR and MPS
    set y_n2 [expr {$row_n2 + $w_hold / 2.0}]
    set y_xb [expr {$row_n1 + 0.35}]
    set y_xa [expr {$row_n1 + $w_mnr - 0.35}]
    set y_h [expr {$row_b + $w_hold / 2.0}]
    set y_rb [expr {$row_a + 1.15}]
    set y_ra [expr {$row_a + 0.7}]
    foreach strip [list $N2 $N2 $N1R $N1L $HO $HO $RA $RA] i {0 4 0 2 0 2 1 5} yr [list $y_n2 $y_n2 $y_xb $y_xa $y_h $y_h $y_rb $y_ra] {
        set x [sense_col $strip $i]
        set track [expr {[lindex [dict get $strip cols] $i 0] eq "XB" ? $xb_x : $xa_x}]
        sense_mcon $x $yr
        sense_m1 $yr $x $track
        via1 $track $yr x
    }
    sense_m2 $xb_x $y_rb $y_n2
    sense_m2 $xa_x $y_ra $y_hold
    foreach net {XA XB} x [list $xa_x $xb_x] {
        set yl [expr {($y_hp + $y_xbb) / 2.0}]
        setbox $x $yl $x $yl
        label $net c metal2
    }

    # DOUT: MNO's drain down in li1 between the sense rows, metal2 from there through
    # MPO's drain over the bottom edge
    set y_dn [expr {$y_xa + 0.5}]
    set x [sense_col $N2 2]
    rect locali [expr {$x - $hk}] [expr {$y_dn - $hk}] [expr {$x + $hk}] [lindex [sense_col_li $N2 2] 0]
    sense_mcon $x $y_dn
    via1 $x $y_dn x
    set y_dp [expr {$row_a + 0.25}]
    sense_mcon $c $y_dp
    via1 $c $y_dp x
    sense_m2 $c 0 $y_dn 0.2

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
    pin DOUT metal2 [expr {$c - 0.1}] 0 [expr {$c + 0.1}] 0.5 4 output
    pin VDD  metal1 [expr {$c + 1.0}] 0 [expr {$c + 1.5}] $vdd_bottom1 5 inout power
    pin VDD  metal1 [expr {$c - 0.25}] $vdd_top0 [expr {$c + 0.25}] $H 5 inout power
    pin VSS  metal1 [expr {$c - 0.25}] $vss0 [expr {$c + 0.25}] $vss1 6 inout ground
    property FIXED_BBOX "0 0 [iu $W] [iu $H]"
    property LEFclass BLOCK
    return $p
}

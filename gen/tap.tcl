# grotile tap strap: a row cell of the bitcell's height holding the well ties.
#
# p+ tap (thick-oxide, mvpsd) in the substrate under the wordline, tied by li1 and
# mcon to the VSS rail; n+ tap (mvnsd) in the n-well, tied to the VDD rail; the
# wordline (metal1) passes straight through. Two metal2 straps run the cell's full
# height, VSS on the left and VDD on the right, each joined to its rail by a via1:
# straps of rows one above another meet, so every row's rails are joined in metal
# through the tap columns, not only through the taps and the substrate or the well
# (second review, case 1). The p+ tap stands 0.185 um from the
# side edges, and a bitcell's n-diffusion as far from its own: together the kit's
# n-diffusion to p-tap distance (0.37 um). The thick-oxide (HVI) regions that Magic
# grows by 0.185 um around both then meet on the cell edge, instead of leaving a gap
# under the HVI spacing (0.7 um).

namespace eval grotile {}

proc grotile::tap_defaults {} {
    return [dict create \
        width      0.92  \
        edge       0.185 \
        ptap_y0    0.14  \
        ptap_y1    2.00  \
        ntap_y0    2.80  \
        ntap_y1    3.78  \
        contacts_p 4     \
        contacts_n 2     \
        vss_m2_x   0.23  \
        vdd_m2_x   0.69  \
        m2_w       0.28  \
    ]
}

proc grotile::tap_check {p} {
    dict with p {}
    if {$ptap_y1 + $ptap_nwell > $nwell_y0} { error "tap: p+ tap within $ptap_nwell um of the n-well" }
    if {$ntap_y0 - $nwell_encl < $nwell_y0} { error "tap: n+ tap not enclosed by the n-well" }
    if {$ntap_y0 - $ptap_y1 < $nwdiff_ptap} { error "tap: n+ tap too close to the p+ tap" }
    if {$width - 2 * $edge < $licon + 2 * $licon_tap} { error "tap: too narrow for a contact" }
}

# A column of tap contacts between y0 and y1 at x, li1 strip over them.
proc grotile::tap_column {type x y0 y1 n} {
    set k 0.17
    set pitch [expr {($y1 - $y0 - 2 * 0.12 - $k) / max(1, $n - 1)}]
    if {$pitch < 2 * $k} { error "tap: $n contacts do not fit" }
    for {set i 0} {$i < $n} {incr i} {
        cut $type $x [expr {$y0 + 0.12 + $k / 2.0 + $i * $pitch}]
    }
}

proc grotile::tap_draw {name args} {
    set p [params [tap_defaults] {*}$args]
    tap_check $p
    dict with p {}
    load $name -force
    set W $width
    set H $height
    set xc [expr {$W / 2.0}]
    set hk [expr {$licon / 2.0}]
    row_frame $p $W

    # p+ tap to VSS
    rect mvpsd $edge $ptap_y0 [expr {$W - $edge}] $ptap_y1
    tap_column mvpsc $xc $ptap_y0 $ptap_y1 $contacts_p
    set rail_c [expr {$rail_w / 2.0}]
    rect locali [expr {$xc - $hk}] [expr {$rail_c - $hk}] [expr {$xc + $hk}] [expr {$ptap_y1 - 0.12 + $li_encl}]
    cut mcon $xc $rail_c

    # n+ tap to VDD, enclosed by the n-well inside this cell as well
    rect mvnsd $nwell_encl $ntap_y0 [expr {$W - $nwell_encl}] $ntap_y1
    tap_column mvnsc $xc $ntap_y0 $ntap_y1 $contacts_n
    set top_c [expr {$H - $rail_w / 2.0}]
    rect locali [expr {$xc - $hk}] [expr {$ntap_y0 + 0.12 - $li_encl}] [expr {$xc + $hk}] [expr {$top_c + $hk}]
    cut mcon $xc $top_c

    # the wordline passes through
    rect metal1 0 $wl_y0 $W $wl_y1

    # metal2 straps joining the rails of rows above and below
    set hm [expr {$m2_w / 2.0}]
    rect metal2 [expr {$vss_m2_x - $hm}] 0 [expr {$vss_m2_x + $hm}] $H
    rect metal2 [expr {$vdd_m2_x - $hm}] 0 [expr {$vdd_m2_x + $hm}] $H
    via1 $vss_m2_x $rail_c x
    via1 $vdd_m2_x $top_c x

    pin WL  metal1 0 $wl_y0 $W $wl_y1 1 input
    pin VDD metal1 0 [expr {$H - $rail_w}] $W $H 2 inout power
    pin VSS metal1 0 0 $W $rail_w 3 inout ground
    pin VDD metal2 [expr {$vdd_m2_x - $hm}] 0 [expr {$vdd_m2_x + $hm}] $H 2 inout power
    pin VSS metal2 [expr {$vss_m2_x - $hm}] 0 [expr {$vss_m2_x + $hm}] $H 3 inout ground
    row_props $W $H "CORE WELLTAP" "X Y"
    return $p
}

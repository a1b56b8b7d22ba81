# grotile edge dummy: a row cell with the bitcell's devices and pitch, every gate off.
#
# The diffusions, the Q/QB and rail contacts are the beta-1.0 bitcell's (shared
# 6T geometry of gen/bitcell.tcl), so that the array's edge cells see the same
# neighbours as its core. What differs:
#   - each inverter gate is cut in two between the strips: the pull-down's lower
#     piece is contacted under the n-strip and tied to VSS, the pull-up's upper piece
#     is contacted in the gap and tied through li1 to the centre VDD contact;
#   - the access gates and the bitline contacts are tied to VSS in li1;
#   - there is no wordline, no metal2 and no metal1 but the rails, so a dummy row or
#     column touches no active wordline or bitline in any mirror the tiler uses.
# Q and QB are left to the off devices.

namespace eval grotile {}
source [file join [file dirname [info script]] bitcell.tcl]

proc grotile::dummy_defaults {} {
    return [dict merge [bitcell_defaults] [dict create \
        cut_y0  2.09 \
        cut_y1  2.30 \
        pu_pc_y 2.38 \
    ]]
}

proc grotile::dummy_check {p} {
    dict with p {}
    if {$cut_y1 - $cut_y0 < $poly_space - 1e-9} { error "dummy: gate cut under the poly spacing" }
    if {$pu_pc_y - $cut_y1 < $poly_encl_pc - 1e-9} { error "dummy: pull-up contact not enclosed by its poly" }
    if {$pdiff_y0 - ($pu_pc_y + $licon) < $pc_pdiff - 1e-9} { error "dummy: pull-up contact too near the p-diffusion" }
}

proc grotile::dummy_draw {name args} {
    set p [params [dummy_defaults] {*}$args]
    dict set p w_ax [bitcell_ax_width [dict get $p beta] [dict get $p w_pd]]
    bitcell_check $p
    dummy_check $p
    # the VDD li1 reaches down into the gap, where the pull-up gates join it
    set g [sixt_start $name $p [dict get $p pu_pc_y]]
    dict with g {}
    set W $width
    set H $height
    set k $licon

    foreach side {-1 1} {
        set gx0 [side_x $pd_out $side $c]; set gx1 [side_x $pd_in $side $c]
        set ax0 [side_x $ax_out $side $c]; set ax1 [side_x $ax_in $side $c]
        set lo [expr {min($gx0,$gx1)}]; set hi [expr {max($gx0,$gx1)}]
        # pull-down gate: from its contact under the strip to the cut
        rect poly $lo $poly_y0 $hi $cut_y0
        # pull-up gate: from the cut to past the p-strip
        rect poly $lo $cut_y1 $hi $g_y1
        # access gate, down to its contact
        rect poly [expr {min($ax0,$ax1)}] $poly_y0 [expr {max($ax0,$ax1)}] $ax_g_y1
        # pull-down and access gates, and the bitline contact, tied to the VSS rail in li1
        foreach xc [list [side_x $pcl $side $c] [side_x $axl $side $c]] {
            cut pc $xc $wl_yc
            rect locali [expr {$xc - $hk - $li_encl}] $pc_y0 [expr {$xc + $hk + $li_encl}] [expr {$pc_y0 + $k}]
            rect locali [expr {$xc - $hk}] [expr {$rail_c - $hk}] [expr {$xc + $hk}] [expr {$pc_y0 + $k}]
            cut mcon $xc $rail_c
        }
        set xc [side_x $blc $side $c]
        rect locali [expr {$xc - $hk}] [expr {$rail_c - $hk}] [expr {$xc + $hk}] [expr {$ax_yc + $hk + $li_encl}]
        cut mcon $xc $rail_c
        # pull-up gate contact in the gap
        cut pc [side_x $pcl $side $c] [expr {$pu_pc_y + $k / 2.0}]
    }
    # the pull-up gates' li1, across to the VDD li1 at the centre
    rect locali [expr {$pcl - $hk - $li_encl}] $pu_pc_y [expr {$pcr + $hk + $li_encl}] [expr {$pu_pc_y + $k}]

    pin VDD metal1 0 [expr {$H - $rail_w}] $W $H 1 inout power
    pin VSS metal1 0 0 $W $rail_w 2 inout ground
    row_props $W $H
    return $p
}

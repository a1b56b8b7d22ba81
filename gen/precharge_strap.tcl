# grotile precharge-row filler over a strap column

namespace eval grotile {}
source [file join [file dirname [info script]] precharge.tcl]
source [file join [file dirname [info script]] tap.tcl]

proc grotile::precharge_strap_defaults {} {
    return [dict merge [precharge_defaults] [dict create \
        width     0.92 \
        fill_ntap_y1 1.00 \
        fill_mcon_y  0.31 \
    ]]
}

proc grotile::precharge_strap_draw {name args} {
    set p [params [precharge_strap_defaults] {*}$args]
    dict with p {}
    set W $width
    set H $pheight
    if {abs($W - [dict get [tap_defaults] width]) > 1e-9} { error "precharge strap: width $W is not the strap's" }
    load $name -force
    set xc [expr {$W / 2.0}]
    set hk [expr {$licon / 2.0}]

    # the well that bridges the precharge cells either side, with its own n+ tap
    rect nwell 0 0 $W $H
    rect mvnsd $nwell_encl $ntap_y0 [expr {$W - $nwell_encl}] $fill_ntap_y1
    set ty [expr {($ntap_y0 + $fill_ntap_y1) / 2.0}]
    cut mvnsc $xc $ty
    rect locali [expr {$xc - $hk}] [expr {$fill_mcon_y - $hk}] [expr {$xc + $hk}] [expr {$ty + $hk + $li_encl}]
    cut mcon $xc $fill_mcon_y

    # rails carried through
    rect metal1 0 0 $W $vdd_w
    rect metal1 0 $pren_y0 $W $pren_y1

    pin PRE_N metal1 0 $pren_y0 $W $pren_y1 1 input
    pin VDD   metal1 0 0 $W $vdd_w 2 inout power
    property FIXED_BBOX "0 0 [iu $W] [iu $H]"
    property LEFclass BLOCK
    return $p
}

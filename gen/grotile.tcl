# grotile: the kit's rules (um, from Magic's sky130A tech file) and the paint helpers

namespace eval grotile {
    variable rules [dict create \
        grid            0.005 \
        mv_gate_l       0.5   \
        mv_diff_w       0.29  \
        mv_diff_space   0.30  \
        mv_diff_tap     0.27  \
        ndiff_ptap      0.37  \
        nwdiff_ptap     0.76  \
        ndiff_nwell     0.34  \
        ptap_nwell      0.13  \
        nwell_encl      0.33  \
        poly_ext        0.13  \
        diff_ext        0.25  \
        poly_diff       0.075 \
        poly_space      0.21  \
        licon           0.17  \
        licon_diff      0.06  \
        licon_tap       0.12  \
        licon_gate      0.055 \
        pc_ndiff        0.19  \
        pc_pdiff        0.235 \
        poly_encl_pc    0.08  \
        li_w            0.17  \
        li_space        0.17  \
        li_encl         0.08  \
        mcon            0.17  \
        m1_w            0.14  \
        m1_space        0.14  \
        m1_encl_mcon    0.06  \
        via1            0.26  \
        m1_encl_via     0.085 \
        m2_w            0.14  \
        m2_space        0.14  \
        tap_w           0.15  \
        site_w          0.46  \
    ]
    # The row geometry every row cell shares (site height, rails, wordline track,
    # well edge). A change here moves every row cell together.
    variable row [dict create \
        height     4.14 \
        rail_w     0.40 \
        wl_y0      0.68 \
        wl_y1      0.98 \
        nwell_y0   2.45 \
        ndiff_y0   1.12 \
        pd_w       0.84 \
        pdiff_y0   2.90 \
    ]
}

# Merge the kit rules, the shared row geometry and a cell's own defaults with the
# caller's arguments (later wins), as sky130A.tcl's device generators do.
proc grotile::params {defaults args} {
    variable rules
    variable row
    set p [dict merge $rules $row $defaults]
    foreach {key value} $args {
        if {![dict exists $p $key]} {
            error "grotile: unknown parameter '$key'"
        }
        dict set p $key $value
    }
    return $p
}

# A value in um as a whole number of Magic's internal units (0.005 um).
proc grotile::iu {value} {
    return [expr {round($value / 0.005)}]
}

# Set Magic's box to a rectangle given in um.
proc grotile::setbox {x0 y0 x1 y1} {
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
}

# Paint one rectangle of a Magic layer, corners in um.
proc grotile::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "grotile: empty $layer rectangle ($x0 $y0 $x1 $y1)"
    }
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

# A contact of the given Magic type, one cut of size s centred at (x, y).
proc grotile::cut {type x y {s 0.17}} {
    set h [expr {$s / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A via1 (metal1 to metal2) at (x, y) with metal1 and metal2 landing pads that
# meet the directional enclosure (0.085 um on two opposite sides).
proc grotile::via1 {x y {pad_dir x}} {
    set h 0.13
    set e [expr {0.075 + 0.085}]
    cut via1 $x $y 0.26
    if {$pad_dir eq "x"} {
        rect metal1 [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
        rect metal2 [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
    } else {
        rect metal1 [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
        rect metal2 [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
    }
}

# Place a cell with its lower left corner at (x, y) um; flip "v" mirrors it about
# the horizontal axis, "h" about the vertical one, "180" both; id names the instance.
proc grotile::place {cell x y {flip ""} {id ""}} {
    # getcell makes an empty cell of a name that it cannot find, which would be written
    # out as a block with nothing in it
    if {[cellname list exists $cell] in {0 ""}} {
        set found 0
        foreach dir [concat . [path search]] {
            if {[file exists [file join $dir $cell.mag]]} { set found 1; break }
        }
        if {!$found} { error "no cell $cell on Magic's search path" }
    }
    setbox $x $y $x $y
    if {$flip eq ""} { getcell $cell } else { getcell $cell $flip }
    if {$id ne ""} { identify $id }
}

# Label a port on a layer over the rectangle and make it a port with its class and
# use, numbered in the order given by the caller.
proc grotile::pin {name layer x0 y0 x1 y1 index {class inout} {use signal}} {
    setbox $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make $index
    port class $class
    port use $use
    select clear
}

# Row-cell frame: boundary, rails in metal1 across the whole width (VSS at the
# bottom, VDD at the top), and the n-well from nwell_y0 to the top edge, drawn to
# both side edges so that it merges with the neighbour's.
proc grotile::row_frame {p width} {
    set h [dict get $p height]
    set r [dict get $p rail_w]
    rect metal1 0 0 $width $r
    rect metal1 0 [expr {$h - $r}] $width $h
    rect nwell 0 [dict get $p nwell_y0] $width $h
}

# Fix the cell's size (the LEF SIZE) and the LEF properties of a row cell.
proc grotile::row_props {width height {class CORE} {symmetry "X Y"}} {
    property FIXED_BBOX "0 0 [expr {round($width / 0.005)}] [expr {round($height / 0.005)}]"
    property LEFclass $class
    property LEFsite grotile_site
    property LEFsymmetry $symmetry
}

# The whole-cell DRC count under the full rules; the message list goes to stdout.
proc grotile::drc_count {} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    if {$n > 0} {
        foreach {why boxes} [drc listall why] {
            puts "DRC: $why ([llength $boxes])"
        }
    }
    return $n
}

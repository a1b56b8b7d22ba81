# grotile precharge timer: PRE_N low from REQ rising until a replica bitline is precharged
#
#   the replica: a grotile_column_16_b10 with BL and BLB joined (REP), its wordlines on
#   VSS and its own precharge off; a replica precharge device MPR from VDD to REP on
#   PRE_N, a discharge device MNR holding REP at 0 while REQ is low
#   the detector: MNS (gate REP) pulls X down against a current mirrored ten times up
#   from IB (MPD, MPS), let through by MPE only while PRE_N is low; MPRS resets X
#   while REQ is low
#   the logic: X -> MPX/MNX -> XN; PULSE = NOR(REQ_N, XN); PRE_N = NOT PULSE (MPI2/MNI2);
#   REQ_N = NOT REQ (MPI0/MNI0)
#
#   floor plan: the replica column on the left, the devices to its right in two rows
#   (n-devices above VSS, p-devices under VDD) with a channel of metal1 tracks between
#   them, metal2 down from each terminal to its net's track; one guard ring round all

namespace eval grotile {}
source [file join [file dirname [info script]] ring.tcl]

proc grotile::precharge_timer_defaults {} {
    return [dict create \
        w_rep       1.7  \
        replica     grotile_column_16_b10 \
        gap         1.0  \
        ring_w      0.60 \
        ring_pitch  0.50 \
        stub        0.50 \
        dev_gap     0.60 \
        track_pitch 0.50 \
        gate_gap    0.12 \
        row_gap     0.80 \
    ]
}

# the devices: name, kind, finger width, L, the S/D columns' nets left to right, the
# gates' nets (one per finger). W is the finger width times the fingers.
proc grotile::precharge_timer_devices {p} {
    set w_rep [dict get $p w_rep]
    return [list \
        [list MPD  p 2.0    1.0 {VDD IB}                 {IB}] \
        [list MPS  p 4.0    1.0 {VDD S VDD S VDD S}      {IB IB IB IB IB}] \
        [list MPE  p 2.0    0.5 {S X}                    {PRE_N}] \
        [list MPRS p 1.0    0.5 {VDD X}                  {REQ}] \
        [list MPX  p 4.0    0.5 {VDD XN}                 {X}] \
        [list MPN  p 4.0    0.5 {VDD PM PULSE}           {REQ_N XN}] \
        [list MPI2 p 4.0    0.5 {VDD PRE_N VDD PRE_N VDD} {PULSE PULSE PULSE PULSE}] \
        [list MPI0 p 2.0    0.5 {VDD REQ_N}              {REQ}] \
        [list MPR  p $w_rep 0.5 {VDD REP}                {PRE_N}] \
        [list MNR  n 1.0    0.5 {VSS REP}                {REQ_N}] \
        [list MNS  n 4.0    0.5 {VSS X}                  {REP}] \
        [list MNX  n 0.5    0.5 {VSS XN}                 {X}] \
        [list MNN  n 3.0    0.5 {PULSE VSS PULSE}        {REQ_N XN}] \
        [list MNI2 n 4.0    0.5 {PRE_N VSS PRE_N}        {PULSE PULSE}] \
        [list MNI0 n 1.0    0.5 {VSS REQ_N}              {REQ}] \
    ]
}

# The size and the first rectangle of each pin of a block's LEF: {SIZE {w h} NAME {x0 y0 x1 y1} ...}
proc grotile::lef_pins {path} {
    if {![file exists $path]} { error "precharge timer: no LEF $path (make builds it first)" }
    set f [open $path r]
    set text [read $f]
    close $f
    set found {}
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> w h]} { error "precharge timer: $path has no SIZE" }
    dict set found SIZE [list $w $h]
    set pin ""
    foreach line [split $text "\n"] {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> name]} {
            set pin $name
        } elseif {$pin ne "" && [regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $pin} {
            set pin ""
        } elseif {$pin ne "" && ![dict exists $found $pin]
                  && [regexp {RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)} $line -> x0 y0 x1 y1]} {
            dict set found $pin [list $x0 $y0 $x1 $y1]
        }
    }
    return $found
}

proc grotile::precharge_timer_check {p} {
    dict with p {}
    if {$w_rep < 0.42} { error "precharge timer: w_rep $w_rep is under the model's 0.42 um" }
    if {abs($w_rep / 0.005 - round($w_rep / 0.005)) > 1e-6} { error "precharge timer: w_rep $w_rep is off the grid" }
    if {$w_rep > 4.0} { error "precharge timer: w_rep $w_rep is taller than the p-row" }
}

# The columns of a device whose diffusion starts at x0: {S/D column x list} {gate x list} x1.
proc grotile::timer_mos_geometry {x0 l ncols gate_gap} {
    set k 0.17
    set pitch [expr {$l + $k + 2 * $gate_gap}]
    set enc 0.085
    set cols {}
    set gates {}
    for {set i 0} {$i < $ncols} {incr i} {
        set x [expr {$x0 + $enc + $k / 2.0 + $i * $pitch}]
        lappend cols $x
        if {$i < $ncols - 1} { lappend gates [expr {$x + $pitch / 2.0}] }
    }
    return [list $cols $gates [expr {$x0 + 2 * $enc + $k + ($ncols - 1) * $pitch}]]
}

# One device: its diffusion of height w from (x0, y0) and the contacts of its S/D
# columns, as many as fit at 0.42 um, centred.
proc grotile::timer_mos {kind x0 y0 w l ncols gate_gap} {
    lassign [timer_mos_geometry $x0 $l $ncols $gate_gap] cols gates x1
    rect [expr {$kind eq "p" ? "mvpdiff" : "mvndiff"}] $x0 $y0 $x1 [expr {$y0 + $w}]
    set n [expr {max(1, int(floor(($w - 0.2 - 0.17) / 0.42 + 1e-9)) + 1)}]
    set span [expr {($n - 1) * 0.42}]
    set yc [expr {$y0 + $w / 2.0}]
    foreach x $cols {
        for {set j 0} {$j < $n} {incr j} {
            cut [expr {$kind eq "p" ? "mvpdc" : "mvndc"}] $x [expr {$yc - $span / 2.0 + $j * 0.42}]
        }
    }
    return [list $cols $gates $x1 [expr {$yc - $span / 2.0 - 0.165}] [expr {$yc + $span / 2.0 + 0.165}]]
}

# The metal2 runs of a device at x0 in a row: {net x} for each terminal that reaches a
# track (a gate run's first gate, each S/D column not on a rail).
proc grotile::timer_terminals {dev x0 gate_gap count} {
    lassign $dev dname kind wf l cols gnets
    lassign [timer_mos_geometry $x0 $l [llength $cols] $gate_gap] cxs gxs x1
    set found {}
    set last ""
    foreach gx $gxs net $gnets {
        if {$net ne $last} { lappend found [list $net $gx] }
        set last $net
    }
    foreach cxv $cxs net $cols {
        if {$net ni {VDD VSS} && [dict get $count $net] > 1} { lappend found [list $net $cxv] }
    }
    return [list $found $x1]
}

# Whether a p-row run of net a at xa and an n-row run of net b at xb come nearer than
# metal2's spacing: the p run comes down to a's track and the n run up to b's, so they
# meet only when a's track is not above b's (runs of one net meet on its track).
proc grotile::timer_clash {a xa b xb track} {
    expr {abs($xa - $xb) < 0.40 - 1e-9 && [dict get $track $a] <= [dict get $track $b]}
}

proc grotile::precharge_timer_draw {name args} {
    set p [params [precharge_timer_defaults] {*}$args]
    precharge_timer_check $p
    dict with p {}
    set devices [precharge_timer_devices $p]
    set k 0.17
    set hk [expr {$k / 2.0}]
    load $name -force

    # vertical plan of the device rows (y = 0 at the VSS rail's bottom edge)
    set vss_y1   0.60
    set ptap_y0  0.09
    set ptap_y1  0.51
    set n_top    4.90
    set n_pc     [expr {$n_top + $pc_ndiff + $hk}]
    set n_via    [expr {$n_pc + 0.45}]
    set t0       [expr {$n_via + 0.45}]
    set nets     {IB S X XN REQ_N PULSE PRE_N REP REQ}
    set ntracks  [llength $nets]
    set t_last   [expr {$t0 + ($ntracks - 1) * $track_pitch}]
    set p_via    [expr {$t_last + 0.45}]
    set p_pc     [expr {$p_via + 0.45}]
    set p_bot    [expr {$p_pc + $hk + $pc_pdiff}]
    set p_bot    [expr {ceil($p_bot / 0.005 - 1e-6) * 0.005}]
    set p_pc     [expr {$p_bot - $pc_pdiff - $hk}]
    set ntap_y0  [expr {$p_bot + 4.0 + 0.40}]
    set ntap_y1  [expr {$ntap_y0 + 0.42}]
    set vdd_y0   [expr {$ntap_y0 - 0.09}]
    set vdd_y1   [expr {$ntap_y1 + 0.09}]
    set well_y0  [expr {$p_bot - $nwell_encl}]
    set well_y1  [expr {$ntap_y1 + $nwell_encl}]
    set logic_h  [expr {$well_y1 + 0.2}]
    foreach net $nets i [lsort -integer [lsearch -all $nets *]] {
        dict set track $net [expr {$t0 + $i * $track_pitch}]
    }

    # horizontal plan: the replica column, then the device rows
    set out [expr {[info exists ::env(GROTILE_OUT)] ? $::env(GROTILE_OUT) : "build"}]
    set lef [lef_pins [file join $out lef $replica.lef]]
    lassign [dict get $lef SIZE] col_w col_h
    set margin [expr {$ring_w + $gap}]
    set cx $margin
    set ly [expr {$margin + 0.1}]
    set cy [expr {$ly + 2.4}]
    set xv [expr {$cx + $col_w + 0.8}]     ;# VDD down from the column's top
    set xr [expr {$xv + 0.8}]              ;# REP up from the bar under the column
    set lx [expr {$xr + 1.0}]

    # nets that reach a track: more than one terminal, or the column (REP)
    set count {REP 1}
    foreach dev $devices {
        foreach net [concat [lindex $dev 4] [lindex $dev 5]] { dict incr count $net }
    }

    # placement: the p-row left to right; each n-device as far left as it goes
    # without a metal2 run of its own meeting one of the p-row's
    set x $lx
    set pruns {}
    foreach dev $devices {
        if {[lindex $dev 1] ne "p"} { continue }
        lassign [timer_terminals $dev $x $gate_gap $count] runs x1
        lappend pruns {*}$runs
        dict set at [lindex $dev 0] $x
        set x [expr {$x1 + $dev_gap}]
    }
    set x $lx
    foreach dev $devices {
        if {[lindex $dev 1] ne "n"} { continue }
        for {set tries 0} {$tries < 400} {incr tries} {
            lassign [timer_terminals $dev $x $gate_gap $count] runs x1
            set clear 1
            foreach run $runs {
                foreach prun $pruns {
                    if {[timer_clash [lindex $prun 0] [lindex $prun 1] [lindex $run 0] [lindex $run 1] $track]} { set clear 0 }
                }
            }
            if {$clear} { break }
            set x [expr {$x + 0.05}]
        }
        if {!$clear} { error "precharge timer: no place for [lindex $dev 0] in the n-row" }
        dict set at [lindex $dev 0] $x
        set x [expr {$x1 + $dev_gap}]
    }

    # rows of devices: p under VDD, n over VSS; terminals collected as {net x y row}
    set drops {}
    foreach row {p n} {
        foreach dev $devices {
            lassign $dev dname kind wf l cols gnets
            if {$kind ne $row} { continue }
            set x [dict get $at $dname]
            set ncols [llength $cols]
            if {$kind eq "p"} { set y0 [expr {$ly + $p_bot}] } else { set y0 [expr {$ly + $n_top - $wf}] }
            lassign [timer_mos $kind $x $y0 $wf $l $ncols $gate_gap] cxs gxs x1 li0 li1
            set y1 [expr {$y0 + $wf}]
            # gates: poly over the diffusion and down (p) or up (n) to the contact row
            set pcy [expr {$kind eq "p" ? $ly + $p_pc : $ly + $n_pc}]
            set runs {}
            foreach gx $gxs net $gnets {
                set g0 [expr {$gx - $l / 2.0}]
                set g1 [expr {$gx + $l / 2.0}]
                if {$kind eq "p"} {
                    rect poly $g0 [expr {$pcy - $hk - $poly_encl_pc}] $g1 [expr {$y1 + $poly_ext}]
                } else {
                    rect poly $g0 [expr {$y0 - $poly_ext}] $g1 [expr {$pcy + $hk + $poly_encl_pc}]
                }
                if {[llength $runs] && [lindex $runs end 0] eq $net} {
                    lset runs end 2 $g1
                } else {
                    lappend runs [list $net $gx $g1 $g0]
                }
            }
            foreach run $runs {
                lassign $run net gx g1 g0
                # one bar joins the fingers of a run; one contact at its first gate
                rect poly $g0 [expr {$pcy - $hk - $poly_encl_pc}] $g1 [expr {$pcy + $hk + $poly_encl_pc}]
                cut pc $gx $pcy
                rect locali [expr {$gx - $hk - $li_encl}] [expr {$pcy - $hk}] [expr {$gx + $hk + $li_encl}] [expr {$pcy + $hk}]
                cut mcon $gx $pcy
                lappend drops [list $net $gx $pcy $kind]
            }
            # S/D columns: rails in li1 to the tap strip, the others down or up to a via
            set vy [expr {$kind eq "p" ? $ly + $p_via : $ly + $n_via}]
            foreach cxv $cxs net $cols {
                if {$net in {VDD VSS}} {
                    if {$kind eq "p"} {
                        rect locali [expr {$cxv - $hk}] $li0 [expr {$cxv + $hk}] [expr {$ly + $ntap_y1}]
                    } else {
                        rect locali [expr {$cxv - $hk}] [expr {$ly + $ptap_y0}] [expr {$cxv + $hk}] $li1
                    }
                } else {
                    set a [expr {$kind eq "p" ? $vy - $hk : $li0}]
                    set b [expr {$kind eq "p" ? $li1 : $vy + $hk}]
                    if {[dict get $count $net] < 2} {
                        # an inner node of a stack: its contacts alone
                        rect locali [expr {$cxv - $hk}] $li0 [expr {$cxv + $hk}] $li1
                        continue
                    }
                    rect locali [expr {$cxv - $hk}] [expr {min($a, $b)}] [expr {$cxv + $hk}] [expr {max($a, $b)}]
                    cut mcon $cxv $vy
                    lappend drops [list $net $cxv $vy $kind]
                }
            }
            set row_x1($row) $x1
        }
    }
    set lx1 [expr {max($row_x1(p), $row_x1(n)) + 1.2}]

    # metal2 from each terminal to its track; none may come near another
    set lines {}
    foreach d $drops {
        lassign $d net x y kind
        set ty [expr {$ly + [dict get $track $net]}]
        via1 $x $y x
        via1 $x $ty x
        rect metal2 [expr {$x - 0.13}] [expr {min($y, $ty) - 0.16}] [expr {$x + 0.13}] [expr {max($y, $ty) + 0.16}]
        foreach other $lines {
            lassign $other onet ox oy0 oy1
            if {abs($ox - $x) > 1e-9 && abs($ox - $x) < 0.40 - 1e-9
                && min($y, $ty) - 0.16 < $oy1 + 0.16 + 0.14 && max($y, $ty) + 0.16 > $oy0 - 0.16 - 0.14} {
                error "precharge timer: $net at $x and $onet at $ox cross in metal2"
            }
        }
        lappend lines [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
        dict lappend span $net $x
    }
    # tracks: metal1 from the first to the last terminal (the ports on to the right edge)
    set ring_x1 [expr {$lx1 + $gap}]
    set right [expr {$ring_x1 + $ring_w + $stub}]
    foreach net $nets {
        set ty [expr {$ly + [dict get $track $net]}]
        set xs [dict get $span $net]
        set a [expr {min([tcl::mathfunc::min {*}$xs], $lx) - 0.16}]
        if {$net eq "REP"} { set a [expr {$xr - 0.16}] }
        set b [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        if {$net in {REQ PRE_N IB}} { set b [expr {$lx1 - 0.2 + 0.16}] }
        rect metal1 $a [expr {$ty - 0.13}] $b [expr {$ty + 0.13}]
    }

    # rails and taps across the device rows
    rect metal1 [expr {$cx + $col_w - 1.10}] $ly $ring_x1 [expr {$ly + $vss_y1}]
    rect mvpsd $lx [expr {$ly + $ptap_y0}] [expr {$lx1 - 0.2}] [expr {$ly + $ptap_y1}]
    rect locali $lx [expr {$ly + $ptap_y0}] [expr {$lx1 - 0.2}] [expr {$ly + $ptap_y1}]
    set tyc [expr {$ly + ($ptap_y0 + $ptap_y1) / 2.0}]
    for {set x [expr {$lx + 0.12 + $hk}]} {$x <= $lx1 - 0.2 - 0.12 - $hk + 1e-9} {set x [expr {$x + 0.5}]} {
        cut mvpsc $x $tyc
        cut mcon $x $tyc
    }
    rect nwell [expr {$lx - $nwell_encl - 0.3}] [expr {$ly + $well_y0}] [expr {$row_x1(p) + $nwell_encl + 0.3}] [expr {$ly + $well_y1}]
    rect mvnsd $lx [expr {$ly + $ntap_y0}] $row_x1(p) [expr {$ly + $ntap_y1}]
    rect locali $lx [expr {$ly + $ntap_y0}] $row_x1(p) [expr {$ly + $ntap_y1}]
    set tyc [expr {$ly + ($ntap_y0 + $ntap_y1) / 2.0}]
    for {set x [expr {$lx + 0.12 + $hk}]} {$x <= $row_x1(p) - 0.12 - $hk + 1e-9} {set x [expr {$x + 0.5}]} {
        cut mvnsc $x $tyc
        cut mcon $x $tyc
    }
    rect metal1 [expr {$xv - 0.16}] [expr {$ly + $vdd_y0}] [expr {$lx1 - 0.2}] [expr {$ly + $vdd_y1}]

    # the replica column: wordlines onto its ring (VSS), BL and BLB joined under it
    # (REP), its PRE_N joined to its VDD over it, its VDD down to the rail
    place $replica $cx $cy "" xrep
    lassign [dict get $lef VSS] rx0 - rx1 -
    dict for {pname rect} $lef {
        if {[string match WL* $pname]} {
            lassign $rect - y0 - y1
            via1 [expr {$cx + $rx0 - $ring_w / 2.0}] [expr {$cy + ($y0 + $y1) / 2.0}] x
        }
    }
    set mid {}
    foreach pname {BL[0] BLB[0] VDD PRE_N} {
        lassign [dict get $lef $pname] x0 - x1 -
        dict set mid $pname [expr {($x0 + $x1) / 2.0}]
    }
    set bar [expr {$cy - 1.0}]
    foreach bx [list [dict get $mid BL\[0\]] [dict get $mid BLB\[0\]]] {
        rect metal2 [expr {$cx + $bx - 0.15}] [expr {$bar - 0.15}] [expr {$cx + $bx + 0.15}] [expr {$cy + 0.5}]
    }
    rect metal2 [expr {$cx + [dict get $mid BL\[0\]] - 0.15}] [expr {$bar - 0.15}] [expr {$xr + 0.13}] [expr {$bar + 0.15}]
    rect metal2 [expr {$xr - 0.13}] [expr {$bar - 0.15}] [expr {$xr + 0.13}] [expr {$ly + [dict get $track REP] + 0.16}]
    via1 $xr [expr {$ly + [dict get $track REP]}] x
    set top_bar [expr {$cy + $col_h + 0.5}]
    foreach bx [list [dict get $mid VDD] [dict get $mid PRE_N]] {
        rect metal2 [expr {$cx + $bx - 0.15}] [expr {$cy + $col_h - 0.5}] [expr {$cx + $bx + 0.15}] [expr {$top_bar + 0.15}]
    }
    rect metal2 [expr {$cx + [dict get $mid VDD] - 0.15}] [expr {$top_bar - 0.15}] [expr {$xv + 0.13}] [expr {$top_bar + 0.15}]
    rect metal2 [expr {$xv - 0.13}] [expr {$ly + ($vdd_y0 + $vdd_y1) / 2.0 - 0.16}] [expr {$xv + 0.13}] [expr {$top_bar + 0.15}]
    via1 $xv [expr {$ly + ($vdd_y0 + $vdd_y1) / 2.0}] x
    # the column's ring joins the VSS rail
    rect metal1 [expr {$cx + $col_w - 1.10}] $ly [expr {$cx + $col_w - 0.50}] [expr {$cy + 1.10}]

    # guard ring round all
    set ring_x [expr {$cx - $gap - $ring_w}]
    set ring_y 0.0
    set inner_w [expr {$ring_x1 - $ring_x - $ring_w}]
    set inner_h [expr {$top_bar + 0.15 + $gap - $ring_y - $ring_w}]
    set pieces [ring_pieces $ring_x $ring_y $inner_w $inner_h $ring_w]
    foreach piece $pieces { ring_piece {*}$piece $ring_pitch }
    # the VSS rail reaches the ring's right side
    rect metal1 [expr {$lx1 - 0.2}] $ly $ring_x1 [expr {$ly + $vss_y1}]
    set top [expr {$ring_y + $inner_h + 2 * $ring_w}]

    # ports: metal2 from the tracks and the VDD rail out past the ring's right side
    set n 1
    foreach net {REQ PRE_N IB} {
        set ty [expr {$ly + [dict get $track $net]}]
        set px [expr {$lx1 - 0.2}]
        via1 $px $ty y
        rect metal2 [expr {$px - 0.16}] [expr {$ty - 0.13}] $right [expr {$ty + 0.13}]
        pin $net metal2 [expr {$right - $stub}] [expr {$ty - 0.13}] $right [expr {$ty + 0.13}] $n \
            [expr {$net eq "PRE_N" ? "output" : "input"}]
        incr n
    }
    set vy [expr {$ly + ($vdd_y0 + $vdd_y1) / 2.0}]
    via1 [expr {$lx1 - 0.6}] $vy y
    rect metal2 [expr {$lx1 - 0.76}] [expr {$vy - 0.13}] $right [expr {$vy + 0.13}]
    pin VDD metal2 [expr {$right - $stub}] [expr {$vy - 0.13}] $right [expr {$vy + 0.13}] $n inout power
    incr n
    lassign [lindex $pieces 4] x0 y0 x1 y1
    pin VSS metal1 $x0 $y0 $x1 $y1 $n inout ground

    property FIXED_BBOX "0 0 [iu $right] [iu $top]"
    property LEFclass BLOCK
    property grotile_lef hide
    return $p
}

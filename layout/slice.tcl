# ----------------------------------------------------------------------
# slice.tcl  the column slice of vasram (spice/slice.sp), drawn in Magic
# ----------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/slice.tcl            (make layout; writes $SLICE_GDS)
#
# The bitcell is drawn directly in diffusion, poly and local interconnect
# and placed sixteen times, every other one flipped. Every periphery block
# is a row of the kit's generated devices, gates contacted below the
# diffusion and sources and drains above it. Below each row runs a channel
# of metal-1 tracks for its gate nets, above it one for its source and
# drain nets; each terminal drops a metal-2 stub straight onto its net's
# track. Nets shared between rows run as vertical metal-2 buses at the left
# (bitlines, data lines, supplies, PRE_N, Q, Q_N), the bitlines and
# supplies where the bitcell has them and the rest in the places left
# between and beyond. A net on gates and diffusion of one row gets a
# metal-2 link at the row's right end, and a port that is neither is
# labelled on its track, drawn out to the slice's left edge. Every x and y
# follows from the sizes below.

# ---- device sizes (um): width, length; from spice/*.sp --------------
set bc_pd_w   1.26    ;# bitcell pull-down
set bc_pd_l   0.18    ;# bitcell pull-down
set bc_pg_w   0.42    ;# bitcell access
set bc_pg_l   0.85    ;# bitcell access
set bc_pu_w   0.42    ;# bitcell pull-up
set bc_pu_l   0.30    ;# bitcell pull-up
set pc_w      0.5     ;# precharge
set pc_l      0.18    ;# precharge
set pc_eq_w   0.42    ;# precharge equalize
set pc_eq_l   0.18    ;# precharge equalize
set mx_n_w    0.5     ;# mux leg NMOS
set mx_n_l    0.15    ;# mux leg NMOS
set mx_p_w    1.0     ;# mux leg PMOS
set mx_p_l    0.18    ;# mux leg PMOS
set sa_iso_w  1.0     ;# sense isolation
set sa_iso_l  0.18    ;# sense isolation
set sa_n_w    1.0     ;# sense latch NMOS (and dummies)
set sa_n_l    0.30    ;# sense latch NMOS (and dummies)
set sa_p_w    0.84    ;# sense restore PMOS
set sa_p_l    0.18    ;# sense restore PMOS
set sa_t_w    2.0     ;# sense tail
set sa_t_l    0.15    ;# sense tail
set sa_pc_w   0.42    ;# sense node precharge
set sa_pc_l   0.18    ;# sense node precharge
set wd_dn_w   0.42    ;# write data inverter NMOS
set wd_dn_l   0.15    ;# write data inverter NMOS
set wd_dp_w   0.84    ;# write data inverter PMOS
set wd_dp_l   0.18    ;# write data inverter PMOS
set wd_n_w    2.0     ;# write pull-down stacks
set wd_n_l    0.15    ;# write pull-down stacks
set wd_p_w    0.42    ;# write restore
set wd_p_l    0.18    ;# write restore

# ---- drawing rules of this script (um) -------------------------------
set pitch  0.45   ;# metal-1 track and metal-2 bus pitch
set wire   0.085  ;# half width of tracks, buses and stubs, widened at vias
set gap    0.35   ;# diffusion to diffusion inside a row
set nwgap  0.9    ;# NMOS diffusion to PMOS diffusion (nwell between)
set buses  {BL VSS VDD BLB DL Q Q_N DLB BLN BLBN PRE_N}
set ports  {WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14
            WL15 BL BLB BLN BLBN PRE_N SEL0 SEL0_N SEL1 SEL1_N SAE ISO WR_EN D
            Q Q_N VDD VSS}

proc um {v} { format %.3fum $v }
proc rect {layer x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2]; paint $layer }
proc square {layer x y half} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }
# a via1 (0.26 square) with its metal-2 pad; metal 1 is drawn by the caller
proc via {x y} { lappend ::vias $x $y }
proc vias {} {
    foreach {x y} $::vias {
        rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
        rect m2   [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    }
    set ::vias {}
}
set vias {}

# a metal-2 stub between two vias, narrow unless its pads would leave a notch
proc stub {x y1 y2} {
    set h [expr {abs($y2 - $y1) < 0.5 ? 0.13 : $::wire}]
    rect m2 [expr {$x-$h}] [expr {min($y1, $y2)-0.16}] [expr {$x+$h}] [expr {max($y1, $y2)+0.16}]
}

# One generated cell for each device size, placed by its origin.
cellname create devlib
proc device {type w l x ydiff} {
    set key $type/$w/$l
    if {![info exists ::devcell($key)]} {
        load devlib
        set old [cellname list children devlib]
        set y [um [expr {[llength $old] * 5}]]
        box 0um $y 0um $y
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 G[llength $old] \
            w $w l $l nf 1 guard 0 topc 0 botc 1
        foreach c [cellname list children devlib] { if {$c ni $old} { set ::devcell($key) $c } }
        load $::cur
    }
    # The generator centres the diffusion 0.155 (nfet) or 0.18 (pfet) above the origin.
    set off [expr {$type eq "nfet" ? 0.155 : 0.18}]
    box 0um 0um 0um 0um
    getcell $::devcell($key) child 0 0 parent [um $x] [um [expr {$ydiff - $off}]]
}

proc tap {kind x ytop} {
    set ybot [expr {$ytop - 0.71}]; set yc [expr {$ytop - 0.5}]
    rect [expr {$kind eq "ptap" ? "psd" : "nsd"}] [expr {$x-0.205}] $ybot [expr {$x+0.205}] $ytop
    rect li   [expr {$x-0.085}] [expr {$yc-0.175}] [expr {$x+0.085}] [expr {$yc+0.175}]
    rect [expr {$kind eq "ptap" ? "psc" : "nsc"}] [expr {$x-0.085}] [expr {$yc-0.085}] [expr {$x+0.085}] [expr {$yc+0.085}]
    rect m1   [expr {$x-0.13}] $ybot [expr {$x+0.13}] $ytop
    rect mcon [expr {$x-0.085}] [expr {$yc-0.085}] [expr {$x+0.085}] [expr {$yc+0.085}]
}

# Tracks in a channel follow the buses from left to right, so that the
# true and complement nets of a pair are kept apart.
proc track_order {a b} {
    set ka [expr {[info exists ::busx($a)] ? $::busx($a) : 1e3}]
    set kb [expr {[info exists ::busx($b)] ? $::busx($b) : 1e3}]
    if {$ka != $kb} { return [expr {$ka < $kb ? -1 : 1}] }
    string compare $a $b
}

# row Y0 BUSES ITEMS: draw one row from Y0 up in the edit cell; return its top.
# An item is {type w l left gate right} (type nfet or pfet) or {ptap} or {ntap}.
# Records in ::rowinfo {y0 top nwell-left right-end} and the track of each net in ::track.
proc row {y0 mybuses items} {
    global pitch gap nwgap busx wire
    set x [expr {[tcl::mathfunc::max {*}[lmap n $mybuses {set busx($n)}]] + 0.5}]
    set placed {}; set prev ""; set nwl ""
    set gnets {}; set snets {}; set hang 0.71; set edge $x
    foreach it $items {
        set kind [lindex $it 0]
        set ptype [expr {$kind in {pfet ntap}}]
        set half [expr {$kind in {ptap ntap} ? 0.205 : [lindex $it 2] / 2.0 + 0.29}]
        if {$prev eq ""} {
            set x [expr {$edge + $half}]
            if {$ptype} { set nwl [expr {$edge - 0.3}] }
        } elseif {$ptype && !$prev} {
            set nwl [expr {$edge + 0.4}]
            set x [expr {$edge + $nwgap + $half}]
        } else { set x [expr {$edge + $gap + $half}] }
        set edge [expr {$x + $half}]; set prev $ptype
        lappend placed [list $x $it]
        if {$kind in {ptap ntap}} {
            lappend snets [expr {$kind eq "ptap" ? "VSS" : "VDD"}]
        } else {
            lassign $it kind w l d g s
            lappend snets $d $s; lappend gnets $g
            set hang [expr {max($hang, $w + ($kind eq "nfet" ? 0.275 : 0.32) + 0.16)}]
        }
    }
    set gnets [lsort -unique -command track_order $gnets]
    set snets [lsort -unique -command track_order $snets]
    # gate channel, devices (diffusion tops aligned at ytop), source-drain channel
    set gy0 [expr {$y0 + 0.25}]
    set ytop [expr {$gy0 + ([llength $gnets] - 1) * $pitch + 0.27 + $hang + 0.02}]
    set sy0 [expr {$ytop + 0.35}]
    set top [expr {$sy0 + ([llength $snets] - 1) * $pitch + 0.25}]
    foreach n $gnets { set gy($n) [expr {$gy0 + [lsearch $gnets $n] * $pitch}] }
    foreach n $snets { set sy($n) [expr {$sy0 + [lsearch $snets $n] * $pitch}] }
    # links: nets on both channels that no bus carries
    set lx [expr {$edge + 0.5}]
    foreach n $gnets {
        if {$n in $snets && $n ni $mybuses} {
            set link($n) $lx
            stub $lx $gy($n) $sy($n)
            lappend gx($n) $lx; lappend sx($n) $lx
            via $lx $gy($n); via $lx $sy($n)
            set lx [expr {$lx + $pitch}]
        }
    }
    set right [expr {$lx + 0.3}]
    # devices and their stubs
    foreach p $placed {
        lassign $p x it
        set kind [lindex $it 0]
        if {$kind in {ptap ntap}} {
            tap $kind $x $ytop
            set n [expr {$kind eq "ptap" ? "VSS" : "VDD"}]
            set stubs [list $x $n]
        } else {
            lassign $it kind w l d g s
            device $kind $w $l $x [expr {$ytop - $w / 2.0}]
            set sd [expr {$l / 2.0 + 0.145}]
            set stubs [list [expr {$x - $sd}] $d [expr {$x + $sd}] $s]
            # gate: via under the generator's contact, stub down to the track
            set yg [expr {$ytop - $w - ($kind eq "nfet" ? 0.275 : 0.32) - 0.03}]
            rect m1 [expr {$x-0.16}] [expr {$yg-0.13}] [expr {$x+0.16}] [expr {$yg+0.13}]
            stub $x $gy($g) $yg
            via $x $yg; via $x $gy($g); lappend gx($g) $x
        }
        foreach {xs n} $stubs {
            rect m1 [expr {$xs-0.13}] [expr {$ytop-0.32}] [expr {$xs+0.13}] $ytop
            stub $xs [expr {$ytop-0.16}] $sy($n)
            via $xs [expr {$ytop-0.16}]; via $xs $sy($n); lappend sx($n) $xs
        }
    }
    # tracks, out to their bus, link or (for a port) the left edge
    foreach ch {g s} {
        foreach n [set ${ch}nets] {
            set xs [set ${ch}x($n)]; set y [set ${ch}y($n)]
            if {$n in $mybuses} {
                lappend xs $busx($n); via $busx($n) $y
                lappend ::busy($n) $y
            } elseif {$n in $::ports} {
                lappend xs 0.16; lappend ::labels $n m1 0.2 $y
            }
            set xs [lsort -real $xs]
            rect m1 [expr {[lindex $xs 0]-0.16}] [expr {$y-$wire}] [expr {[lindex $xs end]+0.16}] [expr {$y+$wire}]
            foreach x $xs { rect m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}] }
            set ::track($n) $y
        }
    }
    if {$nwl ne ""} { rect nwell $nwl $y0 $right $top }
    lappend ::rowinfo [list $y0 $top $nwl $right]
    return $top
}

# ---- the bitcell, drawn once -------------------------------------------
# Drawn directly in diffusion and poly, mirrored about the supply contacts
# in the middle: access, pull-down and pull-up columns with the pull-ups
# above, storage nodes and their cross-coupling in local interconnect,
# bitlines and supplies on metal 2, the wordline on metal 1. Odd rows are
# flipped, so neighbours share the taps on their common edge. Heights are
# measured up from the cell's bottom edge, widths out from its middle.
set cur bitcell
cellname create bitcell; load bitcell

# heights
set cut         0.085   ;# half a contact
set ndiff_bot   0.24
set ndiff_top   [expr {$ndiff_bot + $bc_pd_w}]
set ncontact_y  [expr {$ndiff_top - $bc_pg_w / 2.0}]
set wordline_y  [expr {$ndiff_top - $bc_pg_w - 0.19 - $cut}]
set cross_lo_y  [expr {$ndiff_top + 0.19 + $cut}]
set cross_hi_y  [expr {$cross_lo_y + 0.34}]
set pdiff_bot   [expr {$cross_hi_y + $cut + 0.235}]
set pdiff_top   [expr {$pdiff_bot + $bc_pu_w}]
set pcontact_y  [expr {($pdiff_bot + $pdiff_top) / 2.0}]
set bch         [expr {$pdiff_top + 0.13 + 0.105}]

# widths
set gate_x      0.35
set cross_x     0.28
set gate_l      [expr {max($bc_pd_l, $bc_pu_l)}]
set node_x      [expr {max($gate_x + $gate_l / 2.0 + 0.055, $cross_x + $cut + 0.25) + $cut}]
set access_in   [expr {$node_x + $cut + 0.055}]
set access_out  [expr {$access_in + $bc_pg_l}]
set access_x    [expr {($access_in + $access_out) / 2.0}]
set bitline_x   [expr {$access_out + 0.055 + $cut}]
set diff_x      [expr {$bitline_x + $cut + 0.06}]
set middle      [expr {$diff_x + 0.135}]
set bcw         [expr {2 * $middle}]
set supply_x    0.225
set ptap_x      [expr {$access_in + 0.4}]
set ntap_x      [expr {$node_x + $cut + 0.535}]

foreach side {-1 1} {
    proc at {x} [list expr "\$::middle + $side * \$x"]

    # diffusion
    rect ndiff [at 0] [expr {$ndiff_top - $bc_pg_w}] [at $diff_x] $ndiff_top
    rect ndiff [at 0] $ndiff_bot [at [expr {$access_in - 0.075}]] $ndiff_top
    rect pdiff [at 0] $pdiff_bot [at [expr {$node_x + $cut + 0.06}]] $pdiff_top

    # gates
    rect poly [at $access_in] [expr {$wordline_y - $cut - 0.05}] [at $access_out] [expr {$ndiff_top + 0.13}]
    rect poly [at [expr {$gate_x - $bc_pd_l / 2.0}]] [expr {$ndiff_bot - 0.13}] \
              [at [expr {$gate_x + $bc_pd_l / 2.0}]] [expr {$pdiff_bot - 0.13}]
    rect poly [at [expr {$gate_x - $bc_pu_l / 2.0}]] [expr {$pdiff_bot - 0.13}] \
              [at [expr {$gate_x + $bc_pu_l / 2.0}]] [expr {$pdiff_top + 0.13}]
    if {$side < 0} {
        set gate_y $cross_hi_y; set node_y $cross_lo_y
        set top [expr {$pdiff_bot - 0.13}]
    } else {
        set gate_y $cross_lo_y; set node_y $cross_hi_y
        set top [expr {$cross_lo_y + $cut + 0.05}]
    }
    rect poly [at [expr {$cross_x - $cut - 0.08}]] [expr {$gate_y - $cut - 0.05}] \
              [at [expr {$gate_x + $bc_pd_l / 2.0}]] $top
    square pc [at $cross_x] $gate_y $cut
    square pc [at $access_x] $wordline_y $cut

    # contacts
    square ndc [at $bitline_x] $ncontact_y $cut
    square ndc [at $node_x] $ncontact_y $cut
    square pdc [at $node_x] $pcontact_y $cut

    # storage node, on to the opposite gate
    rect li [at [expr {$node_x - $cut}]] [expr {$ncontact_y - $cut - 0.08}] \
            [at [expr {$node_x + $cut}]] [expr {$pcontact_y + $cut + 0.08}]
    rect li [at $node_x] [expr {$node_y - $cut}] [at [expr {-$cross_x}]] [expr {$node_y + $cut}]
    rect li [at [expr {$cross_x - $cut - 0.08}]] [expr {$gate_y - $cut}] \
            [at [expr {$cross_x + $cut + 0.08}]] [expr {$gate_y + $cut}]

    # bitline and wordline
    rect li [at [expr {$bitline_x - $cut}]] [expr {$ncontact_y - 0.17}] \
            [at [expr {$bitline_x + $cut}]] [expr {$ncontact_y + 0.17}]
    rect li [at [expr {$access_x - 0.17}]] [expr {$wordline_y - $cut}] \
            [at [expr {$access_x + 0.17}]] [expr {$wordline_y + $cut}]
    square mcon [at $access_x] $wordline_y $cut
    square mcon [at $bitline_x] $ncontact_y $cut
    square m1   [at $bitline_x] $ncontact_y 0.16
    square via1 [at $bitline_x] $ncontact_y 0.13
    rect m2 [expr {[at $bitline_x] - 0.13}] [expr {$ncontact_y - 0.16}] \
            [expr {[at $bitline_x] + 0.13}] [expr {$ncontact_y + 0.16}]
    rect m2 [expr {[at $bitline_x] - $wire}] 0 [expr {[at $bitline_x] + $wire}] $bch

    # taps, centred on the cell's edges
    rect psd [expr {[at $ptap_x] - 0.205}] -0.205 [expr {[at $ptap_x] + 0.205}] 0.205
    square psc [at $ptap_x] 0 $cut
    rect nsd [expr {[at $ntap_x] - 0.205}] [expr {$bch - 0.205}] \
             [expr {[at $ntap_x] + 0.205}] [expr {$bch + 0.205}]
    square nsc [at $ntap_x] $bch $cut
    rect li [at 0] [expr {-$cut}] [at [expr {$ptap_x + 0.165}]] $cut
    rect li [at 0] [expr {$bch - $cut}] [at [expr {$ntap_x + 0.165}]] [expr {$bch + $cut}]
}

# supplies down the middle
square ndc $middle [expr {$ncontact_y - 0.2}] $cut
square pdc $middle $pcontact_y $cut
rect li [expr {$middle - $cut}] [expr {-$cut}] [expr {$middle + $cut}] [expr {$ncontact_y + $cut}]
rect li [expr {$middle - $cut}] [expr {$pcontact_y - $cut - 0.08}] [expr {$middle + $cut}] [expr {$bch + $cut}]
rect nwell [expr {$middle - $ntap_x - 0.385}] [expr {$pdiff_bot - 0.18}] \
           [expr {$middle + $ntap_x + 0.385}] [expr {2 * $bch - $pdiff_bot + 0.18}]
foreach {side y} [list -1 $ncontact_y 1 $pcontact_y] {
    set x [expr {$middle + $side * $supply_x}]
    square mcon $middle $y $cut
    rect m1 [expr {min($x - 0.16, $middle - 0.145)}] [expr {$y - 0.16}] \
            [expr {max($x + 0.16, $middle + 0.145)}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - $wire}] 0 [expr {$x + $wire}] $bch
}
rect m1 0 [expr {$wordline_y - 0.115}] $bcw [expr {$wordline_y + 0.115}]

set cellbuses {BL VSS VDD BLB}
set busx(BL)  [expr {$middle - $bitline_x}]
set busx(VSS) [expr {$middle - $supply_x}]
set busx(VDD) [expr {$middle + $supply_x}]
set busx(BLB) [expr {$middle + $bitline_x}]

# the periphery's own buses
proc taken {x} {
    foreach n [array names ::busx] {
        if {abs($::busx($n) - $x) < $::pitch - 0.001} { return 1 }
    }
    return 0
}
set x [expr {$busx(BL) + $pitch}]
foreach n $buses {
    if {$n in $cellbuses} continue
    while {[taken $x]} { set x [expr {$x + $pitch}] }
    set busx($n) $x
}

# ---- the slice: periphery rows from the bottom, then the column --------
set cur slice; cellname create slice; load slice
set labels {}; set rowinfo {}; set y 0; array unset busy
# sense latch: dummy, A, B, B, A, dummy (common centroid), then the tail
set dummy [list nfet $sa_n_w $sa_n_l VSS VSS VSS]
set y [row $y $buses [list $dummy \
    [list nfet $sa_n_w $sa_n_l Q   Q_N TAIL] \
    [list nfet $sa_n_w $sa_n_l Q_N Q   TAIL] \
    [list nfet $sa_n_w $sa_n_l Q_N Q   TAIL] \
    [list nfet $sa_n_w $sa_n_l Q   Q_N TAIL] \
    $dummy \
    [list nfet $sa_t_w $sa_t_l TAIL SAE VSS] {ptap} ]]
set y [row $y $buses [list {ntap} \
    [list pfet $sa_iso_w $sa_iso_l DL  ISO   Q  ] \
    [list pfet $sa_iso_w $sa_iso_l DLB ISO   Q_N] \
    [list pfet $sa_p_w   $sa_p_l   Q   Q_N   VDD] \
    [list pfet $sa_p_w   $sa_p_l   Q_N Q     VDD] \
    [list pfet $sa_pc_w  $sa_pc_l  Q   PRE_N VDD] \
    [list pfet $sa_pc_w  $sa_pc_l  Q_N PRE_N VDD] \
    [list pfet $sa_pc_w  $sa_pc_l  Q   PRE_N Q_N] ]]
# write driver, its data-line stacks first; its restore pair sits with
# the data-line precharge, which keeps the data lines short
set y [row $y $buses [list \
    [list nfet $wd_n_w  $wd_n_l  DL  WR_EN N1 ] \
    [list nfet $wd_n_w  $wd_n_l  DLB WR_EN N2 ] \
    [list nfet $wd_n_w  $wd_n_l  N1  D_N   VSS] \
    [list nfet $wd_n_w  $wd_n_l  N2  D     VSS] \
    [list nfet $wd_dn_w $wd_dn_l D_N D     VSS] \
    {ptap} {ntap} \
    [list pfet $wd_dp_w $wd_dp_l D_N D     VDD] ]]
proc precharge {y a b {more {}}} {
    global pc_w pc_l pc_eq_w pc_eq_l buses
    row $y $buses [list {ntap} \
        [list pfet $pc_w    $pc_l    $a PRE_N VDD] \
        [list pfet $pc_w    $pc_l    $b PRE_N VDD] \
        [list pfet $pc_eq_w $pc_eq_l $a PRE_N $b ] {*}$more]
}
set y [precharge $y DL DLB [list \
    [list pfet $wd_p_w $wd_p_l DL  DLB VDD] \
    [list pfet $wd_p_w $wd_p_l DLB DL  VDD] ]]
set y [row $y $buses [list \
    [list nfet $mx_n_w $mx_n_l BL   SEL0   DL ] \
    [list nfet $mx_n_w $mx_n_l BLB  SEL0   DLB] \
    [list nfet $mx_n_w $mx_n_l BLN  SEL1   DL ] \
    [list nfet $mx_n_w $mx_n_l BLBN SEL1   DLB] \
    {ptap} {ntap} \
    [list pfet $mx_p_w $mx_p_l BL   SEL0_N DL ] \
    [list pfet $mx_p_w $mx_p_l BLB  SEL0_N DLB] \
    [list pfet $mx_p_w $mx_p_l BLN  SEL1_N DL ] \
    [list pfet $mx_p_w $mx_p_l BLBN SEL1_N DLB] ]]
set y [precharge $y BL BLB]
set ycol [expr {$y + 0.3}]
set width [expr {max($bcw, [tcl::mathfunc::max {*}[lmap r $rowinfo {lindex $r 3}]])}]
for {set i 0} {$i < 16} {incr i} {
    set yi [expr {$ycol + $i * $bch}]
    box 0um 0um 0um 0um
    if {$i % 2} {
        getcell bitcell v child 0 0 parent 0um [um [expr {$yi + $bch}]]
        set yw [expr {$yi + $bch - $wordline_y}]
    } else {
        getcell bitcell child 0 0 parent 0um [um $yi]
        set yw [expr {$yi + $wordline_y}]
    }
    # the port label needs metal 1 of the top cell under it
    rect m1 0 [expr {$yw - 0.115}] 0.5 [expr {$yw + 0.115}]
    lappend labels WL$i m1 0.2 $yw
}
set height [expr {$ycol + 16 * $bch}]
# buses, the column's own up to its first cell; wells out to the right edge
foreach n $buses {
    set lo [tcl::mathfunc::min {*}$busy($n)]; set hi [tcl::mathfunc::max {*}$busy($n)]
    if {$n in $cellbuses} { set hi [expr {$ycol + 0.16}] }
    rect m2 [expr {$busx($n)-$wire}] [expr {$lo-0.16}] [expr {$busx($n)+$wire}] [expr {$hi+0.16}]
    if {$n in $ports} { lappend labels $n m2 $busx($n) [expr {$lo + 0.145}] }
}
vias
foreach r $rowinfo {
    lassign $r y0 y1 nwl
    if {$nwl ne ""} { rect nwell $nwl $y0 $width $y1 }
}
foreach {n layer x y} $labels {
    box [um $x] [um $y] [um $x] [um $y]
    label $n c $layer
}
puts [format "SLICE %.3f x %.3f um (bitcell %.3f x %.3f um)" $width $height $bcw $bch]
select top cell
set out [expr {[info exists env(SLICE_GDS)] ? $env(SLICE_GDS) : "build/layout/slice.gds"}]
gds write $out
quit -noprompt

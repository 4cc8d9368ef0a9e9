# devices, copied from cells/hb_opamp.spice
# mos: name device w l nf {d g s b}, resistor: name device w l 1 {a b}, mim: name device w l units {top bottom}
set devices {
    {xdiode  pfet_01v8_lvt 120   2    3  {ibias ibias vdd vdd}}
    {xnsrc   pfet_01v8_lvt 120   2    3  {vcn ibias vdd vdd}}
    {xrcn    res_high_po   0.69  44   1  {vcn vbn}}
    {xnref   nfet_01v8     48    8    2  {vbn vbn sref vss}}
    {xrsref  res_high_po   0.69  45   1  {sref vss}}
    {xprep   pfet_01v8_lvt 30    2    1  {prep prep vdd vdd}}
    {xrpc    res_high_po   0.69  152  1  {prep vpc}}
    {xpcsink nfet_01v8     12    8    1  {vpc vbn spc vss}}
    {xrspc   res_high_po   0.69  180  1  {spc vss}}
    {xrlrep  res_high_po   0.69  75.6 1  {vdd lrs}}
    {xlrep   pfet_01v8_lvt 3.33  1    1  {lrep lrep lrs vdd}}
    {xrcp    res_high_po   0.69  200  1  {lrep vcp}}
    {xcpsink nfet_01v8     12    8    1  {vcp vbn scp vss}}
    {xrscp   res_high_po   0.69  180  1  {scp vss}}
    {xtail   pfet_01v8_lvt 1680  2    42 {tail ibias vdd vdd}}
    {xcasc   pfet_01v8_lvt 1680  2    42 {common vpc tail vdd}}
    {xin1a   pfet_01v8_lvt 312   2.5  4  {fold1 gp1 common tail}}
    {xin1b   pfet_01v8_lvt 312   2.5  4  {fold1 gp1 common tail}}
    {xin2a   pfet_01v8_lvt 312   2.5  4  {fold2 gp2 common tail}}
    {xin2b   pfet_01v8_lvt 312   2.5  4  {fold2 gp2 common tail}}
    {xsink1  nfet_01v8     520   8    20 {fold1 vbn ns1 vss}}
    {xsink2  nfet_01v8     520   8    20 {fold2 vbn ns2 vss}}
    {xrs1    res_high_po   5.73  34   1  {ns1 vss}}
    {xrs2    res_high_po   5.73  34   1  {ns2 vss}}
    {xdi1    nfet_01v8     18    0.15 2  {gp1 ph1b gp1 vss}}
    {xdi2    nfet_01v8     18    0.15 2  {gp2 ph1b gp2 vss}}
    {xdi3    nfet_01v8     18    0.15 2  {gp2 ph2b gp2 vss}}
    {xdi4    nfet_01v8     18    0.15 2  {gp1 ph2b gp1 vss}}
    {xsi1    nfet_01v8     24    0.15 2  {gp1 ph1 inp vss}}
    {xsi2    nfet_01v8     24    0.15 2  {gp2 ph1 inn vss}}
    {xsi3    nfet_01v8     24    0.15 2  {gp2 ph2 inp vss}}
    {xsi4    nfet_01v8     24    0.15 2  {gp1 ph2 inn vss}}
    {xsf1    nfet_01v8     72    0.15 4  {fold1 ph1 cs1 vss}}
    {xsf2    nfet_01v8     72    0.15 4  {fold2 ph1 cs2 vss}}
    {xsf3    nfet_01v8     72    0.15 4  {fold1 ph2 cs2 vss}}
    {xsf4    nfet_01v8     72    0.15 4  {fold2 ph2 cs1 vss}}
    {xcn1    nfet_01v8     160   2.5  8  {first vcn cs1 vss}}
    {xcn2    nfet_01v8     160   2.5  8  {mirror vcn cs2 vss}}
    {xrl1    res_high_po   2.85  24   1  {vdd ls1}}
    {xrl2    res_high_po   2.85  24   1  {vdd ls2}}
    {xsm1    pfet_01v8     30    0.15 2  {md1 ph1b lc1 vdd}}
    {xsm2    pfet_01v8     30    0.15 2  {md2 ph1b lc2 vdd}}
    {xsm3    pfet_01v8     30    0.15 2  {md1 ph2b lc2 vdd}}
    {xsm4    pfet_01v8     30    0.15 2  {md2 ph2b lc1 vdd}}
    {xld1    pfet_01v8_lvt 92    1    4  {md1 mirror ls1 vdd}}
    {xld2    pfet_01v8_lvt 92    1    4  {md2 mirror ls2 vdd}}
    {xcp1    pfet_01v8_lvt 480   2    12 {mirror vcp lc1 vdd}}
    {xcp2    pfet_01v8_lvt 480   2    12 {first vcp lc2 vdd}}
    {xdrive  nfet_01v8     20    1    2  {out first vss vss}}
    {xload   pfet_01v8_lvt 1200  2    30 {out ibias vdd vdd}}
    {xrzero  res_high_po   1.41  8    1  {first zero}}
    {xcc     cap_mim_m3_1  30    30   11 {zero out}}
}

set ports {inp inn out ibias ph1 ph1b ph2 ph2b vdd vss}

# channel tracks of each band from bottom to top; a shield is a vss track, and shields stand
# between the phase lines and every high-impedance net and input
set band_order(nfet) {ph1 ph2 shield vbn sref spc scp vcn vpc vcp prep lrep ns1 ns2 out cs1 cs2
    fold1 fold2 shield zero mirror first}
set band_order(pfet) {first mirror shield out ibias vcn vpc vcp tail common prep lrep lrs ls1 ls2 md1 md2
    lc1 lc2 fold1 fold2 shield ph1 ph2 ph1b ph2b shield inp inn gp1 gp2}

# the supply straps on metal4 lie over the outer tracks of each band, from its edge to the track
# named here and the shield beside it
set strap_reach(nfet) lrep
set strap_reach(pfet) ph1
set phases {ph1 ph2 ph1b ph2b}
set quiet {first zero mirror}
set inputs {inp inn gp1 gp2}

foreach row $devices {
    lassign $row name device w l nf nets
    set dev($name) [list $device $w $l $nf $nets]
}

# pair dummies, one finger of the pair's as drawn, drain, gate and source on the common source
# and the body on the pair's well
lassign $dev(xin1a) device w l nf nets
set dummy [list $device [expr {$w / $nf / ceil($w / $nf / 27.0)}] $l 1 {common common common tail}]

# geometry helpers, all in um
proc u {x} {return [expr {int(round($x * 200.0))}]}

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# place a generated cell with its lower left corner at x y, and return its outline
proc place {inst cell params x y} {
    global placed
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::$cell $inst {*}$params
    select cell $inst
    set outline {}
    foreach v [instance list abutment] {lappend outline [expr {$v / 200.0}]}
    select clear
    set placed($inst) $outline
    return $outline
}

# drop a placed cell so that its top edge sits at y
proc hang {inst outline y} {
    global placed
    set dy [expr {[lindex $outline 3] - $y}]
    select cell $inst
    move s [u $dy]
    select clear
    lassign $outline x0 y0 x1 y1
    set placed($inst) [list $x0 [expr {$y0 - $dy}] $x1 [expr {$y1 - $dy}]]
    return $placed($inst)
}

# the channel holds two bands of metal2 tracks, one a net on each side that uses it, and every
# riser is metal3 from its device to its own band, so the two rows never cross; a net used on both
# sides gets one jumper between its two tracks
set pfet_row {xdiode xnsrc xprep xlrep xrlrep xtail xcasc xin1a xin1b xin2a xin2b
    xsi1 xsi2 xsi3 xsi4 xdi1 xdi2 xdi3 xdi4 xrl1 xrl2 xsm1 xsm2 xsm3 xsm4 xld1 xld2 xcp1 xcp2 xload}
set side_nets(pfet) {common vss}
set side_nets(nfet) {}
foreach row $devices {
    lassign $row name device w l nf nets
    set side [expr {$name in $pfet_row ? "pfet" : "nfet"}]
    foreach net $nets {
        if {$net ni $side_nets($side)} {lappend side_nets($side) $net}
    }
}
set track_pitch 1.0
set shields {}
set y 1.0
foreach side {nfet pfet} {
    set strap_low($side) $y
    foreach net $band_order($side) {
        if {$net eq "shield"} {
            lappend shields $y
        } elseif {$net in $side_nets($side)} {
            set track_y($side,$net) $y
            set track_ends($side,$net) {}
        } else {
            error "band order names $net, which no $side-side device uses"
        }
        if {$side eq "nfet" && $net eq $strap_reach(nfet)} {set strap(nfet,vss) [list 0.4 [expr {$y + 0.5}]]}
        if {$side eq "pfet" && $net eq $strap_reach(pfet)} {set strap_low(pfet) [expr {$y - 1.5}]}
        set y [expr {$y + $track_pitch}]
    }
    if {$side eq "nfet"} {set channel_middle [expr {$y - 0.5}]}
}
set strap(pfet,vdd) [list $strap_low(pfet) [expr {$y - 0.5}]]
foreach side {nfet pfet} {
    foreach net $side_nets($side) {
        if {$net ni {vdd vss} && ![info exists track_y($side,$net)]} {error "no $side track for $net"}
    }
}
foreach key [array names strap] {
    lassign $strap($key) low high
    set track_y($key) [expr {($low + $high) / 2.0}]
}

# the pfet row's vss is a p-tap strip between the channel and the row, with metal2 over it
set strip_y [expr {$y + 0.7}]
set track_y(pfet,vss) $strip_y
set pfet_base [expr {$strip_y + 2.3}]
set nfet_base -1.5
set risers {}
set verticals {}
set horizontals {}
set mirrored 0
set jumper_centre {}

# every riser sits on a 0.5 um grid and keeps 1 um from any other where their spans overlap,
# unless both carry one net; a mirrored group prefers the right-hand place of two at equal distance
proc pick_slot {net xlo xhi ylo yhi {centre ""}} {
    global risers mirrored
    if {$centre eq ""} {set centre [expr {($xlo + $xhi) / 2.0}]}
    set candidates {}
    for {set x [expr {ceil($xlo * 2.0) / 2.0}]} {$x <= $xhi + 1e-6} {set x [expr {$x + 0.5}]} {
        lappend candidates [list $x [expr {abs($x - $centre)}]]
    }
    if {$mirrored} {set candidates [lreverse $candidates]}
    foreach candidate [lsort -real -index 1 $candidates] {
        set x [lindex $candidate 0]
        set free 1
        foreach riser $risers {
            lassign $riser rx rnet ry0 ry1
            set dx [expr {abs($rx - $x)}]
            if {$dx >= 0.99 || ($rnet eq $net && $dx < 0.01)} continue
            if {$ry0 < $yhi && $ry1 > $ylo} {set free 0; break}
        }
        if {$free} {
            lappend risers [list $x $net $ylo $yhi]
            return $x
        }
    }
    error "no free riser slot for $net in $xlo $xhi"
}

proc band {y} {
    global channel_middle
    return [expr {$y > $channel_middle ? "pfet" : "nfet"}]
}

proc slot_for {net xlo xhi ys {pad 1.6} {centre ""}} {
    global track_y
    set ty $track_y([band [lindex $ys 0]],$net)
    set all [concat $ys $ty]
    return [pick_slot $net $xlo $xhi [expr {[tcl::mathfunc::min {*}$all] - 1.4}] \
        [expr {[tcl::mathfunc::max {*}$all] + $pad}] $centre]
}

# riser at x from its taps to the net's track, to the vss strip, or to a supply strap on metal4
proc riser {net x ys {tap_via 1}} {
    global track_y track_ends strap verticals
    set key [band [lindex $ys 0]],$net
    set ty $track_y($key)
    set all [concat $ys $ty]
    set y0 [tcl::mathfunc::min {*}$all]
    set y1 [tcl::mathfunc::max {*}$all]
    if {[info exists strap($key)]} {
        set y0 [expr {min($y0, $ty - 1.0)}]
        set y1 [expr {max($y1, $ty + 1.0)}]
    }
    rect metal3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    if {$tap_via} {foreach y $ys {square via2 $x $y 0.3}}
    if {[info exists strap($key)]} {
        rect via3 [expr {$x - 0.3}] [expr {$ty - 1.0}] [expr {$x + 0.3}] [expr {$ty + 1.0}]
    } else {
        square via2 $x $ty 0.3
        if {$key ne "pfet,vss"} {lappend track_ends($key) $x}
    }
    lappend verticals [list $x $net $y0 $y1]
}

# devices: fingers wider than 27 um are split so that every diffusion stays within the 15 um
# latch-up reach of a ring tap (LU.3); each part is a column of rows of fingers
proc fingers {name split} {
    global dev
    lassign $dev($name) device w l nf nets
    set wf [expr {double($w) / $nf}]
    set k [expr {max(int(ceil($wf / 27.0)), $split)}]
    return [list [expr {$wf / $k}] [expr {$nf * $k}] $k]
}

proc stack {inst cell w l nf rows x base side} {
    set outlines {}
    set y $base
    for {set r 0} {$r < $rows} {incr r} {
        set name [expr {$rows == 1 ? $inst : "${inst}_$r"}]
        # an nfet part is placed well below its place and then raised, since Magic refuses a cell
        # placed exactly over a copy of itself
        set outline [place $name $cell [list w $w l $l nf $nf] $x [expr {$side eq "nfet" ? $y - 500.0 : $y}]]
        if {$side eq "nfet"} {
            set outline [hang $name $outline $y]
            set y [lindex $outline 1]
        } else {
            set y [lindex $outline 3]
        }
        lappend outlines $outline
    }
    return $outlines
}

proc pitch_of {outline nf} {
    lassign $outline x0 y0 x1 y1
    return [expr {($x1 - $x0 - 1.14) / $nf}]
}

# terminals of a stacked mosfet: metal2 straps on source and drain columns, gate contacts joined
# along each part's top (and bottom, where a short gate alternates its contacts), one riser a
# terminal through every part, and more on a wide part's supply terminal
proc wire_stack {outlines w l nf nets {reach 0}} {
    lassign $nets drain gate source body
    lassign [lindex $outlines 0] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set pitch [pitch_of [lindex $outlines 0] $nf]
    set first [expr {$cx - $nf * $pitch / 2.0}]
    set last [expr {$cx + $nf * $pitch / 2.0}]
    set xlo [expr {$x0 - $reach + 0.3}]
    set xhi [expr {$x1 + $reach - 0.3}]
    foreach net [list $source $drain] parity {0 1} side {-1 1} {
        # wide straps on the nets that carry a stage's current, narrow ones on the signal nets
        set half [expr {$net in {vdd vss tail common out} ? max(0.3, min(1.0, $w / 12.0)) : 0.3}]
        set ys {}
        foreach o $outlines {
            lappend ys [expr {([lindex $o 1] + [lindex $o 3]) / 2.0 + $side * $w / 4.0}]
        }
        set count 1
        if {$net in {vdd vss}} {set count [expr {max(1, int(round(($x1 - $x0) / 16.0)))}]}
        set xs {}
        for {set c 0} {$c < $count} {incr c} {
            set centre [expr {$x0 + ($c + 0.5) * ($x1 - $x0) / $count}]
            lappend xs [slot_for $net $xlo $xhi $ys 1.6 $centre]
        }
        foreach sy $ys {
            for {set i $parity} {$i <= $nf} {incr i 2} {
                set xc [expr {$first + $i * $pitch}]
                rect via1 [expr {$xc - 0.13}] [expr {$sy - $half + 0.1}] [expr {$xc + 0.13}] [expr {$sy + $half - 0.1}]
                rect metal1 [expr {$xc - 0.13}] [expr {$sy - $half + 0.02}] [expr {$xc + 0.13}] [expr {$sy + $half - 0.02}]
            }
            rect metal2 [expr {min($first - 0.33, [tcl::mathfunc::min {*}$xs] - 0.3)}] [expr {$sy - $half}] \
                [expr {max($last + 0.33, [tcl::mathfunc::max {*}$xs] + 0.3)}] [expr {$sy + $half}]
        }
        foreach x $xs {riser $net $x $ys}
    }

    set ys {}
    foreach o $outlines {
        lappend ys [expr {[lindex $o 3] - 0.51}]
        if {$l < 0.5} {lappend ys [expr {[lindex $o 1] + 0.51}]}
    }
    set x [slot_for $gate $xlo $xhi $ys]
    set xv [expr {$last - $first < 1.0 ? $cx : min(max($x, $first + 0.5), $last - 0.5)}]
    foreach gy $ys {
        rect metal1 [expr {$first + 0.165}] [expr {$gy - 0.115}] [expr {$last - 0.165}] [expr {$gy + 0.115}]
        square via1 $xv $gy 0.13
        rect metal1 [expr {$xv - 0.2}] [expr {$gy - 0.13}] [expr {$xv + 0.2}] [expr {$gy + 0.13}]
        rect metal2 [expr {min($x, $xv) - 0.3}] [expr {$gy - 0.3}] [expr {max($x, $xv) + 0.3}] [expr {$gy + 0.3}]
    }
    riser $gate $x $ys
}

# dummy: drain, source and gate of each part joined on metal2 at its middle, one riser to the common source
proc tie_dummy {outlines w} {
    lassign [lindex $outlines 0] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set pitch [pitch_of [lindex $outlines 0] 1]
    set ys {}
    foreach o $outlines {
        set cy [expr {([lindex $o 1] + [lindex $o 3]) / 2.0}]
        set gy [expr {[lindex $o 3] - 0.51}]
        foreach xc [list [expr {$cx - $pitch / 2.0}] [expr {$cx + $pitch / 2.0}]] sy [list [expr {$cy - $w / 4.0}] [expr {$cy + $w / 4.0}]] {
            rect via1 [expr {$xc - 0.13}] [expr {$sy - 0.25}] [expr {$xc + 0.13}] [expr {$sy + 0.25}]
            rect metal2 [expr {min($xc, $cx) - 0.33}] [expr {$sy - 0.3}] [expr {max($xc, $cx) + 0.33}] [expr {$sy + 0.3}]
        }
        rect metal1 [expr {$cx - $pitch / 2.0 + 0.165}] [expr {$gy - 0.115}] [expr {$cx + $pitch / 2.0 - 0.165}] [expr {$gy + 0.115}]
        square via1 $cx $gy 0.13
        rect metal1 [expr {$cx - 0.2}] [expr {$gy - 0.13}] [expr {$cx + 0.2}] [expr {$gy + 0.13}]
        rect metal2 [expr {$cx - 0.3}] [expr {$cy - $w / 4.0 - 0.3}] [expr {$cx + 0.3}] [expr {$gy + 0.3}]
        lappend ys $cy
    }
    set x [slot_for common [expr {$x0 + 0.5}] [expr {$x1 - 0.5}] $ys]
    foreach cy $ys {
        rect metal2 [expr {min($x, $cx) - 0.3}] [expr {$cy - 0.3}] [expr {max($x, $cx) + 0.3}] [expr {$cy + 0.3}]
    }
    riser common $x $ys
}

# tap on the top side of a generated guard ring, from x0 to x1
proc wire_ring {net x0 x1 ytop {reach 0}} {
    contacts mcon [expr {$x0 + 0.4}] [expr {$x1 - 0.4}] $ytop
    rect metal1 [expr {$x0 + 0.34}] [expr {$ytop - 0.145}] [expr {$x1 - 0.34}] [expr {$ytop + 0.55}]
    set x [slot_for $net [expr {$x0 - $reach + 0.3}] [expr {$x1 + $reach - 0.3}] [list [expr {$ytop + 1.2}]]]
    set xv [expr {min(max($x, $x0 + 0.8), $x1 - 0.8)}]
    rect via1 [expr {$xv - 0.2}] [expr {$ytop + 0.05}] [expr {$xv + 0.2}] [expr {$ytop + 0.45}]
    rect metal2 [expr {min($x, $xv) - 0.3}] $ytop [expr {max($x, $xv) + 0.3}] [expr {$ytop + 0.6}]
    rect metal2 [expr {$x - 0.3}] $ytop [expr {$x + 0.3}] [expr {$ytop + 1.5}]
    riser $net $x [list [expr {$ytop + 1.2}]]
}

# p-tap ring drawn here round a well, its centre line on the rectangle, with metal1 all round
proc tap_ring {x0 y0 x1 y1} {
    foreach {layer half} {psd 0.205 li 0.085 metal1 0.145} {
        rect $layer [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y0 + $half}]
        rect $layer [expr {$x0 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x0 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
    }
    foreach layer {psc mcon} {
        contacts $layer [expr {$x0 + 0.4}] [expr {$x1 - 0.4}] $y0
        contacts $layer [expr {$x0 + 0.4}] [expr {$x1 - 0.4}] $y1
        contacts $layer [expr {$y0 + 0.4}] [expr {$y1 - 0.4}] $x0 vertical
        contacts $layer [expr {$y0 + 0.4}] [expr {$y1 - 0.4}] $x1 vertical
    }
}

# contacts in 2 um patches every 8 um along a tap line: each contact becomes a node of the
# resistance extraction, and a tap needs no more than this
proc contacts {layer from to at {direction horizontal}} {
    set count [expr {max(1, int(($to - $from) / 8.0))}]
    set step [expr {($to - $from) / $count}]
    for {set i 0} {$i < $count} {incr i} {
        set middle [expr {$from + ($i + 0.5) * $step}]
        set half [expr {min(1.0, $step / 2.0)}]
        if {$direction eq "horizontal"} {
            rect $layer [expr {$middle - $half}] [expr {$at - 0.085}] [expr {$middle + $half}] [expr {$at + 0.085}]
        } else {
            rect $layer [expr {$at - 0.085}] [expr {$middle - $half}] [expr {$at + 0.085}] [expr {$middle + $half}]
        }
    }
}

# both ends of a generated high-resistance poly resistor; a snake of an odd number of segments
# ends at its bottom left and top right, and its end contacts get no metal from the generator
proc wire_res {outline w segments nets {reach 0}} {
    lassign $outline x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set offset [expr {($segments - 1) / 2.0 * ($w + 0.48)}]
    foreach net $nets px [list [expr {$cx + $offset}] [expr {$cx - $offset}]] py [list [expr {$y1 - 1.645}] [expr {$y0 + 1.645}]] {
        set half [expr {$w / 2.0}]
        if {$segments > 1} {
            rect mcon [expr {$px - $half + 0.1}] [expr {$py - 0.85}] [expr {$px + $half - 0.1}] [expr {$py + 0.85}]
            rect metal1 [expr {$px - $half + 0.05}] [expr {$py - 0.91}] [expr {$px + $half - 0.05}] [expr {$py + 0.91}]
        }
        square via1 $px $py 0.2
        set x [slot_for $net [expr {$x0 - $reach + 0.3}] [expr {$x1 + $reach - 0.3}] [list $py]]
        rect metal2 [expr {min($x, $px) - 0.3}] [expr {$py - 0.3}] [expr {max($x, $px) + 0.3}] [expr {$py + 0.3}]
        riser $net $x [list $py]
    }
}

# long resistors are drawn as snakes of segments no longer than 70 um; each bend extracts as
# 0.39 um more length, which the segments give back
proc res_segments {w l} {
    if {$w > 0.69} {return 1}
    set segments [expr {int(ceil($l / 70.0))}]
    if {$segments % 2 == 0} {incr segments}
    return $segments
}

proc res_cell {w} {
    return [format "res_high_po_%s" [string map {. p} [format "%.2f" $w]]]
}

# one device alone in its own ring, its terminals reaching into the gap around it; returns the
# next x, and leaves the device's outline in last_span
proc single {name x base side {gap 4.0} {rows 0} {split 1}} {
    global dev last_span
    lassign $dev($name) device w l nf nets
    set reach [expr {$gap / 2.0 - 0.5}]
    set x [expr {$x + $gap / 2.0}]
    if {$device eq "res_high_po"} {
        set segments [res_segments $w $l]
        set params [list w $w l [expr {round(($l - ($segments - 1) * 0.39) / $segments * 100.0) / 100.0}]]
        if {$segments > 1} {lappend params nx $segments snake 1}
        set outline [place $name sky130_fd_pr__[res_cell $w] $params $x [expr {$side eq "nfet" ? $base - 500.0 : $base}]]
        if {$side eq "nfet"} {set outline [hang $name $outline $base]}
        wire_ring vss [lindex $outline 0] [lindex $outline 2] [lindex $outline 3] $reach
        wire_res $outline $w $segments $nets $reach
    } else {
        lassign [fingers $name $split] wf total k
        if {$rows == 0} {set rows $k}
        set outlines [stack $name sky130_fd_pr__$device $wf $l [expr {$total / $rows}] $rows $x $base $side]
        set outline [span $outlines]
        wire_ring [lindex $nets 3] [lindex $outline 0] [lindex $outline 2] [lindex $outline 3] $reach
        wire_stack $outlines $wf $l [expr {$total / $rows}] $nets $reach
    }
    set last_span $outline
    return [expr {[lindex $outline 2] + $gap / 2.0}]
}

# a row of parts abutted so that they share guard ring sides; each entry is
# {name instance parts rows split}, the parts of one device having equal fingers
proc abutted {entries x base side} {
    global dev dummy
    set outlines {}
    foreach entry $entries {
        lassign [concat $entry [lrange {- - 1 0 1} [llength $entry] end]] name inst parts rows split
        if {$name eq "dummy"} {
            lassign $dummy device w l nf nets
            set rows 1
        } else {
            lassign $dev($name) device w l nf nets
            lassign [fingers $name $split] w total k
            if {$rows == 0} {set rows $k}
            set nf [expr {$total / $parts / $rows}]
            if {$nf * $parts * $rows != $total} {error "$name: $total fingers do not split into $parts parts of $rows rows"}
        }
        set stacked [stack $inst sky130_fd_pr__$device $w $l $nf $rows $x $base $side]
        if {$name eq "dummy"} {
            tie_dummy $stacked $w
        } else {
            wire_stack $stacked $w $l $nf $nets
        }
        set outlines [concat $outlines $stacked]
        set x [lindex $stacked 0 2]
    }
    return $outlines
}

proc span {outlines} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach o $outlines {
        set x0 [expr {min($x0, [lindex $o 0])}]
        set y0 [expr {min($y0, [lindex $o 1])}]
        set x1 [expr {max($x1, [lindex $o 2])}]
        set y1 [expr {max($y1, [lindex $o 3])}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc well_over {outlines} {
    lassign [span $outlines] x0 y0 x1 y1
    rect nwell [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
}

# width of one part of a device as the generator draws it
proc part_width {name parts {split 1}} {
    global dev
    lassign $dev($name) device w l nf nets
    lassign [fingers $name $split] wf total k
    return [expr {$total / $k / $parts * max($l + 0.29, 0.48) + 1.14}]
}

file delete -force build/layout/hb_opamp.gds
load hb_opamp
snap internal
box values 0 0 0 0

# pfet side, left to right

# second stage load, then the bias diode with xnsrc over it, between the load and the tail
set x 0.0
set x [single xload $x $pfet_base pfet 4.0 4]
set next [single xdiode $x $pfet_base pfet]
set x [expr {max($next, [single xnsrc $x [expr {[lindex $last_span 3] + 3.0}] pfet])}]

# tail and its cascode, one block in a well on vdd
set casc [span [abutted {{xcasc xcasc 1}} $x $pfet_base pfet]]
set tail [span [abutted {{xtail xtail 1}} $x [expr {[lindex $casc 3] + 4.0}] pfet]]
wire_ring vdd [lindex $casc 0] [lindex $casc 2] [lindex $casc 3]
wire_ring vdd [lindex $tail 0] [lindex $tail 2] [lindex $tail 3]
well_over [list $casc $tail]
set x [expr {max([lindex $casc 2], [lindex $tail 2]) + 4.0}]

# input pair, a cross-quad of one-row halves with dummies in its own well on the tail node,
# above the input chopper, and a vss ring round the well
lassign $dev(xsi1) device w l nf nets
lassign $dev(xdi1) device dummy_w l dummy_nf nets
set chopper_top [expr {$pfet_base + $w / $nf + $dummy_w / $dummy_nf + 2 * 1.57 + 3.0}]
set pair_base [expr {$chopper_top + 5.0}]
set pair_left [expr {$x + 2.0}]
set lower [abutted {{dummy xdum1} {xin2b xin2b 1 1} {xin1b xin1b 1 1} {dummy xdum2}} $pair_left $pair_base pfet]
set lower_span [span $lower]
set upper [abutted {{dummy xdum3} {xin1a xin1a 1 1} {xin2a xin2a 1 1} {dummy xdum4}} $pair_left [expr {[lindex $lower_span 3] + 4.0}] pfet]
set upper_span [span $upper]
wire_ring tail [lindex $lower_span 0] [lindex $lower_span 2] [lindex $lower_span 3]
wire_ring tail [lindex $upper_span 0] [lindex $upper_span 2] [lindex $upper_span 3]
well_over [concat $lower $upper]
lassign [span [concat $lower $upper]] px0 py0 px1 py1
set pair_axis [expr {($px0 + $px1) / 2.0}]
tap_ring [expr {$px0 - 1.8}] [expr {$py0 - 1.8}] [expr {$px1 + 1.8}] [expr {$py1 + 1.8}]
set ring_x [pick_slot vss [expr {$px0 - 1.5}] [expr {$px0 + 8.0}] [expr {$strip_y - 1.0}] [expr {$py0 - 1.0}]]
rect via1 [expr {$ring_x - 0.2}] [expr {$py0 - 2.0}] [expr {$ring_x + 0.2}] [expr {$py0 - 1.6}]
rect metal2 [expr {$ring_x - 0.3}] [expr {$py0 - 2.1}] [expr {$ring_x + 0.3}] [expr {$py0 - 1.5}]
riser vss $ring_x [list [expr {$py0 - 1.8}]]

# input chopper below the pair, mirrored about the pair's axis so that inp and inn see the same
# wiring: xsi1 and xsi3 on inp to the left, xsi4 and xsi2 on inn to the right, each switch with
# its gate-node dummy right over it on the same gate node; the group is centred on the
# quarter micron nearest the axis, where the 0.5 um riser grid is symmetric, so that its risers
# mirror too
set x [expr {round($pair_axis * 4.0) / 4.0 - 2.0 * ([part_width xsi1 1] + 4.0)}]
foreach name {xsi1 xsi3 xsi4 xsi2} dummy_name {xdi1 xdi3 xdi4 xdi2} {
    if {$name eq "xsi4"} {set mirrored 1}
    set left $x
    set x [single $name $x $pfet_base pfet]
    single $dummy_name $left [expr {[lindex $last_span 3] + 3.0}] pfet
}
set mirrored 0
set x [expr {$px1 + 6.0}]

# mirror chopper, pfet cascodes in A B B A over the folding cascodes, the loads in A B B A with
# their degeneration resistors over them, and the replica that sets the cascode gate; the mirror
# chopper stands left of the cascodes because the ph1b and ph2b tracks run from it to the input
# chopper's dummies, and beyond the cascodes they would cross the risers of first and mirror
set mirror_left $x
foreach name {xsm1 xsm3 xsm4 xsm2} {set x [single $name $x $pfet_base pfet]}
set cascodes [abutted {{xcp1 xcp1_1 2 4} {xcp2 xcp2_1 2 4} {xcp2 xcp2_2 2 4} {xcp1 xcp1_2 2 4}} [expr {$x + 1.0}] $pfet_base pfet]
set cascode_span [span $cascodes]
wire_ring vdd [lindex $cascode_span 0] [lindex $cascode_span 2] [lindex $cascode_span 3]
set x [expr {[lindex $cascode_span 2] + 3.0}]
set loads [abutted {{xld1 xld1_1 2 1 2} {xld2 xld2_1 2 1 2} {xld2 xld2_2 2 1 2} {xld1 xld1_2 2 1 2}} $x $pfet_base pfet]
set load_span [span $loads]
wire_ring vdd [lindex $load_span 0] [lindex $load_span 2] [lindex $load_span 3]
set x [expr {[lindex $load_span 2] + 2.0}]
set next [single xprep $x $pfet_base pfet]
set x [expr {max($next, [single xlrep $x [expr {[lindex $last_span 3] + 3.0}] pfet])}]
set rx [expr {[lindex $load_span 0] - 1.5}]
set under {}
foreach inst [array names placed] {
    lassign $placed($inst) ox0 oy0 ox1 oy1
    if {$oy0 > 0 && $ox1 > $rx} {lappend under $placed($inst)}
}
set tier [expr {[lindex [span $under] 3] + 4.0}]
rect nwell [expr {$mirror_left - 0.3}] [expr {$pfet_base - 0.3}] [expr {$rx + 1.2}] [expr {[lindex $cascode_span 3] + 0.3}]
rect nwell [expr {$rx + 1.2}] [expr {$pfet_base - 0.3}] [expr {$x - 1.7}] [expr {$tier - 3.5}]
foreach name {xrl1 xrl2 xrlrep} {set rx [single $name $rx $tier pfet]}
set pfet_right [expr {max($x, $rx)}]

# nfet side, left to right

# bias resistors, then the references beside the folding sinks that they mirror into
set x 0.0
foreach name {xrcp xrpc xrcn xrscp xrspc xrsref xrs1 xrs2} {
    set x [single $name $x $nfet_base nfet]
}
set sink_width [expr {2 * [part_width xsink1 2]}]
set sink_left [expr {max($x + [part_width xnref 1] + 6.0, $pair_axis - $sink_width / 2.0)}]
set x [expr {$sink_left - [part_width xnref 1] - 6.0}]
set y $nfet_base
foreach name {xnref xpcsink xcpsink} {
    set next [single $name $x $y nfet]
    set y [expr {[lindex $last_span 1] - 3.0}]
}

# folding sinks, a cross-quad of halves under the input pair
set x $sink_left
set upper [abutted {{xsink1 xsink1_1 2} {xsink2 xsink2_1 2}} $x $nfet_base nfet]
set upper_span [span $upper]
set lower [abutted {{xsink2 xsink2_2 2} {xsink1 xsink1_2 2}} $x [lindex $upper_span 1] nfet]
set sink_span [span [concat $upper $lower]]
wire_ring vss [lindex $upper_span 0] [lindex $upper_span 2] [lindex $upper_span 3]
set x [expr {[lindex $upper_span 2] + 2.0}]

# fold chopper between the sinks and the folding cascodes, then the cascodes in A B B A
foreach name {xsf1 xsf3 xsf4 xsf2} {set x [single $name $x $nfet_base nfet]}
set x [expr {$x + 2.0}]
set folding [abutted {{xcn1 xcn1_1 2 2} {xcn2 xcn2_1 2 2} {xcn2 xcn2_2 2 2} {xcn1 xcn1_2 2 2}} $x $nfet_base nfet]
set folding_span [span $folding]
wire_ring vss [lindex $folding_span 0] [lindex $folding_span 2] [lindex $folding_span 3]
set x [expr {[lindex $folding_span 2] + 2.0}]

# second stage driver and nulling resistor
foreach name {xdrive xrzero} {
    set x [single $name $x $nfet_base nfet]
}

# miller array under the fold path, in rows of equal columns with the short row at the bottom
# right, its plates reached from its right-hand side beside the nulling resistor
lassign $dev(xcc) device w l units nets
set columns 6
set full_rows [expr {$units / $columns}]
set rest [expr {$units % $columns}]
set pitch_x [expr {$w + 3.06}]
set pitch_y [expr {$l + 1.6}]
set last_x [expr {$x - $w / 2.0 - 2.0}]
set first_x [expr {$last_x - ($columns - 1) * $pitch_x}]
set covering {}
foreach inst [array names placed] {
    lassign $placed($inst) ox0 oy0 ox1 oy1
    if {$oy1 < 0 && $ox1 > $first_x - $w / 2.0 - 2.0} {lappend covering $placed($inst)}
}
set array_top [expr {[lindex [span $covering] 1] - 6.0}]
set last_y [expr {$array_top - $l / 2.0 - 0.2}]
place xcc sky130_fd_pr__$device [list w $w l $l nx $columns ny $full_rows] \
    [expr {$last_x - $w / 2.0 - 0.2}] [expr {$last_y - $l / 2.0 - 0.2}]
set block_bottom [expr {$last_y - ($full_rows - 1) * $pitch_y - $l / 2.0 - 0.2}]
set array_bottom $block_bottom
if {$rest > 0} {
    set row_y [expr {$last_y - $full_rows * $pitch_y}]
    place xcc_rest sky130_fd_pr__$device [list w $w l $l nx $rest ny 1] \
        [expr {$last_x - $w / 2.0 - 0.2}] [expr {$row_y - $l / 2.0 - 0.2}]
    set array_bottom [expr {$row_y - $l / 2.0 - 0.2}]
}
set top_stubs {}
set bottom_stubs {}
for {set c 0} {$c < $columns} {incr c} {
    set ux [expr {$first_x + $c * $pitch_x}]
    lappend top_stubs $ux
    lappend bottom_stubs [expr {$ux + $w / 2.0 + 1.4}]
}

# bottom plates: stubs through every row up to a metal4 bar over the array, then to the out track
foreach sx $bottom_stubs {
    rect metal4 [expr {$sx - 0.26}] [expr {$array_bottom + 1.0}] [expr {$sx + 0.26}] [expr {$array_top + 3.0}]
}
rect metal4 [expr {[lindex $bottom_stubs 0] - 0.26}] [expr {$array_top + 2.0}] [expr {[lindex $bottom_stubs end] + 0.26}] [expr {$array_top + 3.0}]
set tap_y [expr {$array_top + 2.5}]
set ox [slot_for out [expr {[lindex $bottom_stubs 0] - 0.3}] [expr {[lindex $bottom_stubs end] + 0.3}] [list $tap_y] 1.6 [lindex $bottom_stubs end]]
square via3 $ox $tap_y 0.3
riser out $ox [list $tap_y] 0

# top plates: stubs through every row down to a metal4 bar under the array, then up its right
# side to the zero track
foreach sx $top_stubs {
    rect metal4 [expr {$sx - 0.26}] [expr {$array_bottom - 3.0}] [expr {$sx + 0.26}] [expr {$array_top - 1.0}]
}
set zx [slot_for zero [expr {[lindex $bottom_stubs end] + 1.5}] [expr {[lindex $bottom_stubs end] + 3.0}] [list $tap_y]]
rect metal4 [lindex $top_stubs 0] [expr {$array_bottom - 3.0}] [expr {$zx + 0.5}] [expr {$array_bottom - 2.0}]
rect metal4 [expr {$zx - 0.5}] [expr {$array_bottom - 3.0}] [expr {$zx + 0.5}] [expr {$tap_y + 0.5}]
square via3 $zx $tap_y 0.3
riser zero $zx [list $tap_y] 0
set nfet_right [expr {$zx + 2.0}]

# jumpers between the two tracks of a net used on both sides; phase lines cross at the input chopper
dict set jumper_centre ph1 $pair_axis
dict set jumper_centre ph2 $pair_axis
foreach net $band_order(pfet) {
    if {![info exists track_y(nfet,$net)] || ![info exists track_y(pfet,$net)]} continue
    set ends [lsort -real [concat $track_ends(nfet,$net) $track_ends(pfet,$net)]]
    set centre [expr {[dict exists $jumper_centre $net] ? [dict get $jumper_centre $net] : ""}]
    set x [pick_slot $net [lindex $ends 0] [lindex $ends end] [expr {$track_y(nfet,$net) - 1.0}] [expr {$track_y(pfet,$net) + 1.0}] $centre]
    rect metal3 [expr {$x - 0.3}] $track_y(nfet,$net) [expr {$x + 0.3}] $track_y(pfet,$net)
    square via2 $x $track_y(nfet,$net) 0.3
    square via2 $x $track_y(pfet,$net) 0.3
    lappend track_ends(nfet,$net) $x
    lappend track_ends(pfet,$net) $x
    lappend verticals [list $x $net $track_y(nfet,$net) $track_y(pfet,$net)]
}

# tracks, and the ports on them
foreach key [lsort [array names track_ends]] {
    lassign [split $key ,] side net
    set ends [lsort -real $track_ends($key)]
    if {[llength $ends] == 0} continue
    set ty $track_y($key)
    rect metal2 [expr {[lindex $ends 0] - 0.3}] [expr {$ty - 0.25}] [expr {[lindex $ends end] + 0.3}] [expr {$ty + 0.25}]
    lappend horizontals [list $ty $net [lindex $ends 0] [lindex $ends end]]
    if {$net in $ports && ($side eq "pfet" || ![info exists track_y(pfet,$net)])} {
        square metal2 [lindex $ends 0] $ty 0.3
        label $net c metal2
        port make
    }
}

# supplies: the straps and the strip run the cell's width, and a metal3 spine at each end joins
# the nfet vss strap, the shields and the strip
set outlines {}
foreach inst [array names placed] {lappend outlines $placed($inst)}
set left [expr {[lindex [span $outlines] 0] - 3.0}]
set right [expr {max($pfet_right, $nfet_right) + 1.0}]
foreach key [array names strap] {
    lassign $strap($key) low high
    rect metal4 [expr {$left - 1.5}] $low [expr {$right + 1.5}] $high
}
rect psd [expr {$left - 0.5}] [expr {$strip_y - 0.3}] [expr {$right + 0.5}] [expr {$strip_y + 0.3}]
rect li [expr {$left - 0.5}] [expr {$strip_y - 0.085}] [expr {$right + 0.5}] [expr {$strip_y + 0.085}]
rect metal1 [expr {$left - 0.5}] [expr {$strip_y - 0.3}] [expr {$right + 0.5}] [expr {$strip_y + 0.3}]
rect metal2 [expr {$left - 1.0}] [expr {$strip_y - 0.5}] [expr {$right + 1.0}] [expr {$strip_y + 0.5}]
for {set sx [expr {$left + 2.0}]} {$sx < $right - 2.0} {set sx [expr {$sx + 10.0}]} {
    rect psc [expr {$sx - 1.0}] [expr {$strip_y - 0.085}] [expr {$sx + 1.0}] [expr {$strip_y + 0.085}]
    rect mcon [expr {$sx - 1.0}] [expr {$strip_y - 0.085}] [expr {$sx + 1.0}] [expr {$strip_y + 0.085}]
    rect via1 [expr {$sx - 1.0}] [expr {$strip_y - 0.2}] [expr {$sx + 1.0}] [expr {$strip_y + 0.2}]
}
lassign $strap(nfet,vss) low high
foreach sx [list $left $right] {
    rect metal3 [expr {$sx - 1.0}] $low [expr {$sx + 1.0}] [expr {$strip_y + 0.5}]
    rect via3 [expr {$sx - 0.8}] [expr {$low + 0.3}] [expr {$sx + 0.8}] [expr {$high - 0.3}]
    rect via2 [expr {$sx - 0.8}] [expr {$strip_y - 0.3}] [expr {$sx + 0.8}] [expr {$strip_y + 0.3}]
    foreach sy $shields {
        rect via2 [expr {$sx - 0.8}] [expr {$sy - 0.3}] [expr {$sx + 0.8}] [expr {$sy + 0.3}]
    }
}
foreach sy $shields {
    rect metal2 [expr {$left - 1.0}] [expr {$sy - 0.25}] [expr {$right + 1.0}] [expr {$sy + 0.25}]
    lappend horizontals [list $sy vss $left $right]
}
lassign $strap(pfet,vdd) low high
rect metal4 [expr {$left - 1.5}] $low [expr {$left - 0.5}] $high
label vdd c metal4
port make
lassign $strap(nfet,vss) low high
rect metal4 [expr {$left - 1.5}] $low [expr {$left - 0.5}] $high
label vss c metal4
port make

# no phase line may cross a high-impedance net; its crossings with the inputs are listed
foreach v $verticals {
    lassign $v vx vnet vy0 vy1
    foreach h $horizontals {
        lassign $h hy hnet hx0 hx1
        if {$vx < $hx0 - 0.3 || $vx > $hx1 + 0.3 || $hy < $vy0 || $hy > $vy1} continue
        if {($vnet in $phases && $hnet in $quiet) || ($hnet in $phases && $vnet in $quiet)} {
            error "$vnet crosses $hnet at $vx $hy"
        }
        if {($vnet in $phases && $hnet in $inputs) || ($hnet in $phases && $vnet in $inputs)} {
            puts "phase crossing: $vnet over $hnet at $vx $hy"
        }
    }
}

# extent and device cover
select top cell
lassign [box values] bx0 by0 bx1 by1
set cell_area [expr {($bx1 - $bx0) * ($by1 - $by0) / 40000.0}]
set device_area 0.0
foreach inst [array names placed] {
    lassign $placed($inst) ox0 oy0 ox1 oy1
    set device_area [expr {$device_area + ($ox1 - $ox0) * ($oy1 - $oy0)}]
}
set unit_area [expr {($w + 3.06) * ($l + 1.6)}]
# each array instance's outline is one unit's
set device_area [expr {$device_area + ($units - [expr {$rest > 0 ? 2 : 1}]) * $unit_area}]
puts [format "cell: %.1f by %.1f um, %.0f um2, devices cover %.1f%%" [expr {($bx1 - $bx0) / 200.0}] \
    [expr {($by1 - $by0) / 200.0}] $cell_area [expr {100.0 * $device_area / $cell_area}]]
file mkdir build/layout
gds write build/layout/hb_opamp.gds
quit -noprompt

# devices, copied from cells/hb_opamp.spice
# mos: name device w l nf {d g s b}, resistor: name device w l 1 {a b}, mim: name device w l units {top bottom}
set devices {
    {xdiode  pfet_01v8_lvt 120   2    3  {ibias ibias vdd vdd}}
    {xnsrc   pfet_01v8_lvt 120   2    3  {vcn ibias vdd vdd}}
    {xrcn    res_high_po   0.69  40   1  {vcn vbn}}
    {xnref   nfet_01v8     24    8    1  {vbn vbn sref vss}}
    {xrsref  res_high_po   0.69  45   1  {sref vss}}
    {xprep   pfet_01v8_lvt 30    2    1  {prep prep vdd vdd}}
    {xrpc    res_high_po   0.69  152  1  {prep vpc}}
    {xpcsink nfet_01v8     6     8    1  {vpc vbn spc vss}}
    {xrspc   res_high_po   0.69  180  1  {spc vss}}
    {xrlrep  res_high_po   0.69  75.6 1  {vdd lrs}}
    {xlrep   pfet_01v8_lvt 3.33  1    1  {lrep lrep lrs vdd}}
    {xrcp    res_high_po   0.69  200  1  {lrep vcp}}
    {xcpsink nfet_01v8     6     8    1  {vcp vbn scp vss}}
    {xrscp   res_high_po   0.69  180  1  {scp vss}}
    {xtail   pfet_01v8_lvt 1680  2    42 {tail ibias vdd vdd}}
    {xcasc   pfet_01v8_lvt 1680  2    42 {common vpc tail vdd}}
    {xin1a   pfet_01v8_lvt 312   2.5  4  {fold1 inp common common}}
    {xin1b   pfet_01v8_lvt 312   2.5  4  {fold1 inp common common}}
    {xin2a   pfet_01v8_lvt 312   2.5  4  {fold2 inn common common}}
    {xin2b   pfet_01v8_lvt 312   2.5  4  {fold2 inn common common}}
    {xsink1  nfet_01v8     211.2 8    6  {fold1 vbn ns1 vss}}
    {xsink2  nfet_01v8     211.2 8    6  {fold2 vbn ns2 vss}}
    {xrs1    res_high_po   5.73  42.4 1  {ns1 vss}}
    {xrs2    res_high_po   5.73  42.4 1  {ns2 vss}}
    {xcn1    nfet_01v8     30    1    1  {first vcn fold1 vss}}
    {xcn2    nfet_01v8     30    1    1  {mirror vcn fold2 vss}}
    {xrl1    res_high_po   2.85  46.8 1  {vdd ls1}}
    {xrl2    res_high_po   2.85  46.8 1  {vdd ls2}}
    {xld1    pfet_01v8_lvt 24    1    1  {lc1 mirror ls1 vdd}}
    {xld2    pfet_01v8_lvt 24    1    1  {lc2 mirror ls2 vdd}}
    {xcp1    pfet_01v8_lvt 320   1    8  {mirror vcp lc1 vdd}}
    {xcp2    pfet_01v8_lvt 320   1    8  {first vcp lc2 vdd}}
    {xdrive  nfet_01v8     16    1    2  {out first vss vss}}
    {xload   pfet_01v8_lvt 960   2    24 {out ibias vdd vdd}}
    {xrzero  res_high_po   1.41  10   1  {first zero}}
    {xcc     cap_mim_m3_1  30    30   10 {zero out}}
}

set ports {inp inn out ibias vdd vss}

# channel tracks from the pfet side down to the nfet side
set track_order {vdd out ibias tail vpc common inp inn lrep lrs prep vcp ls1 ls2 lc1 lc2 vcn vbn
    ns1 ns2 sref spc scp fold1 fold2 mirror first zero vss}

foreach row $devices {
    lassign $row name device w l nf nets
    set dev($name) [list $device $w $l $nf $nets]
}

# pair dummies, one finger of the pair's, every terminal on the common source
lassign $dev(xin1a) device w l nf nets
set dummy [list $device [expr {$w / $nf}] $l 1 {common common common common}]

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
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::$cell $inst {*}$params
    select cell $inst
    set outline {}
    foreach v [instance list abutment] {lappend outline [expr {$v / 200.0}]}
    select clear
    return $outline
}

# drop a placed cell so that its top edge sits at y
proc hang {inst outline y} {
    set dy [expr {[lindex $outline 3] - $y}]
    select cell $inst
    move s [u $dy]
    select clear
    lassign $outline x0 y0 x1 y1
    return [list $x0 [expr {$y0 - $dy}] $x1 [expr {$y1 - $dy}]]
}

# the channel holds two bands of metal2 tracks, one a net on each side that uses it, and every
# riser is metal3 from its device to its own band, so the two rows never cross; a net used on both
# sides gets one jumper between its two tracks
set pfet_row {xdiode xnsrc xprep xlrep xcasc xtail xin1a xin1b xin2a xin2b xrl1 xrl2 xld1 xld2 xcp1 xcp2 xload}
set side_nets(pfet) {common}
set side_nets(nfet) {}
foreach row $devices {
    lassign $row name device w l nf nets
    set side [expr {$name in $pfet_row ? "pfet" : "nfet"}]
    foreach net $nets {
        if {$net ni $side_nets($side)} {lappend side_nets($side) $net}
    }
}
set track_pitch 1.2
set y 1.0
foreach side {nfet pfet} {
    foreach net $track_order {
        if {$net in $side_nets($side)} {
            set track_y($side,$net) $y
            set track_ends($side,$net) {}
            set y [expr {$y + $track_pitch}]
        }
    }
    if {$side eq "nfet"} {set channel_middle [expr {$y - 0.6}]}
}
set channel_top [expr {$y + 0.4}]
set pfet_base [expr {$channel_top + 5.0}]
set nfet_base -5.0
set risers {}

# every riser sits on a 0.5 um grid and keeps 1 um from any other where their spans overlap,
# unless both carry one net
proc pick_slot {net xlo xhi ylo yhi} {
    global risers
    set centre [expr {($xlo + $xhi) / 2.0}]
    set candidates {}
    for {set x [expr {ceil($xlo * 2.0) / 2.0}]} {$x <= $xhi + 1e-6} {set x [expr {$x + 0.5}]} {
        lappend candidates [list $x [expr {abs($x - $centre)}]]
    }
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

proc slot_for {net xlo xhi ys {pad 1.6}} {
    global track_y
    set ty $track_y([band [lindex $ys 0]],$net)
    set all [concat $ys $ty]
    return [pick_slot $net $xlo $xhi [expr {[tcl::mathfunc::min {*}$all] - 1.0}] [expr {[tcl::mathfunc::max {*}$all] + $pad}]]
}

# riser at x from its taps to the net's track
proc riser {net x ys {tap_via 1}} {
    global track_y track_ends
    set key [band [lindex $ys 0]],$net
    set ty $track_y($key)
    set all [concat $ys $ty]
    rect metal3 [expr {$x - 0.3}] [tcl::mathfunc::min {*}$all] [expr {$x + 0.3}] [tcl::mathfunc::max {*}$all]
    if {$tap_via} {foreach y $ys {square via2 $x $y 0.3}}
    square via2 $x $ty 0.3
    lappend track_ends($key) $x
}

# wide fingers are split into rows of parts whose guard rings share a row, to keep every
# diffusion within the 15 um latch-up reach of a tap
proc part_rows {w} {return [expr {int(ceil($w / 27.0))}]}

proc stack {inst cell w l nf x base side} {
    set rows [part_rows $w]
    set width [expr {$w / $rows}]
    set outlines {}
    set y $base
    for {set r 0} {$r < $rows} {incr r} {
        set name [expr {$rows == 1 ? $inst : "${inst}_$r"}]
        # an nfet part is placed well below its place and then raised, since Magic refuses a cell
        # placed exactly over a copy of itself
        set outline [place $name $cell [list w $width l $l nf $nf] $x [expr {$side eq "nfet" ? $y - 500.0 : $y}]]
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

proc part_width {outlines w} {return [expr {$w / [llength $outlines]}]}

# terminals of a stacked mosfet: metal2 straps on source and drain columns, gate contacts
# joined along each part's top, one riser a terminal through every part
proc wire_stack {outlines w l nf nets {reach 0}} {
    lassign $nets drain gate source body
    set w [part_width $outlines $w]
    lassign [lindex $outlines 0] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set pitch [expr {$l + 0.29}]
    set first [expr {$cx - $nf * $pitch / 2.0}]
    set last [expr {$cx + $nf * $pitch / 2.0}]
    set xlo [expr {$x0 - $reach + 0.3}]
    set xhi [expr {$x1 + $reach - 0.3}]

    foreach net [list $source $drain] parity {0 1} side {-1 1} {
        set ys {}
        foreach o $outlines {
            lappend ys [expr {([lindex $o 1] + [lindex $o 3]) / 2.0 + $side * $w / 4.0}]
        }
        set x [slot_for $net $xlo $xhi $ys]
        foreach sy $ys {
            for {set i $parity} {$i <= $nf} {incr i 2} {
                set xc [expr {$first + $i * $pitch}]
                rect via1 [expr {$xc - 0.13}] [expr {$sy - 0.25}] [expr {$xc + 0.13}] [expr {$sy + 0.25}]
            }
            rect metal2 [expr {min($first - 0.33, $x - 0.3)}] [expr {$sy - 0.3}] \
                [expr {max($last + 0.33, $x + 0.3)}] [expr {$sy + 0.3}]
        }
        riser $net $x $ys
    }

    set ys {}
    foreach o $outlines {lappend ys [expr {[lindex $o 3] - 0.51}]}
    set x [slot_for $gate $xlo $xhi $ys]
    set xv [expr {min(max($x, $first + 0.5), $last - 0.5)}]
    foreach gy $ys {
        rect metal1 [expr {$first + 0.165}] [expr {$gy - 0.115}] [expr {$last - 0.165}] [expr {$gy + 0.115}]
        square via1 $xv $gy 0.13
        rect metal1 [expr {$xv - 0.2}] [expr {$gy - 0.13}] [expr {$xv + 0.2}] [expr {$gy + 0.13}]
        rect metal2 [expr {min($x, $xv) - 0.3}] [expr {$gy - 0.3}] [expr {max($x, $xv) + 0.3}] [expr {$gy + 0.3}]
    }
    riser $gate $x $ys
}

# dummy: drain, source and gate of each part joined on metal2 at its middle, one riser to the common source
proc tie_dummy {outlines w l} {
    set w [part_width $outlines $w]
    lassign [lindex $outlines 0] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set pitch [expr {$l + 0.29}]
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
    rect mcon [expr {$x0 + 0.4}] [expr {$ytop - 0.085}] [expr {$x1 - 0.4}] [expr {$ytop + 0.085}]
    rect metal1 [expr {$x0 + 0.34}] [expr {$ytop - 0.145}] [expr {$x1 - 0.34}] [expr {$ytop + 0.55}]
    set x [slot_for $net [expr {$x0 - $reach + 0.3}] [expr {$x1 + $reach - 0.3}] [list [expr {$ytop + 1.2}]]]
    set xv [expr {min(max($x, $x0 + 0.8), $x1 - 0.8)}]
    rect via1 [expr {$xv - 0.2}] [expr {$ytop + 0.05}] [expr {$xv + 0.2}] [expr {$ytop + 0.45}]
    rect metal2 [expr {min($x, $xv) - 0.3}] $ytop [expr {max($x, $xv) + 0.3}] [expr {$ytop + 0.6}]
    rect metal2 [expr {$x - 0.3}] $ytop [expr {$x + 0.3}] [expr {$ytop + 1.5}]
    riser $net $x [list [expr {$ytop + 1.2}]]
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

# one device alone, its terminals reaching into the gap around it
proc single {name x base side {gap 4.0}} {
    global dev
    lassign $dev($name) device w l nf nets
    set reach [expr {$gap / 2.0 - 0.5}]
    set x [expr {$x + $gap / 2.0}]
    if {$device eq "res_high_po"} {
        set segments [res_segments $w $l]
        set params [list w $w l [expr {round(($l - ($segments - 1) * 0.39) / $segments * 100.0) / 100.0}]]
        if {$segments > 1} {lappend params nx $segments snake 1}
        set outline [place $name sky130_fd_pr__[res_cell $w] $params $x [expr {$side eq "nfet" ? $base - 500.0 : $base}]]
        if {$side eq "nfet"} {set outline [hang $name $outline $base]}
        wire_res $outline $w $segments $nets $reach
    } else {
        set outlines [stack $name sky130_fd_pr__$device [expr {$w / $nf}] $l $nf $x $base $side]
        set outline [span $outlines]
        wire_ring [lindex $nets 3] [lindex $outline 0] [lindex $outline 2] [lindex $outline 3] $reach
        wire_stack $outlines [expr {$w / $nf}] $l $nf $nets $reach
    }
    return [expr {[lindex $outline 2] + $gap / 2.0}]
}

# a row of stacks abutted so that they share guard ring sides; each entry is {name instance parts}
proc abutted {entries x base side} {
    global dev dummy
    set outlines {}
    foreach entry $entries {
        lassign $entry name inst parts
        if {$name eq "dummy"} {
            lassign $dummy device w l nf nets
        } else {
            lassign $dev($name) device w l nf nets
            set w [expr {$w / $nf}]
            set nf [expr {$nf / $parts}]
        }
        set stacked [stack $inst sky130_fd_pr__$device $w $l $nf $x $base $side]
        if {$name eq "dummy"} {
            tie_dummy $stacked $w $l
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

file delete -force build/layout/hb_opamp.gds
load hb_opamp
snap internal
box values 0 0 0 0

# pfet side, left to right

# bias pfets
set x 0.0
foreach name {xdiode xnsrc xprep xlrep} {
    set x [single $name $x $pfet_base pfet]
}

# tail and its cascode, one block in a well on vdd
set x [expr {$x + 4.0}]
set casc [span [abutted {{xcasc xcasc 1}} $x $pfet_base pfet]]
set tail [span [abutted {{xtail xtail 1}} $x [expr {[lindex $casc 3] + 4.0}] pfet]]
wire_ring vdd [lindex $casc 0] [lindex $casc 2] [lindex $casc 3]
wire_ring vdd [lindex $tail 0] [lindex $tail 2] [lindex $tail 3]
well_over [list $casc $tail]
set x [expr {max([lindex $casc 2], [lindex $tail 2]) + 6.0}]

# input pair, cross-quad with dummies, in its own well on the common source
set lower [abutted {{dummy xdum1 1} {xin2b xin2b 1} {xin1b xin1b 1} {dummy xdum2 1}} $x $pfet_base pfet]
set lower_span [span $lower]
set upper [abutted {{dummy xdum3 1} {xin1a xin1a 1} {xin2a xin2a 1} {dummy xdum4 1}} $x [expr {[lindex $lower_span 3] + 4.0}] pfet]
set upper_span [span $upper]
wire_ring common [lindex $lower_span 0] [lindex $lower_span 2] [lindex $lower_span 3]
wire_ring common [lindex $upper_span 0] [lindex $upper_span 2] [lindex $upper_span 3]
well_over [concat $lower $upper]
set x [expr {[lindex $upper_span 2] + 6.0}]

# mirror loads: degeneration resistors side by side, loads, then the cascodes in A B B A
set x [single xrl1 $x $pfet_base pfet]
set x [single xrl2 $x $pfet_base pfet]
set x [expr {$x + 2.0}]
set loads_left $x
set x [single xld1 $x $pfet_base pfet]
set x [single xld2 $x $pfet_base pfet]
set cascodes [abutted {{xcp1 xcp1_1 2} {xcp2 xcp2_1 2} {xcp2 xcp2_2 2} {xcp1 xcp1_2 2}} $x $pfet_base pfet]
set cascode_span [span $cascodes]
wire_ring vdd [lindex $cascode_span 0] [lindex $cascode_span 2] [lindex $cascode_span 3]
rect nwell [expr {$loads_left + 1.0}] $pfet_base [expr {[lindex $cascode_span 2] + 0.3}] [expr {[lindex $cascode_span 3] + 0.3}]
set x [expr {[lindex $cascode_span 2] + 6.0}]

# second stage load
set x [single xload $x $pfet_base pfet]

# nfet side, left to right

# bias resistors and sinks
set x 0.0
foreach name {xrcn xrsref xrpc xrspc xrlrep xrcp xrscp xnref xpcsink xcpsink} {
    set x [single $name $x $nfet_base nfet]
}

# folding sinks in A B B A, their degeneration resistors side by side
set x [expr {$x + 4.0}]
set sinks [abutted {{xsink1 xsink1_1 2} {xsink2 xsink2_1 2} {xsink2 xsink2_2 2} {xsink1 xsink1_2 2}} $x $nfet_base nfet]
set sink_span [span $sinks]
wire_ring vss [lindex $sink_span 0] [lindex $sink_span 2] [lindex $sink_span 3]
set x [expr {[lindex $sink_span 2] + 2.0}]
set x [single xrs1 $x $nfet_base nfet]
set x [single xrs2 $x $nfet_base nfet]

# folding cascodes and the second stage driver
foreach name {xcn1 xcn2 xdrive} {
    set x [single $name $x $nfet_base nfet]
}

# miller array beside the second stage driver, nulling resistor between it and the folding cascodes
set x [single xrzero $x $nfet_base nfet]
lassign $dev(xcc) device w l units nets
set ny [expr {$units % 2 == 0 && $units >= 4 ? 2 : 1}]
set nx [expr {$units / $ny}]
set pitch_x [expr {$w + 3.06}]
set pitch_y [expr {$l + 1.6}]
set first_x [expr {$x + 4.0 + $w / 2.0}]
set last_x [expr {$first_x + ($nx - 1) * $pitch_x}]
set array_top [expr {$nfet_base - 5.0}]
set last_y [expr {$array_top - $l / 2.0 - 0.2}]
set array_bottom [expr {$last_y - ($ny - 1) * $pitch_y - $l / 2.0 - 0.2}]

# the generator's outline is its last unit's, and units step w + 3.06 across and l + 1.6 up
place xcc sky130_fd_pr__$device [list w $w l $l nx $nx ny $ny] \
    [expr {$last_x - $w / 2.0 - 0.2}] [expr {$last_y - $l / 2.0 - 0.2}]
set top_stubs {}
set bottom_stubs {}
for {set c 0} {$c < $nx} {incr c} {
    set ux [expr {$first_x + $c * $pitch_x}]
    lappend top_stubs $ux
    lappend bottom_stubs [expr {$ux + $w / 2.0 + 1.4}]
}

# bottom plates: stubs up to a metal4 bar over the array, then to the out track; the stubs reach
# into the array, because a single row of units has no stubs of its own
foreach sx $bottom_stubs {
    rect metal4 [expr {$sx - 0.26}] [expr {$array_top - 1.0}] [expr {$sx + 0.26}] [expr {$array_top + 3.0}]
}
rect metal4 [expr {[lindex $bottom_stubs 0] - 0.26}] [expr {$array_top + 2.0}] [expr {[lindex $bottom_stubs end] + 0.26}] [expr {$array_top + 3.0}]
set tap_y [expr {$array_top + 2.5}]
set ox [slot_for out [expr {[lindex $bottom_stubs 0] - 0.3}] [expr {[lindex $bottom_stubs end] + 0.3}] [list $tap_y]]
square via3 $ox $tap_y 0.3
riser out $ox [list $tap_y] 0

# top plates: stubs down to a metal4 bar under the array, then up its left side to the zero track
foreach sx $top_stubs {
    rect metal4 [expr {$sx - 0.26}] [expr {$array_bottom - 3.0}] [expr {$sx + 0.26}] [expr {$array_bottom + 1.0}]
}
set zx [slot_for zero [expr {$first_x - $w / 2.0 - 3.5}] [expr {$first_x - $w / 2.0 - 2.0}] [list $tap_y]]
rect metal4 [expr {$zx - 0.5}] [expr {$array_bottom - 3.0}] [expr {[lindex $top_stubs end] + 0.26}] [expr {$array_bottom - 2.0}]
rect metal4 [expr {$zx - 0.5}] [expr {$array_bottom - 3.0}] [expr {$zx + 0.5}] [expr {$tap_y + 0.5}]
square via3 $zx $tap_y 0.3
riser zero $zx [list $tap_y] 0

# jumpers between the two tracks of a net used on both sides, near the middle of its span
foreach net $track_order {
    if {![info exists track_y(nfet,$net)] || ![info exists track_y(pfet,$net)]} continue
    set ends [lsort -real [concat $track_ends(nfet,$net) $track_ends(pfet,$net)]]
    set x [pick_slot $net [lindex $ends 0] [lindex $ends end] [expr {$track_y(nfet,$net) - 1.0}] [expr {$track_y(pfet,$net) + 1.0}]]
    rect metal3 [expr {$x - 0.3}] $track_y(nfet,$net) [expr {$x + 0.3}] $track_y(pfet,$net)
    square via2 $x $track_y(nfet,$net) 0.3
    square via2 $x $track_y(pfet,$net) 0.3
    lappend track_ends(nfet,$net) $x
    lappend track_ends(pfet,$net) $x
}

# tracks, and the ports on them
foreach key [array names track_ends] {
    lassign [split $key ,] side net
    set ends [lsort -real $track_ends($key)]
    if {[llength $ends] == 0} continue
    set ty $track_y($key)
    rect metal2 [expr {[lindex $ends 0] - 0.3}] [expr {$ty - 0.3}] [expr {[lindex $ends end] + 0.3}] [expr {$ty + 0.3}]
    if {$net in $ports && ($side eq "pfet" || ![info exists track_y(pfet,$net)])} {
        set lx [lindex $ends 0]
        rect metal2 [expr {$lx - 0.3}] [expr {$ty - 0.3}] [expr {$lx + 0.3}] [expr {$ty + 0.3}]
        label $net c metal2
        port make
    }
}

select top cell
file mkdir build/layout
gds write build/layout/hb_opamp.gds
quit -noprompt

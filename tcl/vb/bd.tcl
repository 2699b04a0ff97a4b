# vb::bd -- bulk-driven cells (issue 11): the logic input drives the body.
#
# Each input (and each internal net that drives a body, e.g. XOR2's inverted inputs) owns
# one island: a deep nwell, its nwell (ring and a band above) and the isolated p-well
# inside it.  Every nfet whose body is that net sits in the p-well, every pfet in the
# nwell band, and a p-tap and an n-tap on one li1 strip tie both wells (and the deep nwell)
# to the net.  So the wells of an island are one node: the p-well / nwell junction is
# never biased, the deep nwell / substrate junction is reverse-biased (net >= VGND), and
# the only forward-biased junctions are the source/drain diodes, |V| <= VDD = 0.4 V.
# Gates are held at bias pins: every nfet gate on VGN, every pfet gate on VGP (stated
# operating point VGN = VPWR, VGP = VGND; the pins let a user trim a skewed die).
#
# The macro is not a row cell: 3 rows tall (12.24), VGND met1 rail at the bottom edge,
# VPWR at the top, on the 0.46 site grid.  Every deep nwell keeps half the deep-nwell
# spacing (dnwell.3 6.30 / 2) + margin from each cell edge, so any two bd cells may abut
# (or be mirrored) on any side.  Wiring: every nfet terminal drops on met1 to a met2
# bus below the islands (VGND: the rail), every pfet terminal rises to a met2 bus above
# (VPWR: the rail); a net with both (Y, internal inputs) has a met1 link between its two
# buses right of the last island.  All numbers in um, cell origin lower-left.
namespace eval vb {
    variable BD
    ::array set BD {
        rows        3
        edge        3.17
        dnw_sp      6.30
        dnw_in      1.03
        dnw_out     0.40
        ndiff_nw    0.36
        pdiff_nw    0.20
        tap_nw      0.15
        tap_diff    0.29
        tap_x       0.15
        tap_w       0.17
        gate_dy     0.35
        gcon_dx     0.65
        bus_w       0.26
        bus_pitch   0.50
        bus_y0      0.75
        link_dx     0.90
        sub_x       0.69
    }
    # edge       deep nwell to the cell edge: 6.30 / 2 + margin
    # ndiff_nw   ndiff to nwell (diff/tap.9 0.34) + margin; pdiff_nw nwell over pdiff
    #            (0.18) + margin; tap_nw p-tap to nwell (0.13) + margin
    # tap_diff   tap to diffusion (0.27) + margin
    # gate_dy    gate-contact centre beyond the diffusion edge (licon to diff 0.19 + cut)
    # gcon_dx    gate contact centre beyond the outer column
    # bus_*      met2 buses, 0.26 wide (via1 pad), first one bus_y0 from the rail
    # sub_x      substrate tap (its rail mcon) on a site centre, where a row cell
    #            abutting the rail (vb::array's decoder row) has its own rail mcons
    variable bdc
}

# A via1 (0.26 pad) at (x, y) with met1 and met2 over it.
proc vb::bd_via {x y} {
    set h 0.13
    vb::rect via1 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    vb::rect metal2 [expr {$x-$h-0.1}] [expr {$y-$h}] [expr {$x+$h+0.1}] [expr {$y+$h}]
    vb::rect metal1 [expr {$x-$h}] [expr {$y-$h-0.1}] [expr {$x+$h}] [expr {$y+$h+0.1}]
}

# Start a bd cell: its sites, its islands.  islands: a list of
#   {net {nfets} {pfets} riser}
# nfets / pfets: devices left to right, each {type w nf l {col0 col1 ...}} with the net
# of every source/drain column (nf + 1 of them).  riser 1: the island's tap strip also
# rises to the net's upper bus (an internal net); 0: the tap strip carries the pin.
# lower / upper: the met2 buses, nets bottom-up / top-down.  links: nets with both.
# Returns nothing; vb::bd_draw does the work inside vb::bd_cell.
proc vb::bd_cell {name islands lower upper {after {}}} {
    variable T
    variable BD
    variable builddir
    variable cur
    variable width
    set top [vb::fullname $name]
    if {[lsearch [cellname list allcells] $top] >= 0} { cellname delete $top }
    cellname create $top
    load $top
    set cur $top
    set H [expr {$BD(rows) * $T(height)}]
    # --- plan every island (widths) before drawing
    set plans {}
    set x [expr {$BD(edge)}]
    foreach isl $islands {
        lassign $isl net nf pf riser
        set p [vb::bd_plan $nf $pf]
        lappend plans [list $x $p]
        set x [expr {$x + [dict get $p wd] + $BD(dnw_sp) + 0.02}]
    }
    set xr [expr {$x - $BD(dnw_sp) - 0.02}]
    set links {}
    foreach n $lower { if {$n in $upper} { lappend links $n } }
    set xl [expr {$xr + $BD(link_dx)}]
    set xend [expr {max($xr + $BD(edge), $xl + [llength $links] * $BD(bus_pitch) + 0.8)}]
    set sites [expr {int(ceil($xend / $T(site) - 1e-6))}]
    set W [expr {$sites * $T(site)}]
    set width $W
    # --- rails, substrate taps
    set hr [expr {$T(rail_m1_w) / 2.0}]
    vb::m1 0 [expr {-$hr}] $W $hr
    vb::m1 0 [expr {$H - $hr}] $W [expr {$H + $hr}]
    foreach sx [list $BD(sub_x) [expr {$W - $BD(sub_x)}]] {
        vb::rect psubdiff [expr {$sx-0.085}] 0.35 [expr {$sx+0.085}] 1.10
        vb::rect psubdiffcont [expr {$sx-0.085}] 0.47 [expr {$sx+0.085}] 0.98
        vb::li [expr {$sx-0.085}] -0.085 [expr {$sx+0.085}] 1.06
        vb::mcon $sx 0 1 h
    }
    # --- buses: y per net
    ::array set bus {}
    set k 0
    foreach n $lower { set bus(lo,$n) [expr {$BD(bus_y0) + $k * $BD(bus_pitch)}]; incr k }
    set k 0
    foreach n $upper { set bus(hi,$n) [expr {$H - $BD(bus_y0) - $k * $BD(bus_pitch)}]; incr k }
    variable bdvias
    ::array unset bdvias
    variable bdhints {}
    ::array set bdvias {}
    # --- islands
    set Hd [dict get [lindex [lindex $plans 0] 1] hd]
    foreach pl $plans { set Hd [expr {max($Hd, [dict get [lindex $pl 1] hd])}] }
    set yd [vb::snap [expr {($H - $Hd) / 2.0}]]
    if {$yd < $BD(edge) - 1e-6} { vb::fail "vb::bd_cell $name: islands $Hd tall do not fit $BD(rows) rows" }
    set pins {}
    foreach isl $islands pl $plans {
        lassign $isl net nf pf riser
        lassign $pl xd p
        lappend pins {*}[vb::bd_island $xd $yd $Hd $p $net $nf $pf $riser [::array get bus] $H]
    }
    # --- buses and links (met2 from the first to the last via on it)
    set k 0
    foreach n $links {
        set x [expr {$xl + $k * $BD(bus_pitch)}]
        vb::bd_via $x $bus(lo,$n); vb::bd_via $x $bus(hi,$n)
        vb::m1 [expr {$x-0.13}] [expr {$bus(lo,$n)-0.13}] [expr {$x+0.13}] [expr {$bus(hi,$n)+0.13}]
        lappend bdvias(lo,$n) $x; lappend bdvias(hi,$n) $x
        incr k
    }
    foreach key [::array names bdvias] {
        lassign [split $key ,] side n
        set xs [lsort -real $bdvias($key)]
        set y $bus($side,$n)
        vb::rect metal2 [expr {[lindex $xs 0]-0.23}] [expr {$y-0.13}] [expr {[lindex $xs end]+0.23}] [expr {$y+0.13}]
    }
    foreach side {lo hi} {
        foreach n [expr {$side eq "lo" ? $lower : $upper}] {
            if {![info exists bdvias($side,$n)]} { vb::fail "vb::bd_cell $name: bus $n ($side) has no via" }
        }
    }
    # --- pins: rails, tap strips (inputs), bias and output on their buses
    vb::pin VGND metal1 0 [expr {-$hr}] $W $hr inout ground
    vb::pin VPWR metal1 0 [expr {$H - $hr}] $W [expr {$H + $hr}] inout power
    foreach pin $pins { vb::pin {*}$pin }
    foreach {n side} {VGN lo VGP hi Y lo} {
        if {[info exists bus($side,$n)]} {
            set x [lindex [lsort -real $bdvias($side,$n)] 0]
            set y $bus($side,$n)
            vb::pin $n metal2 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] \
                [expr {$n eq "Y" ? "output" : "inout"}] [expr {$n eq "Y" ? "signal" : "power"}]
        }
    }
    if {$after ne ""} { uplevel 1 $after }
    variable after_body
    if {[info exists after_body] && $after_body ne ""} { uplevel #0 $after_body }
    property FIXED_BBOX {*}[lmap v [list 0 0 $W $H] {vb::iu $v}]
    property LEFclass BLOCK
    ::array set hint {NSDM {} PSDM {}}
    foreach hb $bdhints {
        lassign $hb layer x1 y1 x2 y2
        foreach v [list $x1 $y1 $x2 $y2] { lappend hint($layer) [vb::iu $v] }
    }
    foreach layer {NSDM PSDM} { property MASKHINTS_$layer {*}$hint($layer) }
    vb::write $top
    variable bdc
    set bdc [dict create name $name width $W height $H yd $yd hd $Hd]
    return $top
}

# Sizes of one island from its devices: hole (p-well) and band, relative to the deep
# nwell's lower-left corner.  Returns a dict: wd hd yp ndx pdx (first-gate x of each
# device), nh ph (handles, unplaced).
proc vb::bd_plan {nfets pfets} {
    variable BD
    set x0 [expr {$BD(dnw_in) + $BD(tap_x) + $BD(tap_w) + $BD(tap_diff)}]
    set nh {}; set ndx {}; set x $x0; set wn 0
    foreach d $nfets {
        lassign $d type w nf l nets
        if {[llength $nets] != $nf + 1} { vb::fail "vb::bd_plan: $type needs [expr {$nf+1}] column nets, got '$nets'" }
        set h [vb::fet $type -w $w -l $l -nf $nf]
        lassign [dict get $h diff] a - b -
        set off [expr {[vb::cx [lindex [dict get $h gates] 0]] - $a}]
        lappend ndx [expr {$x + $off}]; lappend nh $h
        set x [expr {$x + ($b - $a) + $BD(tap_diff)}]
        set wn [expr {max($wn, $w)}]
    }
    set nright [expr {$x - $BD(tap_diff)}]
    set ph {}; set pdx {}; set x $x0; set wp 0
    foreach d $pfets {
        lassign $d type w nf l nets
        if {[llength $nets] != $nf + 1} { vb::fail "vb::bd_plan: $type needs [expr {$nf+1}] column nets, got '$nets'" }
        set h [vb::fet $type -w $w -l $l -nf $nf]
        lassign [dict get $h diff] a - b -
        set off [expr {[vb::cx [lindex [dict get $h gates] 0]] - $a}]
        lappend pdx [expr {$x + $off}]; lappend ph $h
        set x [expr {$x + ($b - $a) + $BD(tap_diff)}]
        set wp [expr {max($wp, $w)}]
    }
    set pright [expr {$x - $BD(tap_diff) + $BD(gcon_dx) + 0.40}]
    set hole_r [expr {$nright + $BD(ndiff_nw)}]
    set wd [vb::snap [expr {max($hole_r + $BD(dnw_in), $pright, 3.0 + 0.02)}]]
    set nbot [expr {$BD(dnw_in) + $BD(ndiff_nw)}]
    set yp [expr {$nbot + $wn + $BD(ndiff_nw)}]
    set pbot [expr {$yp + $BD(pdiff_nw)}]
    # the n-tap sits above the pfets (its nsdm clear of theirs), inside the deep nwell
    set nt1 [expr {$pbot + $wp + 0.25}]
    set hd [vb::snap [expr {max($yp + $BD(dnw_in), $nt1 + 0.75 + 0.02, 3.02)}]]
    return [dict create wd $wd hd $hd yp $yp nbot $nbot pbot $pbot nt1 $nt1 hole_r $hole_r \
                ndx $ndx pdx $pdx nh $nh ph $ph]
}

# A source/drain column of placed handle h to its net: mcons in the diffusion, met1 to
# the net's bus (a via there) or to the rail.  dir: down (nfet) or up (pfet).
proc vb::bd_col {h i net dir busv H} {
    variable bdvias
    ::array set bus $busv
    lassign [vb::sdbox $h $i] x1 y1 x2 y2
    vb::li $x1 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set n [expr {($y2 - $y1) >= 0.53 ? 2 : 1}]
    vb::mcon $x $yc $n v
    set side [expr {$dir eq "down" ? "lo" : "hi"}]
    if {$net eq "VGND" && $dir eq "down"} {
        set yb 0
    } elseif {$net eq "VPWR" && $dir eq "up"} {
        set yb $H
    } else {
        if {![info exists bus($side,$net)]} { vb::fail "vb::bd_col: no [expr {$dir eq "down" ? "lower" : "upper"}] bus for net $net" }
        set yb $bus($side,$net)
        vb::bd_via $x $yb
        lappend bdvias($side,$net) $x
    }
    vb::m1 [expr {$x-0.13}] [expr {min($yb,$yc)-0.13}] [expr {$x+0.13}] [expr {max($yb,$yc)+0.13}]
}

# Draw one island at deep-nwell corner (xd, yd), height Hd.  Returns its pins.
proc vb::bd_island {xd yd Hd p net nfets pfets riser busv H} {
    variable BD
    variable bdvias
    ::array set bus $busv
    set wd [dict get $p wd]
    set din $BD(dnw_in); set dout $BD(dnw_out)
    # wells: deep nwell, nwell over it (0.40 outside), the p-well hole
    vb::rect dnwell $xd $yd [expr {$xd+$wd}] [expr {$yd+$Hd}]
    vb::rect nwell [expr {$xd-$dout}] [expr {$yd-$dout}] [expr {$xd+$wd+$dout}] [expr {$yd+$Hd+$dout}]
    set hx1 [expr {$xd+$din}]; set hx2 [expr {$xd+$wd-$din}]
    set hy1 [expr {$yd+$din}]; set hy2 [expr {$yd+[dict get $p yp]}]
    vb::erase_rect nwell $hx1 $hy1 $hx2 $hy2
    vb::rect pwell $hx1 $hy1 $hx2 $hy2
    # the tap strip: p-tap in the hole, n-tap in the band, one li1 strip over both
    set tx1 [expr {$hx1 + $BD(tap_x)}]; set tx2 [expr {$tx1 + $BD(tap_w)}]
    set pt1 [expr {$yd + [dict get $p nbot]}]; set pt2 [expr {$hy2 - $BD(tap_nw)}]
    vb::rect psubdiff $tx1 $pt1 $tx2 $pt2
    vb::rect psubdiffcont $tx1 [expr {$pt1+0.12}] $tx2 [expr {$pt2-0.12}]
    set nt1 [expr {$yd + [dict get $p nt1]}]; set nt2 [expr {$nt1 + 0.75}]
    vb::rect nsubdiff $tx1 $nt1 $tx2 $nt2
    vb::rect nsubdiffcont $tx1 [expr {$nt1+0.12}] $tx2 [expr {$nt2-0.12}]
    vb::li $tx1 [expr {$pt1+0.04}] $tx2 [expr {$nt2-0.04}]
    set tx [expr {($tx1+$tx2)/2.0}]
    set pins {}
    if {$riser} {
        set yt [expr {$nt2 - 0.375}]
        vb::mcon $tx $yt 2 v
        set yb $bus(hi,$net)
        vb::bd_via $tx $yb
        lappend bdvias(hi,$net) $tx
        vb::m1 [expr {$tx-0.13}] [expr {$yt-0.3}] [expr {$tx+0.13}] [expr {$yb+0.13}]
    } else {
        lappend pins [list $net li $tx1 [expr {$pt1+0.08}] $tx2 [expr {$pt1+0.25}] input signal]
    }
    # nfets: diffusion bottom at nbot; gates down to one poly strap, contact left
    set nplaced {}
    foreach d $nfets h [dict get $p nh] x [dict get $p ndx] {
        lappend nplaced [list [vb::place $h -x [expr {$xd+$x}] -y [expr {$yd+[dict get $p nbot]}]] [lindex $d 4]]
    }
    set ygn [expr {$yd + [dict get $p nbot] - $BD(gate_dy)}]
    set first [lindex $nplaced 0 0]
    set xgn [expr {[vb::sdx $first 0] - $BD(gcon_dx)}]
    foreach np $nplaced {
        lassign $np h nets
        set fl {}; for {set i 0} {$i < [dict get $h nf]} {incr i} { lappend fl $i }
        vb::gatepc $h $fl $xgn $ygn 2 h
        set i 0
        foreach n $nets { vb::bd_col $h $i $n down [::array get bus] $H; incr i }
    }
    vb::mcon $xgn $ygn 2 h
    vb::bd_via $xgn $bus(lo,VGN)
    lappend bdvias(lo,VGN) $xgn
    vb::m1 [expr {$xgn-0.13}] [expr {$bus(lo,VGN)-0.13}] [expr {$xgn+0.13}] [expr {$ygn+0.115}]
    # pfets: diffusion bottom at pbot; gates up to one poly strap, contact right
    set pplaced {}
    foreach d $pfets h [dict get $p ph] x [dict get $p pdx] {
        lappend pplaced [list [vb::place $h -x [expr {$xd+$x}] -y [expr {$yd+[dict get $p pbot]}]] [lindex $d 4]]
    }
    set ptop 0
    foreach pp $pplaced { set ptop [expr {max($ptop, [lindex [dict get [lindex $pp 0] diff] 3])}] }
    set ygp [expr {$ptop + $BD(gate_dy)}]
    set last [lindex $pplaced end 0]
    set xgp [expr {[vb::sdx $last end] + $BD(gcon_dx)}]
    foreach pp $pplaced {
        lassign $pp h nets
        set fl {}; for {set i 0} {$i < [dict get $h nf]} {incr i} { lappend fl $i }
        vb::gatepc $h $fl $xgp $ygp 2 h
        set i 0
        foreach n $nets { vb::bd_col $h $i $n up [::array get bus] $H; incr i }
    }
    vb::mcon $xgp $ygp 2 h
    vb::bd_via $xgp $bus(hi,VGP)
    lappend bdvias(hi,VGP) $xgp
    vb::m1 [expr {$xgp-0.13}] [expr {$ygp-0.115}] [expr {$xgp+0.13}] [expr {$bus(hi,VGP)+0.13}]
    # implants in clean blocks (the generated ones leave slivers < 0.38 where the taps
    # meet the devices): p-tap psdm and n-tap nsdm in the tap column, split halfway
    # between the taps; nsdm over the nfets to the hole edge, psdm over the pfets
    variable bdhints
    set e 0.125
    set ys [expr {$hy2 + 0.05}]
    set pr [expr {$xd + $wd - $din}]
    foreach pp $pplaced { set pr [expr {max($pr, [lindex [dict get [lindex $pp 0] diff] 2] + $e)}] }
    lappend bdhints [list PSDM [expr {$tx1-$e}] [expr {$pt1-$e}] [expr {$tx2+$e}] $ys] \
                    [list PSDM [expr {$tx1-$e}] $ys $pr [expr {$ptop+$e}]] \
                    [list NSDM [expr {$tx1-$e}] [expr {$ptop+$e}] [expr {$tx2+$e}] [expr {$nt2+$e}]] \
                    [list NSDM [expr {$tx2+$e}] [expr {$pt1-$e}] $hx2 $ys]
    # the generated pfets bring their own nwell, which reaches into the hole: clip it
    vb::erase_rect nwell $hx1 $hy1 $hx2 $hy2
    vb::rect pwell $hx1 $hy1 $hx2 $hy2
    return $pins
}

# vb::macro -- test-structure macros (vb::ring, vb::chain, vb::array) built from the
# library's own built cells (instances of $builddir/mag/vb__<cell>.mag).
#
# A macro is a stack of rows, even rows mirrored in y, so row pairs share a VGND rail
# (rows 0-1 are the same pair as a body-bias island, docs/bias.md) and pairs share VPWR.
# vb::ring and vb::chain use two rows, vb::array one decoder row and one row per array row.  Cells are placed left to right in
# segments; a tap column (`tap`, or `tapbias` in a biased macro) stands before, between
# and after the segments, at the same x in both rows, so no nfet is more than 12.5 um
# from a well tap (segment <= 25 um; LU.2 / LU.2.1 allow 15).  Rows are padded with
# fill cells to equal segment widths.  A cell n rows tall (a bulk-driven cell, with its
# own taps) is listed in its lowest row, mirrored as that row is, with blanks (no cell)
# of its width in the rows it covers.
#   plain macro    tap columns tie the wells to VPWR/VGND; bodies are the rails
#   biased macro   (-vbn/-vbp) the pair is an island: biasend at both ends, tapbias
#                  columns (their met2 straps carry VNB/VPB through both rows), one deep
#                  nwell over both rows.  Unlike the cell islands of docs/bias.md the deep
#                  nwell reaches 3.82 from the VGND axis (past the plain cells' pfet
#                  diffusion, which ends at 3.78: dnwell.5), and the ring nwell is
#                  extended 0.16 past the outer VPWR rails (nwell.5a: 0.40 outside the
#                  deep-nwell edge, + 0.02).  That is possible only because nothing sits
#                  above or below the macro; it lets every plain row cell be biased.
#
# Wiring: each pin is reached by an mcon (li1 pins) and a met1 pad; a net in one row
# runs on met1 (horizontal on a track, vertical jogs at the pins), a net between the
# rows or to a macro pin on a vertical met2 line.  The router tries tracks in order and
# keeps met1/met2 0.16 (kit 0.14 + the project's 0.02 margin) from every shape it does
# not touch (of its own net too: no notches), including the cells' own met1 (connected pieces touching a pin's pad are
# that pin's net); a net with no legal track stops the build with an error.
#
# Connectivity is written twice: the layout, and a reference netlist (.ref.spice) made
# from the same connection list and the cells' schematics netlists/*.spice port
# order, never from the layout.  LVS compares the flat extraction with it.

namespace eval vb::mac {
    variable S 0.16   ;# spacing kept by routes (met1, met2): kit 0.14 + margin 0.02
    variable S3 0.32  ;# met3 (vb::array's trunks): kit 0.30 + margin 0.02
    variable outdir ""  ;# where macros go (default $builddir/struct)
    # damage (tests/cases/structdamage): {drop NET} leaves NET unwired (the reference
    # keeps it); {bump INST PIN} paints a met1 square 0.08 below that pin's pad;
    # vb::array also takes {swap NET1 NET2} (two address literals, see array.tcl)
    variable damage {}
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Everything about the macro being built lives in vb::mac::M (reset by vb::mac::begin).
proc vb::mac::begin {name biased vnb vpb} {
    variable M
    variable CI
    ::array unset M
    set M(name) $name
    set M(biased) $biased
    set M(vnb) $vnb
    set M(vpb) $vpb
    set M(insts) {}
    set M(vias) {}
    set M(obs) {}
    set M(alias) {}
    set M(conns) {}
    set M(pins) {}
    set M(edgepins) {}
    set M(nid) 0
    set M(paint) {}
    set M(ref) {}
    set M(netnames) {}
    set M(gpads) {}
    set M(nrows) 2
}

proc vb::mac::magdir {} { return [file normalize [file join $::vb::builddir mag]] }

# Width, signal pins and met1 pieces (with connected-component ids) of a built cell.
proc vb::mac::cellinfo {cell} {
    variable CI
    if {[info exists CI($cell)]} { return $CI($cell) }
    set f [file join [magdir] vb__$cell.mag]
    if {![file exists $f]} { vb::fail "cell '$cell' is not built ($f): run make cells first" }
    set fh [open $f]; set t [read $fh]; close $fh
    regexp {magscale (\d+) (\d+)} $t -> ma mb
    set u [expr {0.01 * $ma / double($mb)}]
    if {![regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t -> bx1 by1 bx2 by2]} { vb::fail "vb__$cell has no FIXED_BBOX" }
    set pins {}
    foreach {- lay x1 y1 x2 y2 txt} [regexp -all -inline -line {^[rf]label (\S+) (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $t] {
        if {$lay in {locali viali metal1 metal2} && $txt ni {VGND VPWR}} {
            dict set pins $txt [list $lay [expr {$x1*$u}] [expr {$y1*$u}] [expr {$x2*$u}] [expr {$y2*$u}]]
        }
    }
    # metal1 (and the met1 of viali contacts) and metal2 rectangles, rails excluded
    set hc [expr {($by2 - $by1) * $u}]
    set m1 {}; set m2 {}; set vi {}
    set layer ""
    foreach line [split $t \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set r [list [expr {$x1*$u}] [expr {$y1*$u}] [expr {$x2*$u}] [expr {$y2*$u}]]
            if {$layer in {metal1 viali via1}} {
                # the rails (met1 around y 0 and the cell's top) are left out
                if {[lindex $r 3] <= 0.30 || [lindex $r 1] >= $hc - 0.30} continue
                lappend m1 $r
            }
            if {$layer in {metal2 via1}} { lappend m2 $r }
            if {$layer eq "viali"} { lappend vi $r }
        }
    }
    # connected components of the met1 pieces (touching or overlapping)
    set n [llength $m1]
    for {set i 0} {$i < $n} {incr i} { set comp($i) $i }
    proc ::vb::mac::_find {arr i} { upvar 1 $arr c; while {$c($i) != $i} { set i $c($i) }; return $i }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            if {[gap [lindex $m1 $i] [lindex $m1 $j]] <= 0} {
                set a [_find comp $i]; set b [_find comp $j]
                if {$a != $b} { set comp($a) $b }
            }
        }
    }
    set m1c {}
    for {set i 0} {$i < $n} {incr i} { lappend m1c [list [_find comp $i] {*}[lindex $m1 $i]] }
    # rows: 1 for a row cell, 3 for a bulk-driven cell (a macro of its own)
    set CI($cell) [list [expr {($bx2 - $bx1) * $u}] $pins $m1c $m2 $vi [expr {int(round($hc / $::vb::T(height)))}]]
    return $CI($cell)
}

# Edge-to-edge distance of two rectangles (<= 0: touching or overlapping).
proc vb::mac::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set gx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set gy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    if {$gx < 0 && $gy < 0} { return [expr {max($gx, $gy)}] }
    return [expr {max($gx, $gy)}]
}

# Row k's y origin and orientation: an odd row as drawn from y kH (VGND below), an even
# row mirrored with its VGND rail at y (k+1)H.
proc vb::mac::rowy {row {n 1}} {
    set H $::vb::T(height)
    return [expr {$row % 2 ? $row * $H : ($row + $n) * $H}]
}
proc vb::mac::rowsign {row} { return [expr {$row % 2 ? 1 : -1}] }

# Cell coordinates -> macro coordinates (row k: see rowy; a cell n rows tall spans rows
# k .. k+n-1, mirrored as row k is).  flip: mirrored in x.
proc vb::mac::xf {inst x y} {
    variable M
    lassign [dict get $M(insts) $inst] cell row x0 w flip
    set X [expr {$flip ? $x0 + $w - $x : $x0 + $x}]
    set Y [expr {[rowy $row [lindex [cellinfo $cell] 5]] + [rowsign $row] * $y}]
    return [list $X $Y]
}
proc vb::mac::xfbox {inst box} {
    lassign $box x1 y1 x2 y2
    lassign [xf $inst $x1 $y1] a b
    lassign [xf $inst $x2 $y2] c d
    return [list [expr {min($a,$c)}] [expr {min($b,$d)}] [expr {max($a,$c)}] [expr {max($b,$d)}]]
}

# Place cell as instance inst in row (0 lower, 1 upper) at x; flip mirrors it in x.
proc vb::mac::place {inst cell row x flip} {
    variable M
    lassign [cellinfo $cell] w pins m1c m2 vi n
    dict set M(insts) $inst [list $cell $row $x $w $flip]
    foreach r $vi { lappend M(vias) [xfbox $inst $r] }
    set ox [expr {$flip ? $x + $w : $x}]
    if {$row % 2} { set orient [expr {$flip ? "h" : "0"}] } else { set orient [expr {$flip ? "180" : "v"}] }
    select clear
    if {$orient eq "0"} {
        getcell vb__$cell child 0 0 parent [vb::iu $ox] [vb::iu [rowy $row $n]]
    } else {
        getcell vb__$cell $orient child 0 0 parent [vb::iu $ox] [vb::iu [rowy $row $n]]
    }
    identify $inst
    select clear
    foreach r $m1c {
        lappend M(obs) [list m1 {*}[xfbox $inst [lrange $r 1 4]] "cell:$inst:[lindex $r 0]"]
    }
    foreach r $m2 {
        lappend M(obs) [list m2 {*}[xfbox $inst $r] "cell:$inst:m2"]
    }
    return $w
}

proc vb::mac::netof {tag} {
    variable M
    if {[dict exists $M(alias) $tag]} { return [dict get $M(alias) $tag] }
    return $tag
}

# Would shape {layer x1 y1 x2 y2} of net be legal against every obstacle?
proc vb::mac::free {layer box net} {
    variable M
    variable S
    variable S3
    set sp [expr {$layer eq "m3" ? $S3 : $S}]
    # pieces of one connected shape (a cell's met1 component, or this net's wiring)
    # that the new shape touches: the rest of that shape may be near it (it is one
    # polygon); a shape of this net not touched must keep the spacing (no notches)
    set near {}
    set touched {}
    foreach o $M(obs) {
        lassign $o l x1 y1 x2 y2 n
        if {$l ne $layer} continue
        set g [gap $box [list $x1 $y1 $x2 $y2]]
        if {$g >= $sp - 1e-6} continue
        if {$g <= 1e-6} {
            if {[netof $n] ne $net} {
                if {[info exists ::env(VB_MACDEBUG)]} { puts "blocked $layer $box ($net) by $o" }
                return 0
            }
            dict set touched $n 1
        } else {
            lappend near $o
        }
    }
    foreach o $near {
        set n [lindex $o end]
        if {[netof $n] eq $net && [dict exists $touched $n]} continue
        if {[info exists ::env(VB_MACDEBUG)]} { puts "blocked $layer $box ($net) by $o" }
        return 0
    }
    return 1
}

proc vb::mac::draw {layer box net} {
    variable M
    lappend M(obs) [list $layer {*}$box $net]
    lappend M(paint) [list $layer {*}$box]
}

proc vb::mac::snap {v} { return [expr {round($v / 0.005) * 0.005}] }

# The access point of pin of inst: {x y row}; its pad is drawn by vb::mac::pads.
proc vb::mac::pinpt {inst pin} {
    variable M
    lassign [dict get $M(insts) $inst] cell row
    lassign [cellinfo $cell] w pins
    if {![dict exists $pins $pin]} { vb::fail "vb__$cell has no pin $pin" }
    lassign [dict get $pins $pin] lay x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
    # a label clipped by Magic: keep the mcon on the li1 strip the pin was drawn on
    if {$lay eq "locali"} { set cy [expr {$::vb::T(track)/2.0 + round(($cy - $::vb::T(track)/2.0)/$::vb::T(track))*$::vb::T(track)}] }
    lassign [xf $inst $cx $cy] X Y
    # a tall cell's pin is in the row it lies in
    if {[lindex [cellinfo $cell] 5] > 1} { set row [expr {int(floor($Y / $::vb::T(height)))}] }
    return [list [snap $X] [snap $Y] $row $lay]
}

# Connections: net name, source {inst pin}, sinks {inst pin} ... or "top"/"bottom"
# (a macro pin on met2 at that edge, named by the net).
proc vb::mac::connect {net src args} {
    variable M
    lappend M(conns) [list $net $src $args]
}

# Row-local track ys the router tries (row coordinates: VGND at 0, VPWR at 4.08).
proc vb::mac::tracks {row prefer} {
    set out {}
    foreach y [concat $prefer {1.53 2.21 2.38 2.55 1.87 1.19 2.89 0.85 3.23 0.51 3.57}] {
        set Y [snap [expr {[rowy $row] + [rowsign $row] * $y}]]
        if {$Y ni $out} { lappend out $Y }
    }
    return $out
}
proc vb::mac::local {row Y} {
    return [snap [expr {($Y - [rowy $row]) * [rowsign $row]}]]
}

proc vb::mac::hseg {y x1 x2} { set w 0.07; return [list [expr {min($x1,$x2)-$w}] [expr {$y-$w}] [expr {max($x1,$x2)+$w}] [expr {$y+$w}]] }
proc vb::mac::vseg {x y1 y2} { set w 0.07; return [list [expr {$x-$w}] [expr {min($y1,$y2)-$w}] [expr {$x+$w}] [expr {max($y1,$y2)+$w}]] }
proc vb::mac::m1pad {x y} { return [list [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]] }
proc vb::mac::vpad {x y} { return [list [expr {$x-0.145}] [expr {$y-0.16}] [expr {$x+0.145}] [expr {$y+0.16}]] }

# Draw every pad (those of M(conns), and with a via those of M(gpads): pins that the
# caller wires on met2/met3 itself), run hook (the caller's own wiring, in its scope),
# then route every connection.
proc vb::mac::route_all {{hook {}}} {
    variable M
    variable S
    set H $::vb::T(height)
    # which pins need a via (source of a net that leaves its row or reaches an edge)
    set pads {}
    foreach c $M(conns) {
        lassign $c net src sinks
        lassign $src si sp
        set P [pinpt $si $sp]
        set needvia 0
        foreach s $sinks {
            if {$s in {top bottom}} { set needvia 1; continue }
            lassign $s qi qp
            set Q [pinpt $qi $qp]
            if {[lindex $Q 2] != [lindex $P 2]} { set needvia 1 }
            lappend pads [list $net $Q 0]
        }
        lappend pads [list $net $P $needvia]
    }
    foreach g $M(gpads) {
        lassign $g net inst pin via
        lappend pads [list $net [pinpt $inst $pin] [expr {$via eq "" ? 1 : $via}]]
    }
    # one pad per pin: with a via if any use of the pin wants one
    set seen {}
    foreach p $pads {
        lassign $p net P via
        set k [lrange $P 0 1]
        if {[dict exists $seen $k]} { set via [expr {$via || [lindex [dict get $seen $k] 2]}] }
        dict set seen $k [list $net $P $via]
    }
    foreach p [dict values $seen] {
        lassign $p net P via
        lassign $P x y row lay
        # an mcon of the cell already under the pad: the cell's met1 is the pin
        set mc [list [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]]
        set have 0
        foreach r $M(vias) { if {[gap $mc $r] < 0.19} { set have 1 } }
        if {$lay eq "locali" && !$have} {
            lappend M(paint) [list mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]]
        }
        set box [expr {$via ? [vpad $x $y] : [m1pad $x $y]}]
        # cell met1 touching the pad belongs to this net
        foreach o $M(obs) {
            lassign $o l x1 y1 x2 y2 n
            if {$l eq "m1" && [string match cell:* $n] && [gap $box [list $x1 $y1 $x2 $y2]] <= 0} {
                dict set M(alias) $n $net
            }
        }
        # a pad closer than the spacing to another net's met1 is an error here, not
        # something for DRC to find later
        foreach o $M(obs) {
            lassign $o l x1 y1 x2 y2 n
            if {$l in [expr {$via ? {m1 m2} : {m1}}] && [netof $n] ne $net && [gap $box [list $x1 $y1 $x2 $y2]] < $S - 1e-6} {
                vb::fail "the pad of net $net at ($x, $y) is too close to [expr {[string match cell:* $n] ? "the met1 of [lindex [split $n :] 1]" : "net [netof $n]"}]"
            }
        }
        draw m1 $box $net
        if {$via} {
            draw m2 $box $net
            lappend M(paint) [list via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]]
        }
    }
    if {$hook ne ""} { uplevel 1 $hook }
    # same-row connections first, then between rows, then to the edges
    set jobs {}
    foreach c $M(conns) {
        lassign $c net src sinks
        set P [pinpt {*}$src]
        foreach s $sinks {
            if {$s in {top bottom}} { lappend jobs [list 2 $net $P $s]; continue }
            set Q [pinpt {*}$s]
            lappend jobs [list [expr {[lindex $P 2] != [lindex $Q 2]}] $net $P $Q]
        }
    }
    variable damage
    foreach j [lsort -integer -index 0 $jobs] {
        lassign $j k net P Q
        if {[lindex $damage 0] eq "drop" && $net eq [lindex $damage 1]} continue
        if {$k == 2} { edge $net $P $Q } else { route $net $P $Q }
    }
}

# Try each shape list; draw the first that is legal.
proc vb::mac::try {net options what} {
    foreach shapes $options {
        set ok 1
        foreach s $shapes {
            if {![free [lindex $s 0] [lrange $s 1 4] $net]} { set ok 0; break }
        }
        if {$ok} {
            foreach s $shapes {
                if {[lindex $s 0] in {via1 via2}} {
                    variable M
                    lappend M(paint) $s
                } else {
                    draw [lindex $s 0] [lrange $s 1 4] $net
                }
            }
            return
        }
    }
    vb::fail "no legal route for net $net ($what)"
}

# A track t for a pin at y: on the pin, or far enough that the jog leaves no notch
# (same-net spacing) between the pad and the track.
proc vb::mac::okt {t y} { return [expr {abs($t - $y) < 1e-6 || abs($t - $y) >= 0.40}] }

# May a via pad (vpad, 0.32 tall) sit on track Y of row?  Not next to a rail (the rails
# are not obstacles): 0.24 half rail + 0.16 + 0.16 half pad.
proc vb::mac::padt {row Y} {
    set t [local $row $Y]
    return [expr {$t >= 0.56 - 1e-6 && $t <= $::vb::T(height) - 0.56 + 1e-6}]
}

proc vb::mac::route {net P Q} {
    lassign $P px py prow
    lassign $Q qx qy qrow
    set opts {}
    if {$prow == $qrow} {
        foreach t [tracks $qrow [local $qrow $qy]] {
            if {![okt $t $py] || ![okt $t $qy]} continue
            set sh {}
            if {abs($t - $py) > 1e-6} { lappend sh [list m1 {*}[vseg $px $py $t]] }
            lappend sh [list m1 {*}[hseg $t $px $qx]]
            if {abs($t - $qy) > 1e-6} { lappend sh [list m1 {*}[vseg $qx $t $qy]] }
            lappend opts $sh
        }
    } else {
        # a met2 column at xc: met1 in the source row from P to (xc, tp), met2 from tp
        # to tq, met1 in the sink row from (xc, tq) to Q
        set cols {}
        foreach xc [list $px $qx [expr {$qx-0.46}] [expr {$qx+0.46}] [expr {$px-0.46}] [expr {$px+0.46}] [expr {$qx-0.92}] [expr {$qx+0.92}]] {
            set xc [snap $xc]
            if {$xc ni $cols} { lappend cols $xc }
        }
        foreach xc $cols {
            set tps [expr {abs($xc - $px) < 1e-6 ? [list $py] : [tracks $prow [local $prow $py]]}]
            foreach tp $tps {
                if {![okt $tp $py] || (abs($xc - $px) > 1e-6 && ![padt $prow $tp])} continue
                foreach tq [tracks $qrow [local $qrow $qy]] {
                    if {![okt $tq $qy] || ![padt $qrow $tq]} continue
                    set sh {}
                    if {abs($xc - $px) > 1e-6} {
                        if {abs($tp - $py) > 1e-6} { lappend sh [list m1 {*}[vseg $px $py $tp]] }
                        lappend sh [list m1 {*}[hseg $tp $px $xc]]
                        lappend sh [list m1 {*}[vpad $xc $tp]] [list m2 {*}[vpad $xc $tp]] \
                            [list via1 [expr {$xc-0.13}] [expr {$tp-0.13}] [expr {$xc+0.13}] [expr {$tp+0.13}]]
                    }
                    lappend sh [list m2 {*}[vseg $xc $tp $tq]] [list m2 {*}[vpad $xc $tq]] [list m1 {*}[vpad $xc $tq]] \
                        [list via1 [expr {$xc-0.13}] [expr {$tq-0.13}] [expr {$xc+0.13}] [expr {$tq+0.13}]]
                    if {abs($xc - $qx) > 1e-6} { lappend sh [list m1 {*}[hseg $tq $xc $qx]] }
                    if {abs($tq - $qy) > 1e-6} { lappend sh [list m1 {*}[vseg $qx $tq $qy]] }
                    lappend opts $sh
                }
            }
        }
    }
    try $net $opts "from $P to $Q"
}

# A macro pin on met2: from the pin's via straight to the top or bottom edge.
proc vb::mac::edge {net P side} {
    variable M
    lassign $P px py
    set y2 [expr {$side eq "top" ? $M(nrows) * $::vb::T(height) : 0.0}]
    set box [vseg $px $py $y2]
    try $net [list [list [list m2 {*}$box]]] "to the $side edge"
    set e [expr {$side eq "top" ? $y2 - 0.3 : 0.0}]
    lappend M(pins) [list $net metal2 [expr {$px-0.07}] $e [expr {$px+0.07}] [expr {$e + 0.3}]]
}

proc vb::mac::paint_all {} {
    variable M
    variable damage
    if {[lindex $damage 0] eq "bump"} {
        lassign [pinpt [lindex $damage 1] [lindex $damage 2]] x y
        lappend M(paint) [list m1 [expr {$x-0.07}] [expr {$y-0.365}] [expr {$x+0.07}] [expr {$y-0.225}]]
    }
    foreach p $M(paint) {
        lassign $p layer x1 y1 x2 y2
        set l [dict get {li li m1 metal1 m2 metal2 m3 metal3 via1 via1 via2 via2 mcon mcon} $layer]
        vb::rect $l $x1 $y1 $x2 $y2
    }
}

# Fill cells for a gap of n sites (fill_4, fill_2, fill_1).
proc vb::mac::fills {n} {
    set out {}
    foreach {c s} {fill_4 4 fill_2 2 fill_1 1} {
        while {$n >= $s} { lappend out $c; incr n -$s }
    }
    return $out
}

# Width of a row item: a cell, or {inst blank 0 W}: W um left empty (no cell, no rail,
# no well), under or beside a cell taller than one row.
proc vb::mac::itemw {it} {
    if {[lindex $it 1] eq "blank"} { return [lindex $it 3] }
    return [lindex [cellinfo [lindex $it 1]] 0]
}

# Lay out the rows.  args: one list of segments per row (row 0 first), each segment a
# list of {inst cell flip} (or a blank, see itemw); a cell n rows tall is listed in its
# lowest row, with blanks of its width in the n-1 rows above.  Returns the macro width.  Tap columns before, between and
# after the segments, at the same x in every row; fills pad each segment to the widest
# row's width.  A biased macro is one island of an even number of rows.
proc vb::mac::rows {args} {
    variable M
    set site $::vb::T(site)
    set nr [llength $args]
    set M(nrows) $nr
    # an island closes on nwell at its top and bottom: the outer rows' VPWR sides
    if {$M(biased) && $nr % 2} { vb::fail "a biased macro has an even number of rows (an island), not $nr" }
    set rl {}
    for {set r 0} {$r < $nr} {incr r} { lappend rl $r }
    set ns 0
    foreach segs $args { set ns [expr {max($ns, [llength $segs])}] }
    set tapc [expr {$M(biased) ? "tapbias" : "tap"}]
    set x 0.0
    if {$M(biased)} {
        foreach row $rl { place end${row}_l biasend $row $x 1 }
        set x [expr {$x + [lindex [cellinfo biasend] 0]}]
    }
    set M(taps) {}
    set M(segx) {}
    for {set s 0} {$s <= $ns} {incr s} {
        foreach row $rl { place tap${row}_$s $tapc $row $x 0 }
        lappend M(taps) $x
        set x [expr {$x + [lindex [cellinfo $tapc] 0]}]
        if {$s == $ns} break
        lappend M(segx) $x
        set wmax 0.0
        foreach row $rl segs $args {
            set w 0.0
            foreach it [lindex $segs $s] { set w [expr {$w + [itemw $it]}] }
            set wr($row) $w
            set wmax [expr {max($wmax, $w)}]
        }
        foreach row $rl segs $args {
            set xx $x
            foreach it [lindex $segs $s] {
                lassign $it inst cell flip
                set xx [expr {$xx + ($cell eq "blank" ? [itemw $it] : [place $inst $cell $row $xx $flip])}]
            }
            set f 0
            foreach c [fills [expr {int(round(($wmax - $wr($row)) / $site))}]] {
                set xx [expr {$xx + [place fill${row}_${s}_[incr f] $c $row $xx 0]}]
            }
        }
        set x [expr {$x + $wmax}]
    }
    if {$M(biased)} {
        foreach row $rl { place end${row}_r biasend $row $x 0 }
        set x [expr {$x + [lindex [cellinfo biasend] 0]}]
    }
    set M(W) $x
    return $x
}

# Split a list of {inst cell flip} into segments of at most maxw um.
proc vb::mac::segment {items {maxw 25.0}} {
    set segs {}; set cur {}; set w 0.0
    foreach it $items {
        set cw [lindex [cellinfo [lindex $it 1]] 0]
        if {$cur ne {} && $w + $cw > $maxw} { lappend segs $cur; set cur {}; set w 0.0 }
        lappend cur $it
        set w [expr {$w + $cw}]
    }
    if {$cur ne {}} { lappend segs $cur }
    return $segs
}

# A met2 strap at x over every rail y = kH, k = k0, k0+2, .. (VPWR: k0 0, VGND: 1), with
# a via1 on each; none where there would be fewer than two rails.
proc vb::mac::strap {net xs k0} {
    variable M
    set H $::vb::T(height)
    set ys {}
    for {set k $k0} {$k <= $M(nrows)} {incr k 2} { lappend ys [expr {$k * $H}] }
    if {[llength $ys] < 2} return
    foreach y $ys {
        lappend M(paint) [list via1 [expr {$xs-0.13}] [expr {$y-0.13}] [expr {$xs+0.13}] [expr {$y+0.13}]]
    }
    draw m2 [list [expr {$xs-0.13}] [expr {[lindex $ys 0]-0.16}] [expr {$xs+0.13}] [expr {[lindex $ys end]+0.16}]] $net
}

# Supplies, wells and macro pins; then write hier GDS/mag, the pin list and the
# reference netlist.  Output folder: $builddir/struct/NAME/.
proc vb::mac::finish_macro {} {
    variable M
    set H $::vb::T(height)
    set W $M(W)
    set N $M(nrows)
    set H2 [expr {$N * $H}]
    # The VPWR rails (y 0, 2H, ...) joined by a met2 strap at the left end, the VGND
    # rails (y H, 3H, ...; more than one from three rows on) by one at the right end,
    # with a via1 on each rail.
    if {$M(biased)} {
        set xv [expr {[vb::bias_x we] - 3.0}]
    } else {
        set xv [expr {[lindex $M(taps) 0] + 0.23}]
    }
    set xg [expr {$M(biased) ? $W - [vb::bias_x we] + 3.0 : [lindex $M(taps) end] + 0.23}]
    strap VPWR $xv 0
    strap VGND $xg 1
    paint_all
    set hr [expr {$::vb::T(rail_m1_w)/2.0}]
    lappend M(pins) [list VGND metal1 0 [expr {$H-$hr}] $W [expr {$H+$hr}]]
    # VPWR on the rail at 2H, or (M(vpwr_y)) on another that runs the whole width
    set yp [expr {[info exists M(vpwr_y)] ? $M(vpwr_y) : 2*$H}]
    lappend M(pins) [list VPWR metal1 0 [expr {$yp-$hr}] $W [expr {$yp+$hr}]]
    if {$M(biased)} {
        set dy 3.82
        set we [vb::bias_x we]; set xd [vb::bias_x xd]; set xo [vb::bias_x xo]; set xn [vb::bias_x xn]
        set y0 $::vb::BIAS(end_y0)
        set Ht [expr {($N - 1) * $H}]
        vb::rect dnwell [expr {$we - $xd}] [expr {$H - $dy}] [expr {$W - $we + $xd}] [expr {$Ht + $dy}]
        vb::rect nwell [expr {$we - $xo}] [expr {$H - $y0}] [expr {$we - $xn}] [expr {$Ht + $y0}]
        vb::rect nwell [expr {$W - $we + $xn}] [expr {$H - $y0}] [expr {$W - $we + $xo}] [expr {$Ht + $y0}]
        set ext [expr {$dy + 0.42 - $H}]
        vb::rect nwell [expr {$we - $xo}] $H2 [expr {$W - $we + $xo}] [expr {$H2 + $ext}]
        vb::rect nwell [expr {$we - $xo}] [expr {-$ext}] [expr {$W - $we + $xo}] 0
        # bias pins: the straps of the first tapbias column (through every row)
        set x [lindex $M(taps) 0]
        foreach {net sx} [list $M(vnb) $::vb::BIAS(vnb_x) $M(vpb) $::vb::BIAS(vpb_x)] {
            lappend M(pins) [list $net metal2 [expr {$x+$sx-0.13}] [expr {$H2-0.3}] [expr {$x+$sx+0.13}] $H2]
        }
    }
    property FIXED_BBOX {*}[lmap v [list 0 0 $W $H2] {vb::iu $v}]
    foreach p $M(pins) {
        lassign $p net layer x1 y1 x2 y2
        vb::iubox $x1 $y1 $x2 $y2
        label $net c $layer
        select clear
        vb::iubox $x1 $y1 $x2 $y2
        port make
    }
}

# Write the macro: NAME.mag/.gds (hierarchical, cells as instances), NAME.pins (the
# macro pins, for the flat copies), NAME.ref.spice (reference netlist), NAME.cells
# (placement) and NAME.biased (its body nets, biased macros only).
proc vb::mac::write {subckt_lines ports} {
    variable M
    set name $M(name)
    set dir [file normalize [file join [expr {$::vb::mac::outdir ne "" ? $::vb::mac::outdir : [file join $::vb::builddir struct]}] $name]]
    file mkdir $dir
    foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
    # the reference netlist: every cell's schematic, then the macro
    set cells {}
    foreach {i d} $M(insts) { lappend cells [lindex $d 0] }
    set txt "* $name: reference netlist written by vb::mac from the generator's connection list\n"
    foreach c [lsort -unique $cells] {
        set f [file join $::vb::mac::root netlists $c.spice]
        set fh [open $f]; append txt [read $fh]; close $fh
    }
    append txt ".subckt $name [join $ports]\n"
    foreach l $subckt_lines { append txt "$l\n" }
    append txt ".ends\n"
    set fh [open $dir/$name.ref.spice.tmp w]; puts -nonewline $fh $txt; close $fh
    set fh [open $dir/$name.pins.tmp w]
    foreach p $M(pins) {
        puts $fh [list [lindex $p 0] [lindex $p 1] {*}[lmap v [lrange $p 2 5] {format %.3f $v}]]
    }
    close $fh
    set fh [open $dir/$name.paint w]
    foreach p $M(paint) { puts $fh $p }
    close $fh
    set fh [open $dir/$name.cells w]
    foreach {i d} $M(insts) { puts $fh [list $i {*}[lmap v $d {expr {[string is double -strict $v] ? [format %.3f $v] : $v}}]] }
    close $fh
    cellname filepath $name $dir
    writeall force $name
    gds write $dir/$name.gds
    if {$M(biased)} { set fh [open $dir/$name.biased w]; puts $fh "$M(vnb) $M(vpb)"; close $fh }
    file rename -force $dir/$name.ref.spice.tmp $dir/$name.ref.spice
    file rename -force $dir/$name.pins.tmp $dir/$name.pins
    return $dir
}

# Port order of vb__CELL in netlists/CELL.spice.
proc vb::mac::ports {cell} {
    set f [file join $::vb::mac::root netlists $cell.spice]
    if {![file exists $f]} { vb::fail "no schematic netlists/$cell.spice" }
    set fh [open $f]; set t [read $fh]; close $fh
    if {![regexp -line "^\\.subckt vb__$cell (.*)$" $t -> p]} { vb::fail "netlists/$cell.spice has no .subckt vb__$cell" }
    return [string trim $p]
}

# One reference instance line: map is a dict pin -> net (bodies and rails added).
proc vb::mac::refinst {inst cell map} {
    variable M
    if {$M(biased)} {
        set def [dict create VGND VGND VPWR VPWR VNB $M(vnb) VPB $M(vpb)]
    } else {
        set def [dict create VGND VGND VPWR VPWR VNB VGND VPB VPWR]
    }
    set nets {}
    foreach p [ports $cell] {
        if {[dict exists $map $p]} { lappend nets [dict get $map $p] } \
        elseif {[dict exists $def $p]} { lappend nets [dict get $def $p] } \
        else { vb::fail "reference: pin $p of $cell unconnected" }
    }
    return "X$inst [join $nets] vb__$cell"
}

# Start a new macro cell in Magic.
proc vb::mac::open_cell {name} {
    if {[lsearch [cellname list allcells] $name] >= 0} { cellname delete $name }
    foreach d [list [magdir]] { addpath $d }
    cellname create $name
    load $name
}

# Option parsing shared by the generators: opts is a dict of defaults.
proc vb::mac::parse {what defaults argl} {
    set o $defaults
    if {[llength $argl] % 2} { vb::fail "$what: options come in pairs (-name value), got '$argl'" }
    foreach {k v} $argl {
        if {![dict exists $o $k]} { vb::fail "$what: unknown option '$k' (known: [join [dict keys $o] {, }])" }
        dict set o $k $v
    }
    return $o
}

# -vbn/-vbp of a generator: both or neither, net names, different, none of the macro's
# own nets (taken).  Returns {biased vnb vpb}.
proc vb::mac::biasopts {what o taken} {
    set vnb [dict get $o -vbn]; set vpb [dict get $o -vbp]
    if {($vnb eq "") != ($vpb eq "")} { vb::fail "$what: give both -vbn and -vbp, or neither" }
    if {$vnb eq ""} { return [list 0 {} {}] }
    netname $what -vbn $vnb; netname $what -vbp $vpb
    if {$vnb eq $vpb} { vb::fail "$what: -vbn and -vbp must be different nets" }
    foreach net [list $vnb $vpb] {
        foreach t $taken {
            if {[regexp "^(?:$t)\$" $net]} { vb::fail "$what: net name '$net' is taken ([join $taken { }])" }
        }
    }
    return [list 1 $vnb $vpb]
}

proc vb::mac::posint {what name v {min 1}} {
    if {![string is integer -strict $v] || $v < $min} { vb::fail "$what: $name must be an integer >= $min, got '$v'" }
    return $v
}

proc vb::mac::netname {what name v} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $v]} { vb::fail "$what: $name must be a net name, got '$v'" }
    return $v
}

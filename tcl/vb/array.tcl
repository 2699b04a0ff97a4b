# vb::array -- an addressable DC-test array (see vb::mac in macro.tcl).
#
#   vb::array {CELLS} ?-rows R? ?-cols C? ?-vbn VNB -vbp VPB? ?-name NAME?
#
# R x C sites; site (r, c) holds CELLS[(r*C + c) mod len(CELLS)], each a single-input
# cell (pins A and Y or X).  Every site is one segment between tap columns:
#   nand2_1 (A = row select RS_r, B = column select CS_c, Y = SB) -> inv_1 (S) ->
#   tgsw_1 (S = 1: VIN -> DA -> the cell's A, the cell's output -> DY -> VOUT;
#           S = 0: both gates open, DA held at VGND) -> the cell.
# So one site at a time connects to the two pads VIN and VOUT; every other cell has its
# input held at 0 V and its output cut from VOUT.
# Address: A0 .. A(nc-1) select the column, A(nc) .. A(nc+nr-1) the row (nc, nr: the bits
# C and R need), so site (r, c) is address r*2^nc + c; the width is nc + nr.
# Decoder (NAND/NOR, library cells only): an inv_1 per address bit makes its complement;
# each select line is the AND of its literals as a tree, hi(S) = nor2(lo(S1), lo(S2)),
# lo(S) = nand2(hi(S1), hi(S2)), one literal: the literal or its complement (a conb HI
# for no bits).  Column selects are made in the decoder row (row 0) under their column,
# row selects at the left end of their row.
# Floorplan: row 0 the decoder, rows 1..R the array rows.  Wiring (vb::mac router for
# the rest): address literals of the columns on met3 trunks along the decoder row, those
# of the rows on met2 spines at the left end up through every row, each reaching its
# row's gates on a short met3 trunk; CS_c a met2 spine up each column (through the nand2
# B pins); VIN, VOUT and RS_r met3 trunks along each array row, VIN and VOUT joined by
# met2 at the right end up to their pins on the top edge.  met3 trunks 0.34 wide on a
# 0.68 pitch (kit met3 0.30 / 0.30, + 0.02 margin).  Routed clean besides the two arrays
# of mk/structures.mk: 8x8, 4x16 and 16x4 of inverters and ternary cells; an 8x16 with
# schmitt_inv_1 found no path to that cell's output.  Where the router finds no legal
# path the generator stops and names the net.
# With -vbn and -vbp (both or neither) the whole array is one deep-nwell island (vb::mac):
# every nfet body on VNB, every pfet body on VPB, through tapbias columns and end caps,
# with an empty top row where the rows would be odd in number.  Without them the bodies
# are the rails.
# A bulk-driven cell (cells/bd.list) is alone in its array, unbiased: see below.
# Writes $builddir/struct/NAME/ (vb::mac::write); NAME defaults to array_<cells>
# (array_<cells>_bias when biased).

namespace eval vb::arr {
    variable W3 0.34   ;# met3 trunk width
    variable P3 0.68   ;# met3 track pitch
    variable G {}      ;# gates of the decoder tree being built (hi, lo)
}

proc vb::arr::bits {n} {
    set k 0
    while {(1 << $k) < $n} { incr k }
    return $k
}

# The output pin of a single-input cell (Y or X), from its schematic (netlists/CELL.spice).
proc vb::arr::outpin {cell} {
    set sig [lmap p [split [vb::mac::ports $cell]] {expr {$p in {VGND VPWR VNB VPB} ? [continue] : $p}}]
    foreach o {Y X} {
        if {[lsort $sig] eq [lsort [list A $o]]} { return $o }
    }
    vb::fail "vb::array: '$cell' is not a single-input cell (pins [join $sig {, }]; want A and Y or X)"
}

# Literal {bit value} -> the net that is high when address bit = value (pol 1), or
# its complement (pol 0).
proc vb::arr::litnet {lit pol} {
    lassign $lit b v
    return [expr {($v == $pol) ? "A$b" : "A${b}_N"}]
}

# Decoder trees.  They append gates {inst cell {PIN source ...}} to G (children first)
# and return the tree's output as a source: {lit NET} or {pin INST PIN}.
proc vb::arr::hi {pfx lits} {
    variable G
    if {[llength $lits] == 0} {
        set i ${pfx}[llength $G]
        lappend G [list $i conb {}]
        return [list pin $i HI]
    }
    if {[llength $lits] == 1} { return [list lit [litnet [lindex $lits 0] 1]] }
    set h [expr {([llength $lits] + 1) / 2}]
    set a [lo $pfx [lrange $lits 0 $h-1]]
    set b [lo $pfx [lrange $lits $h end]]
    set i ${pfx}[llength $G]
    lappend G [list $i nor2_1 [list A $a B $b]]
    return [list pin $i Y]
}
proc vb::arr::lo {pfx lits} {
    variable G
    if {[llength $lits] == 1} { return [list lit [litnet [lindex $lits 0] 0]] }
    set h [expr {([llength $lits] + 1) / 2}]
    set a [hi $pfx [lrange $lits 0 $h-1]]
    set b [hi $pfx [lrange $lits $h end]]
    set i ${pfx}[llength $G]
    lappend G [list $i nand2_1 [list A $a B $b]]
    return [list pin $i Y]
}

# Placement order of a tree's gates: in order (the B input's subtree, the gate, the A
# input's subtree), so a gate sits next to the gates that feed it.
proc vb::arr::order {gates inst} {
    set g [lsearch -inline -index 0 $gates $inst]
    set out {}
    foreach {pin src} [lindex $g 2] { set in($pin) $src }
    if {[info exists in(B)] && [lindex $in(B) 0] eq "pin"} { lappend out {*}[order $gates [lindex $in(B) 1]] }
    lappend out $inst
    if {[info exists in(A)] && [lindex $in(A) 0] eq "pin"} { lappend out {*}[order $gates [lindex $in(A) 1]] }
    return $out
}

# The net of a decoder output (a source, see hi).
proc vb::arr::srcnet {src} {
    return [expr {[lindex $src 0] eq "lit" ? [lindex $src 1] : "[lindex $src 1]_[lindex $src 2]"}]
}

# Literals of value v over bits b0 .. b0+n-1 (most significant first).
proc vb::arr::lits {v b0 n} {
    set out {}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} { lappend out [list [expr {$b0 + $k}] [expr {($v >> $k) & 1}]] }
    return $out
}

# The met3 track ys of row k (row-local 0.34, 1.02, ... 3.74).
proc vb::arr::m3tracks {row} {
    variable P3
    set H $::vb::T(height)
    set out {}
    for {set j 0} {$j < 6} {incr j} { lappend out [vb::mac::snap [expr {$row * $H + 0.34 + $j * $P3}]] }
    return $out
}

proc vb::arr::via2 {x y} {
    return [list [list m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]] \
                [list via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]]]
}

# A met2 line at x from y1 to y2 (a spine); it must be legal as it stands.
proc vb::arr::vline {net x y1 y2 what} {
    vb::mac::try $net [list [list [list m2 {*}[vb::mac::vseg $x $y1 $y2]]]] $what
}

# A met3 trunk in row (or, failing that, a neighbouring row): drops are pin points
# {x y} (their pads carry a via1), each reached by a met2 stub and a via2; crossings
# are x of met2 lines of the net that the trunk meets with a via2 only.
proc vb::arr::trunk {net row drops crossings} {
    variable W3
    set xs [concat [lmap d $drops {lindex $d 0}] $crossings]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    set ym 0.0
    foreach d $drops { set ym [expr {$ym + [lindex $d 1]}] }
    set ym [expr {[llength $drops] ? $ym / [llength $drops] : ($row + 0.5) * $::vb::T(height)}]
    set opts {}
    foreach r [list $row [expr {$row + 1}] [expr {$row - 1}]] {
        if {$r < 0 || $r >= $::vb::mac::M(nrows)} continue
        set ts [lsort -command [list apply {{m a b} {expr {abs($a-$m) < abs($b-$m) ? -1 : 1}}} $ym] [m3tracks $r]]
        foreach t $ts {
            set sh [list [list m3 $x1 [expr {$t - $W3/2}] $x2 [expr {$t + $W3/2}]]]
            foreach d $drops {
                lassign $d x y
                if {abs($y - $t) > 1e-6} { lappend sh [list m2 {*}[vb::mac::vseg $x $y $t]] }
                lappend sh {*}[via2 $x $t]
            }
            foreach x $crossings { lappend sh {*}[via2 $x $t] }
            lappend opts $sh
        }
    }
    vb::mac::try $net $opts "met3 trunk in row $row"
}

# A bulk-driven cell (3 rows tall, deep nwell, tcl/vb/bd.tcl) is the only cell of its
# array; its pads are A0.., VIN<pin> per input, VOUT, VGN, VGP, VDUT, VGND, VPWR.
# Routed clean: 2x2 of each bd cell, 4x4 of bd_inv_1 (mk/bd.mk); also, outside mk/bd.mk,
# 1x1 and 1x3 of bd_nor2_1, 3x2 and 2x4 of bd_nand2_1, 3x1 of bd_xor2_1, 8x4 and 4x8 of
# bd_inv_1 (DRC, KLayout, margin, LVS).  Its rows are a band of 3 rows per array row: the select nand2_1 and inv_1 in the
# band's lowest row, one tgsw_1 per input in the middle row (input k: VIN<pin> -> DA ->
# the pin; every tgsw's DY on the cell's Y, its VOUT on VOUT), the cell in a segment of
# its own with a blank on each side: a row cell's nwell keeps nwell.7 (4.5 + margin) from
# the cell's deep nwell, 3.17 inside its edge, so the blank is gap_sites wide (no cell, no
# well).  The cell runs on its own supply VDUT (0.4 V) with gates on VGN / VGP; the
# access logic on VPWR (1.8 V), so a selected switch passes 0 .. 0.4 V at full gate drive.
# Wiring of the band: the cell's pins (A, B on its tap strips; Y at its met1 link) on
# met3 trunks to the switches; VGN / VGP by a via2 on the cell's bus under a met3 trunk
# along the band; VDUT from the cell's rail (a met1 stub into the left blank, via1, via2)
# on a met3 trunk; VGND rails cross the blanks as met1 stripes; the row cells' rails,
# which the cell interrupts, are joined by a VPWR and a VGND met2 strap on the tap
# columns either side of each access segment, down to the decoder row's full-width rails.
namespace eval vb::arr {
    variable NW7 4.52     ;# nwell to deep nwell (nwell.7 4.50) + margin
    variable TAPNW 0.04   ;# tap cell nwell past its edge
}
proc vb::arr::gap_sites {} {
    variable NW7
    variable TAPNW
    return [expr {int(ceil(($NW7 + $TAPNW - $::vb::BD(edge)) / $::vb::T(site) - 1e-6))}]
}

# A tall cell's Y: its met1 link (the vertical met1 that joins its lower and upper Y
# buses), as a pseudo pin Ylink at the cell's half height, for a via pad.
proc vb::arr::ylink {cell} {
    lassign [vb::mac::cellinfo $cell] w pins m1c m2 vi n
    if {![dict exists $pins Y] || [lindex [dict get $pins Y] 0] ne "metal2"} { vb::fail "vb::array: $cell has no Y pin on metal2" }
    lassign [dict get $pins Y] - lx1 ly1 lx2 ly2
    # the bus: met2 (and via1) pieces in a chain along x from the label
    set bus [list $lx1 $ly1 $lx2 $ly2]
    set grown 1
    while {$grown} {
        set grown 0
        foreach r $m2 {
            lassign $r x1 y1 x2 y2
            if {$y1 <= $ly1 && $y2 >= $ly2 && [vb::mac::gap $r $bus] <= 0 && ($x1 < [lindex $bus 0] || $x2 > [lindex $bus 2])} {
                set bus [list [expr {min($x1, [lindex $bus 0])}] $y1 [expr {max($x2, [lindex $bus 2])}] $y2]
                set grown 1
            }
        }
    }
    if {[lindex $bus 2] - [lindex $bus 0] < 1.0} { vb::fail "vb::array: $cell: no met2 bus under its Y label" }
    set hc [expr {$n * $::vb::T(height)}]
    set best {}
    foreach r $m1c {
        lassign $r - x1 y1 x2 y2
        # tall, crossing the half height, its foot on the bus's right end
        if {$y1 <= $hc / 2 - 0.3 && $y2 >= $hc / 2 + 0.3 && $x1 <= [lindex $bus 2] && $x2 >= [lindex $bus 2] - 0.3 && $y1 <= [lindex $bus 3]} { set best [list $x1 $x2] }
    }
    if {$best eq ""} { vb::fail "vb::array: $cell: no met1 link on its Y bus" }
    lassign $best x1 x2
    set xc [expr {($x1 + $x2) / 2.0}]
    dict set pins Ylink [list metal1 [expr {$xc - 0.07}] [expr {$hc/2 - 0.07}] [expr {$xc + 0.07}] [expr {$hc/2 + 0.07}]]
    set ::vb::mac::CI($cell) [lreplace $::vb::mac::CI($cell) 1 1 $pins]
}

proc vb::array {args} {
    if {[llength $args] < 1} { vb::fail "vb::array: usage: vb::array {CELLS} ?-rows R? ?-cols C? ?-vbn VNB -vbp VPB? ?-name NAME?" }
    set cells [lindex $args 0]
    if {[llength $cells] == 0} { vb::fail "vb::array: no cells given" }
    set fh [open [file join $::vb::mac::root cells bd.list]]
    set bdl [regsub -all -line {#.*$} [read $fh] {}]
    close $fh
    set outp {}
    foreach c $cells {
        if {![file exists [file join $::vb::mac::root cells $c.tcl]]} { vb::fail "vb::array: unknown cell '$c'" }
        if {$c ni $bdl} { dict set outp $c [vb::arr::outpin $c] }
    }
    set o [vb::mac::parse vb::array {-rows 4 -cols 8 -vbn {} -vbp {} -name {}} [lrange $args 1 end]]
    set R [vb::mac::posint vb::array -rows [dict get $o -rows]]
    set C [vb::mac::posint vb::array -cols [dict get $o -cols]]
    lassign [vb::mac::biasopts vb::array $o {VGND VPWR VIN VOUT VDUT VGN VGP {VIN[A-Z]} {A[0-9]+(_N)?}}] biased vnb vpb
    set name [dict get $o -name]
    if {$name eq ""} { set name array_[join $cells _][expr {$biased ? "_bias" : ""}] }
    vb::mac::netname vb::array -name $name
    set nc [vb::arr::bits $C]
    set nr [vb::arr::bits $R]
    set nb [expr {$nc + $nr}]
    set site $::vb::T(site)

    # a bulk-driven cell (cells/bd.list): alone, unbiased
    set tall [llength [lmap c $cells {expr {$c in $bdl ? $c : [continue]}}]]
    if {$tall && [llength $cells] > 1} { vb::fail "vb::array: a bulk-driven cell ([join $cells {, }]) has an array of its own" }
    if {$tall && $biased} { vb::fail "vb::array: [lindex $cells 0] has its inputs on its wells: no -vbn / -vbp" }

    vb::mac::begin $name $biased $vnb $vpb
    foreach c [concat $cells {nand2_1 nor2_1 inv_1 conb tgsw_1 tap tapbias biasend fill_1 fill_2 fill_4}] { vb::mac::cellinfo $c }
    # ns rows per array row: a bulk-driven cell's height
    set ns [lindex [vb::mac::cellinfo [lindex $cells 0]] 5]
    if {$tall} {
        set cell [lindex $cells 0]
        set ins [lmap p [split [vb::mac::ports $cell]] {expr {$p in {VGND VPWR VNB VPB VGN VGP Y} ? [continue] : $p}}]
        if {[lsort [concat $ins Y VGN VGP VGND VPWR]] ne [lsort [split [vb::mac::ports $cell]]] || ![llength $ins]} {
            vb::fail "vb::array: $cell: want pins Y, VGN, VGP, VGND, VPWR and inputs"
        }
        vb::arr::ylink $cell
        dict set outp $cell Ylink
        set gap [expr {[vb::arr::gap_sites] * $site}]
    } else {
        set ins A
    }
    # the lowest std row of array row r; input k's switch; the pad net of input k
    set rb [lmap r [lsearch -all [lrepeat $R x] x] {expr {1 + $ns * $r}}]
    set vinet [lmap p $ins {expr {$tall ? "VIN$p" : "VIN"}}]
    set ref {}
    set gpads {}     ;# {net inst pin ?via?}: pins wired by this generator (not vb::mac)
    set taps {}      ;# {net inst pin}: row-decoder inputs, on their literal's spine
    set owntr {}     ;# {net row drops}: the cell's own pins to its switches (tall)

    # ---- the decoder trees
    # column c: the tree's gates in the decoder row under site c; row r: at its left end
    set colsrc {}; set colgates {}
    for {set c 0} {$c < $C} {incr c} {
        set ::vb::arr::G {}
        dict set colsrc $c [vb::arr::hi d${c}_ [vb::arr::lits $c 0 $nc]]
        dict set colgates $c $::vb::arr::G
    }
    set rowsrc {}; set rowgates {}
    for {set r 0} {$r < $R} {incr r} {
        set ::vb::arr::G {}
        dict set rowsrc $r [vb::arr::hi r${r}_ [vb::arr::lits $r $nc $nr]]
        dict set rowgates $r $::vb::arr::G
    }

    # ---- placement
    # decoder row, left segment: one inv_1 per address bit (row bits first: their pins
    # are the spines' feet); array rows: fills under the spines, then the row's gates
    set winv [lindex [vb::mac::cellinfo inv_1] 0]
    set seg0 {}
    for {set k $nc} {$k < $nb} {incr k} { lappend seg0 [list ia$k inv_1 0] }
    for {set k 0} {$k < $nc} {incr k} { lappend seg0 [list ia$k inv_1 0] }
    set rows [list [list $seg0]]
    set nsp [expr {$nr ? int(round($nr * $winv / $site)) + 1 : 0}]
    for {set k 1} {$k <= $ns * $R} {incr k} {
        set s {}
        set f 0
        foreach fc [vb::mac::fills $nsp] { lappend s [list sp[expr {$k - 1}]_[incr f] $fc 0] }
        set r [lsearch $rb $k]
        if {$r >= 0} {
            set gates [dict get $rowgates $r]
            set src [dict get $rowsrc $r]
            if {[lindex $src 0] eq "pin"} {
                foreach i [vb::arr::order $gates [lindex $src 1]] { lappend s [list $i [lindex [lsearch -inline -index 0 $gates $i] 1] 0] }
            }
        }
        lappend rows [list $s]
    }
    # sites: nand2_1, inv_1, tgsw_1, the cell; the column's tree below, its output under
    # the nand2_1 B pin (the CS spine) (fills before it, see below)
    # a site wider than 25 um (LU: 12.5 um to a tap) is split by a tap column after its
    # inv_1, in every column alike, so the select logic stays aligned down the columns
    set wsel [expr {[lindex [vb::mac::cellinfo nand2_1] 0] + $winv}]
    set wsw [lindex [vb::mac::cellinfo tgsw_1] 0]
    set pB [dict get [lindex [vb::mac::cellinfo nand2_1] 1] B]
    set xB [expr {([lindex $pB 1] + [lindex $pB 3]) / 2.0}]
    # each column's tree in order; its output is put under the nand2 B pin (the CS
    # spine) by fills before the tree, or, where the output lies right of it, by fills
    # before every site's nand2 (the same shift in every column)
    set corder {}; set ck {}
    set shift 0
    for {set c 0} {$c < $C} {incr c} {
        set src [dict get $colsrc $c]
        if {[lindex $src 0] ne "pin"} continue
        set gates [dict get $colgates $c]
        set ord [vb::arr::order $gates [lindex $src 1]]
        dict set corder $c $ord
        set pre 0.0
        foreach i $ord {
            set gc [lindex [lsearch -inline -index 0 $gates $i] 1]
            if {$i eq [lindex $src 1]} break
            set pre [expr {$pre + [lindex [vb::mac::cellinfo $gc] 0]}]
        }
        set rc [lindex [lsearch -inline -index 0 $gates [lindex $src 1]] 1]
        set pp [dict get [lindex [vb::mac::cellinfo $rc] 1] [lindex $src 2]]
        set k [expr {($xB - $pre - ([lindex $pp 1] + [lindex $pp 3]) / 2.0) / $site}]
        dict set ck $c $k
        if {$k < -1e-6} { set shift [expr {max($shift, int(ceil(-$k - 1e-6)))}] }
    }
    # tall: the CS spine also crosses the switches' row, so it must pass between their pins
    if {$tall} {
        set px {}
        foreach k [lsearch -all $ins *] {
            dict for {pn pb} [lindex [vb::mac::cellinfo tgsw_1] 1] { lappend px [expr {$k * $wsw + ([lindex $pb 1] + [lindex $pb 3]) / 2.0}] }
        }
        set s0 $shift
        while {1} {
            set x [expr {$xB + $shift * $site}]
            set d [tcl::mathfunc::min {*}[lmap p $px {expr {abs($p - $x)}}]]
            if {$d >= $site - 1e-6} break
            if {[incr shift] > $s0 + 16} { vb::fail "vb::array: no column for the select spine between tgsw_1's pins" }
        }
    }
    set xB [expr {$xB + $shift * $site}]
    set split [expr {$tall}]
    foreach c $cells {
        set wc [lindex [vb::mac::cellinfo $c] 0]
        if {$tall} {
            if {[llength $ins] * $wsw > 25.0} { vb::fail "vb::array: $c: [llength $ins] switches are more than 25 um between taps" }
            continue
        }
        if {$wsw + $wc > 25.0} { vb::fail "vb::array: $c with tgsw_1 is [format %.2f [expr {$wsw + $wc}]] um wide, more than 25 um between taps" }
        if {$wsel + $shift * $site + $wsw + $wc > 25.0} { set split 1 }
    }
    for {set c 0} {$c < $C} {incr c} {
        set items {}
        if {[dict exists $corder $c]} {
            # pins lie on the site grid, so a whole number of fill sites always aligns
            set k [expr {[dict get $ck $c] + $shift}]
            if {abs($k - round($k)) > 1e-6} { vb::fail "vb::array: column $c's select output is off the site grid" }
            set f 0
            foreach fc [vb::mac::fills [expr {int(round($k))}]] { lappend items [list d${c}_f[incr f] $fc 0] }
            set gates [dict get $colgates $c]
            foreach i [dict get $corder $c] { lappend items [list $i [lindex [lsearch -inline -index 0 $gates $i] 1] 0] }
        }
        lset rows 0 end+1 $items
        if {$split} { lset rows 0 end+1 {} }
        for {set r 0} {$r < $R} {incr r} {
            set b [lindex $rb $r]
            set i [expr {$r * $C + $c}]
            set cell [lindex $cells [expr {$i % [llength $cells]}]]
            set sel {}
            set f 0
            foreach fc [vb::mac::fills $shift] { lappend sel [list n${r}_${c}_f[incr f] $fc 0] }
            lappend sel [list n${r}_$c nand2_1 0] [list i${r}_$c inv_1 0]
            set sw [lmap k [lsearch -all $ins *] {list [expr {$tall ? "g${r}_${c}_$k" : "g${r}_$c"}] tgsw_1 0}]
            if {$tall} {
                # access segment: select logic, switches above; the cell's segment
                set wc [lindex [vb::mac::cellinfo $cell] 0]
                lset rows $b end+1 $sel
                lset rows [expr {$b + 1}] end+1 $sw
                for {set k 2} {$k < $ns} {incr k} { lset rows [expr {$b + $k}] end+1 {} }
                lset rows $b end+1 [list [list bl${r}_$c blank 0 $gap] [list x${r}_$c $cell 0] [list br${r}_$c blank 0 $gap]]
                for {set k 1} {$k < $ns} {incr k} { lset rows [expr {$b + $k}] end+1 [list [list bk${r}_${c}_$k blank 0 [expr {2 * $gap + $wc}]]] }
                continue
            }
            set dut [concat $sw [list [list x${r}_$c $cell 0]]]
            if {$split} {
                lset rows $b end+1 $sel
                lset rows $b end+1 $dut
            } else {
                lset rows $b end+1 [concat $sel $dut]
            }
        }
    }
    # right end: room for the risers of the pad nets (two sites each)
    set risers [concat $vinet VOUT [expr {$tall ? {VGN VGP VDUT} : {}}]]
    set rvn 0
    lset rows 0 end+1 [lmap fc [vb::mac::fills [expr {2 * [llength $risers]}]] {list rv[expr {[incr rvn] > 1 ? "_$rvn" : ""}] $fc 0}]

    # an island needs an even number of rows: an empty (filled) row on top
    if {$biased && [llength $rows] % 2} { lappend rows {} }
    vb::mac::open_cell $name
    vb::mac::rows {*}$rows
    set H $::vb::T(height)
    set N [llength $rows]
    set top [expr {$N * $H}]

    # A cell whose A pin has the cell's own met1 too close for a met1 pad (sti_1's
    # divider strap) is reached on li1: its A contact and tgsw_1's DA pin are on the same
    # track of abutting cells, so a li1 strip joins them.
    set abridge {}
    lassign [dict get [lindex [vb::mac::cellinfo tgsw_1] 1] DA] - - dy1 - dy2
    foreach c [expr {$tall ? {} : $cells}] {
        lassign [vb::mac::cellinfo $c] - pins m1c
        lassign [dict get $pins A] - ax1 ay1 ax2 ay2
        set ax [expr {($ax1 + $ax2) / 2.0}]; set ay [expr {($ay1 + $ay2) / 2.0}]
        set pad [vb::mac::m1pad $ax $ay]
        set clear 1
        foreach r $m1c { if {[vb::mac::gap $pad [lrange $r 1 4]] < $::vb::mac::S - 1e-6} { set clear 0 } }
        if {!$clear && abs($ay - ($dy1 + $dy2) / 2.0) > 1e-6} {
            vb::fail "vb::array: $c: no room for a met1 pad on pin A, and A is not on tgsw_1's DA track"
        }
        dict set abridge $c [expr {!$clear}]
    }
    set bridges {}

    # ---- connections and the reference netlist (from the same description)
    # address inverters; A pins at the bottom edge
    for {set k 0} {$k < $nb} {incr k} {
        vb::mac::connect A$k [list ia$k A] bottom
        lappend gpads [list A${k}_N ia$k Y]
        lappend ref [vb::mac::refinst ia$k inv_1 [dict create A A$k Y A${k}_N]]
    }
    # decoder gates: a literal input is a pad (decoder row: on a met3 trunk; array rows:
    # tied to a spine), a gate input a local connection
    set lit3 {}    ;# net -> {inst pin} on the decoder row's trunks
    set nlo 0
    foreach {what gd} [list col $colgates row $rowgates] {
        dict for {idx gates} $gd {
            foreach g $gates {
                lassign $g gi gc gins
                set map [dict create]
                if {$gc eq "conb"} { dict set map LO nc_$gi }
                foreach {pin src} $gins {
                    if {[lindex $src 0] eq "lit"} {
                        set net [lindex $src 1]
                        # damage {swap NET1 NET2}: the layout takes the gates of one literal
                        # to the other's line (the reference keeps them apart)
                        set ln $net
                        if {[lindex $::vb::mac::damage 0] eq "swap"} {
                            lassign $::vb::mac::damage - n1 n2
                            if {$net eq $n1} { set ln $n2 } elseif {$net eq $n2} { set ln $n1 }
                        }
                        if {$what eq "col"} { lappend gpads [list $ln $gi $pin]; dict lappend lit3 $ln [list $gi $pin] } \
                        else { lappend gpads [list $ln $gi $pin]; lappend taps [list $ln $gi $pin] }
                    } else {
                        lassign $src - si sp
                        set net ${si}_$sp
                        vb::mac::connect $net [list $si $sp] [list $gi $pin]
                    }
                    dict set map $pin $net
                }
                set out [expr {$gc eq "conb" ? "HI" : "Y"}]
                dict set map $out ${gi}_$out
                lappend ref [vb::mac::refinst $gi $gc $map]
            }
        }
    }
    # sites
    for {set r 0} {$r < $R} {incr r} {
        set rs [vb::arr::srcnet [dict get $rowsrc $r]]
        for {set c 0} {$c < $C} {incr c} {
            set cs [vb::arr::srcnet [dict get $colsrc $c]]
            set i [expr {$r * $C + $c}]
            set cell [lindex $cells [expr {$i % [llength $cells]}]]
            set y [dict get $outp $cell]
            set t ${r}_$c
            lappend gpads [list $rs n$t A] [list $cs n$t B]
            lappend ref [vb::mac::refinst n$t nand2_1 [dict create A $rs B $cs Y sb$t]]
            lappend ref [vb::mac::refinst i$t inv_1 [dict create A sb$t Y s$t]]
            set sb [list [list n$t Y] [list i$t A]]
            set sn [list [list i$t Y]]
            set xmap [dict create]
            set dys [list [list x$t $y]]
            set das {}
            foreach p $ins vin $vinet k [lsearch -all $ins *] {
                set g [expr {$tall ? "g${t}_$k" : "g$t"}]
                lappend gpads [list $vin $g VIN] [list VOUT $g VOUT]
                lappend sb [list $g SB]
                lappend sn [list $g S]
                set da [expr {$tall ? "da${t}_$p" : "da$t"}]
                if {$tall} {
                    # the cell's own pins on met3 (vb::arr::trunk, in the hook below)
                    lappend gpads [list $da $g DA] [list $da x$t $p]
                    lappend owntr [list $da [expr {[lindex $rb $r] + 1}] [list [list $g DA] [list x$t $p]]]
                } elseif {[dict get $abridge $cell]} {
                    lappend bridges [list $da $g DA x$t A]
                } else {
                    lappend das [list $da [list $g DA] [list x$t A]]
                }
                lappend dys [list $g DY]
                lappend ref [vb::mac::refinst $g tgsw_1 [dict create S s$t SB sb$t VIN $vin VOUT VOUT DA $da DY dy$t]]
                dict set xmap $p $da
            }
            vb::mac::connect sb$t {*}$sb
            vb::mac::connect s$t {*}$sn
            foreach d $das { vb::mac::connect {*}$d }
            if {$tall} {
                foreach d $dys { lappend gpads [list dy$t {*}$d] }
                lappend owntr [list dy$t [expr {[lindex $rb $r] + 1}] $dys]
                dict set xmap Y dy$t
                dict set xmap VGN VGN
                dict set xmap VGP VGP
                dict set xmap VPWR VDUT
            } else {
                vb::mac::connect dy$t {*}$dys
                dict set xmap $y dy$t
            }
            lappend ref [vb::mac::refinst x$t $cell $xmap]
        }
    }
    # select-line sources that sit under their spine or feed a trunk get a via pad
    dict for {c src} $colsrc {
        if {[lindex $src 0] eq "pin"} { lappend gpads [list [vb::arr::srcnet $src] {*}[lrange $src 1 2]] }
    }
    dict for {r src} $rowsrc {
        if {[lindex $src 0] eq "pin"} { lappend gpads [list [vb::arr::srcnet $src] {*}[lrange $src 1 2]] }
    }
    set ::vb::mac::M(gpads) $gpads
    if {$tall} { set ::vb::mac::M(vpwr_y) 0.0 }

    # ---- the generator's own wiring (after every pad is drawn, before local routes)
    set damage $::vb::mac::damage
    set skip [expr {[lindex $damage 0] eq "drop" ? [lindex $damage 1] : ""}]
    foreach br $bridges {
        lassign $br net gi gp xi xp
        lassign [vb::mac::pinpt $gi $gp] x1 y
        lassign [vb::mac::pinpt $xi $xp] x2
        lappend ::vb::mac::M(paint) [list li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]]
    }
    set xr [expr {[lindex $::vb::mac::M(segx) end] + 0.46}]
    set riser {}
    foreach net $risers { dict set riser $net [expr {$xr + 0.92 * [dict size $riser]}] }
    vb::mac::route_all {
        if {$tall} { vb::arr::tallwire $R $C $rb $ns $gap $riser $skip }
        # row-literal spines: from the address inverters' pins up through every row
        set spx {}
        for {set k $nc} {$k < $nb} {incr k} {
            foreach {net pin} [list A$k A A${k}_N Y] {
                lassign [vb::mac::pinpt ia$k $pin] x y
                dict set spx $net $x
                if {$net ne $skip} { vb::arr::vline $net $x $y [expr {$top - 0.5}] "spine of $net" }
            }
        }
        # column-select spines: through the nand2 B pins of the column
        set csx {}
        for {set c 0} {$c < $C} {incr c} {
            set src [dict get $colsrc $c]
            set net [vb::arr::srcnet $src]
            lassign [vb::mac::pinpt n[expr {$R-1}]_$c B] x y2
            dict set csx $c $x
            # from the decoder output under it, or (a literal) down across the decoder row's trunks
            set y1 [expr {[lindex $src 0] eq "pin" ? [lindex [vb::mac::pinpt {*}[lrange $src 1 2]] 1] : 0.3}]
            if {$net ne $skip} { vb::arr::vline $net $x $y1 $y2 "column select $c" }
        }
        # risers at the right end, pins on the top edge
        dict for {net x} $riser {
            if {$net ne $skip} { vb::arr::vline $net $x [expr {$H + 0.3}] $top "riser $net" }
            lappend ::vb::mac::M(pins) [list $net metal2 [expr {$x-0.07}] [expr {$top-0.3}] [expr {$x+0.07}] $top]
        }
        # trunks of each array row: the VIN nets and VOUT in the switches' row, RS_r
        for {set r 0} {$r < $R} {incr r} {
            set row [lindex $rb $r]
            foreach net [concat $vinet VOUT] {
                if {$net eq $skip} continue
                set d {}
                for {set c 0} {$c < $C} {incr c} {
                    foreach vin $vinet k [lsearch -all $vinet *] {
                        set g [expr {$tall ? "g${r}_${c}_$k" : "g${r}_$c"}]
                        if {$net eq "VOUT"} { lappend d [lrange [vb::mac::pinpt $g VOUT] 0 1] } \
                        elseif {$net eq $vin} { lappend d [lrange [vb::mac::pinpt $g VIN] 0 1] }
                    }
                }
                vb::arr::trunk $net [expr {$row + $tall}] $d [list [dict get $riser $net]]
            }
            set src [dict get $rowsrc $r]
            set net [vb::arr::srcnet $src]
            if {$net eq $skip} continue
            set d {}
            for {set c 0} {$c < $C} {incr c} { lappend d [lrange [vb::mac::pinpt n${r}_$c A] 0 1] }
            set cross {}
            if {[lindex $src 0] eq "pin"} { lappend d [lrange [vb::mac::pinpt {*}[lrange $src 1 2]] 0 1] } \
            else { lappend cross [dict get $spx $net] }
            vb::arr::trunk $net $row $d $cross
        }
        # a tall cell's pins to its switches
        foreach tr $owntr {
            lassign $tr net row pins
            if {$net ne $skip} { vb::arr::trunk $net $row [lmap p $pins {lrange [vb::mac::pinpt {*}$p] 0 1}] {} }
        }
        # decoder row: one trunk per column literal
        for {set k 0} {$k < $nc} {incr k} {
            foreach {net pin} [list A$k A A${k}_N Y] {
                if {$net eq $skip} continue
                set d [list [lrange [vb::mac::pinpt ia$k $pin] 0 1]]
                if {[dict exists $lit3 $net]} { foreach ip [dict get $lit3 $net] { lappend d [lrange [vb::mac::pinpt {*}$ip] 0 1] } }
                set cross {}
                dict for {c src} $colsrc { if {$src eq [list lit $net]} { lappend cross [dict get $csx $c] } }
                if {[llength $d] + [llength $cross] > 1} { vb::arr::trunk $net 0 $d $cross }
            }
        }
        # row-decoder inputs: a short met3 trunk per literal in the row, from its spine
        set byrow {}
        foreach t $taps {
            lassign $t net gi pin
            lassign [vb::mac::pinpt $gi $pin] x y row
            dict lappend byrow [list $row $net] [list $x $y]
        }
        dict for {k d} $byrow {
            lassign $k row net
            if {$net ne $skip} { vb::arr::trunk $net $row $d [list [dict get $spx $net]] }
        }
    }
    vb::mac::finish_macro

    set ports {}
    for {set k 0} {$k < $nb} {incr k} { lappend ports A$k }
    lappend ports {*}[lsort -unique $vinet] VOUT
    if {$tall} { lappend ports VGN VGP VDUT }
    lappend ports VGND VPWR
    if {$biased} { lappend ports $vnb $vpb }
    return [vb::mac::write $ref $ports]
}

# A tall cell's supplies (see above): VGND stripes and VDUT stubs in the blanks, VPWR and
# VGND straps on the tap columns of each access segment, VGN / VGP / VDUT met3 trunks to
# their risers.
proc vb::arr::tallwire {R C rb ns gap riser skip} {
    variable W3
    set H $::vb::T(height)
    set hr [expr {$::vb::T(rail_m1_w) / 2.0}]
    set taps $::vb::mac::M(taps)
    # straps: column c's access segment lies between tap columns 1+2c and 2+2c; the tap
    # column after the last cell (1+2C) takes a VPWR strap too, or the rails of the riser
    # segment's band rows (cut off by the cell) would float
    for {set c 0} {$c <= $C} {incr c} {
        foreach {net ti k0} [list VPWR [expr {1 + 2*$c}] 0 VGND [expr {2 + 2*$c}] 1] {
            if {($c == $C && $net eq "VGND") || $net eq $skip} continue
            vb::mac::strap $net [expr {[lindex $taps $ti] + 0.23}] $k0
        }
    }
    set drops {}   ;# {net y} -> x list (via2 points of the trunk at y)
    for {set r 0} {$r < $R} {incr r} {
        for {set c 0} {$c < $C} {incr c} {
            set x ${r}_$c
            lassign [dict get $::vb::mac::M(insts) x$x] cell - x0 w
            # the cell's rails: VGND at its local y 0, VDUT (its VPWR) at its top
            set yg [lindex [vb::mac::xf x$x 0 0] 1]
            set yv [lindex [vb::mac::xf x$x 0 [expr {$ns * $H}]] 1]
            foreach x1 [list [expr {$x0 - $gap}] [expr {$x0 + $w}]] {
                vb::mac::draw m1 [list $x1 [expr {$yg - $hr}] [expr {$x1 + $gap}] [expr {$yg + $hr}]] VGND
            }
            # VDUT: a stub down the left blank to its via, clear of the VGP trunks 0.75
            # either side of the rail (inside the macro at its top edge)
            set xv [expr {$x0 - 0.6}]
            set yd [expr {$yv - 1.5}]
            vb::mac::draw m1 [list [expr {$x0 - 0.9}] [expr {$yd - 0.2}] $x0 [expr {$yv + $hr}]] VDUT
            if {"VDUT" ne $skip} {
                lappend ::vb::mac::M(paint) [list via1 [expr {$xv-0.13}] [expr {$yd-0.13}] [expr {$xv+0.13}] [expr {$yd+0.13}]]
                dict lappend drops [list VDUT $yd] $xv
            }
            # VGN, VGP: a via2 on the bus under the label
            foreach net {VGN VGP} {
                if {$net eq $skip} continue
                lassign [vb::mac::pinpt x$x $net] px py
                vb::mac::draw m2 [list [expr {$px-0.185}] [expr {$py-0.14}] [expr {$px+0.185}] [expr {$py+0.14}]] $net
                dict lappend drops [list $net $py] $px
            }
        }
    }
    dict for {k xs} $drops {
        lassign $k net y
        set xs [lsort -real -unique $xs]
        set xe [dict get $riser $net]
        set sh [list [list m3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $W3/2}] [expr {$xe + 0.2}] [expr {$y + $W3/2}]]]
        foreach x [concat $xs $xe] {
            if {$net eq "VDUT" || $x == $xe} { lappend sh {*}[via2 $x $y] } \
            else { lappend sh [list via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]] }
        }
        vb::mac::try $net [list $sh] "$net trunk at y $y"
    }
}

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

# The output pin of a single-input cell (Y or X), from its hand-written schematic.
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

proc vb::array {args} {
    if {[llength $args] < 1} { vb::fail "vb::array: usage: vb::array {CELLS} ?-rows R? ?-cols C? ?-vbn VNB -vbp VPB? ?-name NAME?" }
    set cells [lindex $args 0]
    if {[llength $cells] == 0} { vb::fail "vb::array: no cells given" }
    set outp {}
    foreach c $cells {
        if {![file exists [file join $::vb::mac::root cells $c.tcl]]} { vb::fail "vb::array: unknown cell '$c'" }
        dict set outp $c [vb::arr::outpin $c]
    }
    set o [vb::mac::parse vb::array {-rows 4 -cols 8 -vbn {} -vbp {} -name {}} [lrange $args 1 end]]
    set R [vb::mac::posint vb::array -rows [dict get $o -rows]]
    set C [vb::mac::posint vb::array -cols [dict get $o -cols]]
    lassign [vb::mac::biasopts vb::array $o {VGND VPWR VIN VOUT {A[0-9]+(_N)?}}] biased vnb vpb
    set name [dict get $o -name]
    if {$name eq ""} { set name array_[join $cells _][expr {$biased ? "_bias" : ""}] }
    vb::mac::netname vb::array -name $name
    set nc [vb::arr::bits $C]
    set nr [vb::arr::bits $R]
    set nb [expr {$nc + $nr}]
    set site $::vb::T(site)

    vb::mac::begin $name $biased $vnb $vpb
    foreach c [concat $cells {nand2_1 nor2_1 inv_1 conb tgsw_1 tap tapbias biasend fill_1 fill_2 fill_4}] { vb::mac::cellinfo $c }
    set ref {}
    set gpads {}     ;# {net inst pin ?via?}: pins wired by this generator (not vb::mac)
    set taps {}      ;# {net inst pin}: row-decoder inputs, on their literal's spine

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
    for {set r 0} {$r < $R} {incr r} {
        set s {}
        set f 0
        foreach fc [vb::mac::fills $nsp] { lappend s [list sp${r}_[incr f] $fc 0] }
        set gates [dict get $rowgates $r]
        set src [dict get $rowsrc $r]
        if {[lindex $src 0] eq "pin"} {
            foreach i [vb::arr::order $gates [lindex $src 1]] { lappend s [list $i [lindex [lsearch -inline -index 0 $gates $i] 1] 0] }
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
            set cell [lindex [lsearch -inline -index 0 $gates $i] 1]
            if {$i eq [lindex $src 1]} break
            set pre [expr {$pre + [lindex [vb::mac::cellinfo $cell] 0]}]
        }
        set rc [lindex [lsearch -inline -index 0 $gates [lindex $src 1]] 1]
        set pp [dict get [lindex [vb::mac::cellinfo $rc] 1] [lindex $src 2]]
        set k [expr {($xB - $pre - ([lindex $pp 1] + [lindex $pp 3]) / 2.0) / $site}]
        dict set ck $c $k
        if {$k < -1e-6} { set shift [expr {max($shift, int(ceil(-$k - 1e-6)))}] }
    }
    set xB [expr {$xB + $shift * $site}]
    set split 0
    foreach cell $cells {
        set wc [lindex [vb::mac::cellinfo $cell] 0]
        if {$wsw + $wc > 25.0} { vb::fail "vb::array: $cell with tgsw_1 is [format %.2f [expr {$wsw + $wc}]] um wide, more than 25 um between taps" }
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
            set i [expr {$r * $C + $c}]
            set cell [lindex $cells [expr {$i % [llength $cells]}]]
            set sel {}
            set f 0
            foreach fc [vb::mac::fills $shift] { lappend sel [list n${r}_${c}_f[incr f] $fc 0] }
            lappend sel [list n${r}_$c nand2_1 0] [list i${r}_$c inv_1 0]
            set dut [list [list g${r}_$c tgsw_1 0] [list x${r}_$c $cell 0]]
            if {$split} {
                lset rows [expr {$r + 1}] end+1 $sel
                lset rows [expr {$r + 1}] end+1 $dut
            } else {
                lset rows [expr {$r + 1}] end+1 [concat $sel $dut]
            }
        }
    }
    # right end: room for the VIN and VOUT risers
    lset rows 0 end+1 [list {rv fill_4 0}]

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
    foreach c $cells {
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
                lassign $g gi gc ins
                set map [dict create]
                if {$gc eq "conb"} { dict set map LO nc_$gi }
                foreach {pin src} $ins {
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
            lappend gpads [list $rs n$t A] [list $cs n$t B] [list VIN g$t VIN] [list VOUT g$t VOUT]
            vb::mac::connect sb$t [list n$t Y] [list i$t A] [list g$t SB]
            vb::mac::connect s$t [list i$t Y] [list g$t S]
            if {[dict get $abridge $cell]} { lappend bridges [list da$t g$t DA x$t A] } \
            else { vb::mac::connect da$t [list g$t DA] [list x$t A] }
            vb::mac::connect dy$t [list x$t $y] [list g$t DY]
            lappend ref [vb::mac::refinst n$t nand2_1 [dict create A $rs B $cs Y sb$t]]
            lappend ref [vb::mac::refinst i$t inv_1 [dict create A sb$t Y s$t]]
            lappend ref [vb::mac::refinst g$t tgsw_1 [dict create S s$t SB sb$t VIN VIN VOUT VOUT DA da$t DY dy$t]]
            lappend ref [vb::mac::refinst x$t $cell [dict create A da$t $y dy$t]]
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

    # ---- the generator's own wiring (after every pad is drawn, before local routes)
    set damage $::vb::mac::damage
    set skip [expr {[lindex $damage 0] eq "drop" ? [lindex $damage 1] : ""}]
    foreach br $bridges {
        lassign $br net gi gp xi xp
        lassign [vb::mac::pinpt $gi $gp] x1 y
        lassign [vb::mac::pinpt $xi $xp] x2
        lappend ::vb::mac::M(paint) [list li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]]
    }
    vb::mac::route_all {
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
        # VIN and VOUT risers at the right end, pins on the top edge
        set xr [expr {[lindex $::vb::mac::M(segx) end] + 0.46}]
        set riser [dict create VIN $xr VOUT [expr {$xr + 0.92}]]
        dict for {net x} $riser {
            if {$net ne $skip} { vb::arr::vline $net $x [expr {$H + 0.3}] $top "riser $net" }
            lappend ::vb::mac::M(pins) [list $net metal2 [expr {$x-0.07}] [expr {$top-0.3}] [expr {$x+0.07}] $top]
        }
        # trunks of each array row: VIN, VOUT, RS_r
        for {set r 0} {$r < $R} {incr r} {
            set row [expr {$r + 1}]
            foreach net {VIN VOUT} {
                if {$net eq $skip} continue
                set d {}
                for {set c 0} {$c < $C} {incr c} { lappend d [lrange [vb::mac::pinpt g${r}_$c $net] 0 1] }
                vb::arr::trunk $net $row $d [list [dict get $riser $net]]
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
    lappend ports VIN VOUT VGND VPWR
    if {$biased} { lappend ports $vnb $vpb }
    return [vb::mac::write $ref $ports]
}

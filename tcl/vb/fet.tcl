# vb::fet -- a transistor from the kit's own sky130_fd_pr generator, as a handle.
#
#   set h [vb::fet nfet_01v8 -w 0.84 -l 0.15 -nf 2 -cont 2]
#
# The generator draws diffusion, gate and source/drain contacts; we ask it for no guard
# ring, no met1 vias and no gate contacts (the cell draws doubled gate contacts where
# its wiring wants them).  The handle is a dict in um, relative to the device origin:
#   type kind w l nf cell  sd {{x1 y1 x2 y2} ...}  gates {{x1 y1 x2 y2} ...}
#   diff {x1 y1 x2 y2}  cuts N (contact cuts per source/drain column)
# vb::place puts it in the cell being drawn and returns the handle in cell coordinates.

namespace eval vb {
    variable gencache
    ::array set gencache {}
}

proc vb::fail {msg} {
    return -code error -errorcode VB "vb: $msg"
}

proc vb::num {name v} {
    if {![string is double -strict $v]} { vb::fail "$name must be a number, got '$v'" }
    return $v
}

proc vb::fet {type args} {
    variable DEV
    if {![info exists DEV($type)]} {
        vb::fail "unknown device '$type' (known: [lsort [::array names DEV]])"
    }
    ::array set d $DEV($type)
    ::array set o {-w {} -l {} -nf 1 -cont 2}
    if {[llength $args] % 2} { vb::fail "vb::fet $type: options come in pairs: $args" }
    foreach {k v} $args {
        if {![info exists o($k)]} { vb::fail "vb::fet $type: unknown option '$k' (use -w -l -nf -cont)" }
        set o($k) $v
    }
    foreach k {-w -l} { if {$o($k) eq ""} { vb::fail "vb::fet $type: $k is required" } }
    set w [vb::num -w $o(-w)]; set l [vb::num -l $o(-l)]
    if {![string is integer -strict $o(-nf)] || $o(-nf) < 1} { vb::fail "vb::fet $type: -nf must be an integer >= 1, got '$o(-nf)'" }
    if {![string is integer -strict $o(-cont)] || $o(-cont) < 1} { vb::fail "vb::fet $type: -cont must be an integer >= 1, got '$o(-cont)'" }
    if {$w < $d(wmin) - 1e-9} { vb::fail "vb::fet $type: -w $w is below the kit minimum $d(wmin)" }
    if {$l < $d(lmin) - 1e-9} { vb::fail "vb::fet $type: -l $l is below the minimum $d(lmin)" }
    if {abs([vb::snap $w] - $w) > 1e-9 || abs([vb::snap $l] - $l) > 1e-9} {
        vb::fail "vb::fet $type: -w $w / -l $l are off the 0.005 um grid"
    }
    set nf $o(-nf)

    # Fingers are copies of a one-finger device at the contact pitch, sharing their
    # source/drain columns: the generator's own nf > 1 layout places gate contacts
    # whatever topc/botc say, and a cell wants its own.
    variable gencache
    set key "$type/$w/$l"
    if {![info exists gencache($key)]} {
        set cell [magic::gencell_makecell sky130::$d(gen) w $w l $l nf 1 m 1 \
                      guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0]
        if {$cell eq ""} { vb::fail "vb::fet $type: the kit generator returned no cell" }
        set gencache($key) [list $cell [vb::_geometry $cell $d(kind) $d(gate)]]
    }
    lassign $gencache($key) cell geo
    set sd1 [dict get $geo sd]
    set pitch [expr {[vb::cx [lindex $sd1 1]] - [vb::cx [lindex $sd1 0]]}]
    set sd {}; set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        set dx [expr {$k * $pitch}]
        lappend gates [vb::shift [lindex [dict get $geo gates] 0] $dx 0]
        lappend sd [vb::shift [lindex $sd1 0] $dx 0]
    }
    lappend sd [vb::shift [lindex $sd1 1] [expr {($nf - 1) * $pitch}] 0]
    lassign [dict get $geo diff] x1 y1 x2 y2
    set h [dict create type $type kind $d(kind) w $w l $l nf $nf cell $cell want $o(-cont) \
               pitch $pitch sd $sd gates $gates \
               diff [list $x1 $y1 [expr {$x2 + ($nf - 1) * $pitch}] $y2]]
    # Cuts per source/drain column: Magic cuts the contact area on a 0.34 um pitch.
    set c [lindex $sd 0]
    dict set h cuts [vb::ncuts [expr {[lindex $c 3] - [lindex $c 1]}]]
    return $h
}

# Read the generated cell's rectangles (no Magic proc returns terminal boxes).
proc vb::_geometry {cell kind gatetype} {
    set tmp [file join $::vb::builddir gen [pid]]
    file mkdir $tmp
    cellname filepath $cell [file normalize $tmp]
    writeall force $cell
    set f [open [file join $tmp $cell.mag]]
    set layer ""
    set u 0.01
    ::array set r {}
    while {[gets $f line] >= 0} {
        # sky130A: one lambda is 0.01 um; "magscale a b" makes a unit a/b lambda.
        if {[regexp {^magscale (\d+) (\d+)} $line -> ma mb]} { set u [expr {0.01 * $ma / double($mb)}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            lappend r($layer) [list [expr {$a*$u}] [expr {$b*$u}] [expr {$c*$u}] [expr {$e*$u}]]
        }
    }
    close $f
    set dc [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set df [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    foreach need [list $dc $df $gatetype] {
        if {![info exists r($need)]} { vb::fail "generated cell $cell has no $need" }
    }
    set sd [lsort -real -index 0 $r($dc)]
    set gates [lsort -real -index 0 $r($gatetype)]
    set diff [vb::bbox [concat $r($df) $r($dc) $r($gatetype)]]
    return [dict create sd $sd gates $gates diff $diff]
}

proc vb::bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rc $rects {
        lassign $rc a b c e
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$e)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Place a handle in the cell being drawn and flatten it there.
#   vb::place $h -x X    x of the centre of the first gate finger
#                -y Y    default: nfet diff bottom at ndiff_bot, pfet diff top at pdiff_top
# Returns the handle in cell coordinates.
proc vb::place {h args} {
    variable T
    ::array set o {-x {} -y {}}
    foreach {k v} $args {
        if {![info exists o($k)]} { vb::fail "vb::place: unknown option '$k'" }
        set o($k) $v
    }
    if {$o(-x) eq ""} { vb::fail "vb::place: -x is required" }
    lassign [lindex [dict get $h gates] 0] g1 - g2 -
    lassign [dict get $h diff] dx1 dy1 dx2 dy2
    set dx [vb::snap [expr {$o(-x) - ($g1 + $g2) / 2.0}]]
    if {$o(-y) ne ""} {
        set dy [vb::snap [expr {$o(-y) - $dy1}]]
    } elseif {[dict get $h kind] eq "n"} {
        set dy [vb::snap [expr {$T(ndiff_bot) - $dy1}]]
    } else {
        set dy [vb::snap [expr {$T(pdiff_top) - $dy2}]]
    }
    variable ninst
    for {set k 0} {$k < [dict get $h nf]} {incr k} {
        incr ninst
        vb::iubox [expr {$dx + $k * [dict get $h pitch]}] $dy [expr {$dx + $k * [dict get $h pitch]}] $dy
        select clear
        getcell [dict get $h cell] child 0 0
        identify vbdev$ninst
        flatten -doinplace vbdev$ninst
        select clear
    }
    set p $h
    foreach k {sd gates} {
        set l {}
        foreach rc [dict get $h $k] { lappend l [vb::shift $rc $dx $dy] }
        dict set p $k $l
    }
    dict set p diff [vb::shift [dict get $h diff] $dx $dy]
    variable placed
    lappend placed $p
    return $p
}

proc vb::cx {rc} { lassign $rc a - c -; return [expr {($a+$c)/2.0}] }
proc vb::shift {rc dx dy} {
    lassign $rc a b c e
    return [list [expr {$a+$dx}] [expr {$b+$dy}] [expr {$c+$dx}] [expr {$e+$dy}]]
}

# Accessors on a placed handle.
proc vb::sdx {h i} { lassign [lindex [dict get $h sd] $i] a - c -; return [expr {($a+$c)/2.0}] }
proc vb::gx  {h i} { lassign [lindex [dict get $h gates] $i] a - c -; return [expr {($a+$c)/2.0}] }
proc vb::sdbox {h i} { return [lindex [dict get $h sd] $i] }
proc vb::gbox {h i} { return [lindex [dict get $h gates] $i] }

# vb::route -- small wiring helpers for cells wider than one stage.
#
#   vb::sdjoin $h1 i1 $h2 i2   join source/drain column i1 of placed handle h1 and
#                              column i2 of h2 (same kind, same row, a gap between their
#                              diffusions smaller than the diff spacing): diffusion is
#                              filled between the two devices (never over a contact) and
#                              li1 bridges the two contact strips.  Returns the x of the
#                              midpoint between the columns.
#   vb::m1h y x1 x2 [w]        met1 line centred on y from x1 to x2 (default w 0.14)
#   vb::m1v x y1 y2 [w]        met1 line centred on x from y1 to y2

proc vb::sdjoin {h1 i1 h2 i2} {
    if {[dict get $h1 kind] ne [dict get $h2 kind]} { vb::fail "vb::sdjoin: devices of different kinds" }
    lassign [vb::sdbox $h1 $i1] ax1 ay1 ax2 ay2
    lassign [vb::sdbox $h2 $i2] bx1 by1 bx2 by2
    if {$bx1 < $ax2} { vb::fail "vb::sdjoin: column $i2 of the second device is not right of column $i1 of the first" }
    lassign [dict get $h1 diff] - dy1 - dy2
    set layer [expr {[dict get $h1 kind] eq "n" ? "ndiff" : "pdiff"}]
    # diffusion between the contacts only (painting diff over a contact would erase it)
    if {$bx1 - $ax2 > 0.01} { vb::rect $layer [expr {$ax2 + 0.005}] $dy1 [expr {$bx1 - 0.005}] $dy2 }
    # li1 over the full strips (the generator's li1 passes the cuts by li_encl1)
    variable T
    set e $T(li_encl1)
    vb::li $ax1 [expr {min($ay1,$by1) - $e}] $bx2 [expr {max($ay2,$by2) + $e}]
    return [expr {($ax1 + $bx2) / 2.0}]
}

proc vb::m1h {y x1 x2 {w 0.14}} {
    vb::m1 [expr {min($x1,$x2) - $w/2.0}] [expr {$y - $w/2.0}] [expr {max($x1,$x2) + $w/2.0}] [expr {$y + $w/2.0}]
}
proc vb::m1v {x y1 y2 {w 0.14}} {
    vb::m1 [expr {$x - $w/2.0}] [expr {min($y1,$y2) - $w/2.0}] [expr {$x + $w/2.0}] [expr {max($y1,$y2) + $w/2.0}]
}

# vb::pair -- two adjacent gate fingers g and g+1 of placed handle h, on either side of
# source/drain column c, tied by a poly bridge at y and one doubled poly contact laid
# along the bridge over column c.  Returns the li1 box of the contact.
#
#   vb::pair $h 3 4 1.87
proc vb::pair {h g c y} {
    variable T
    lassign [vb::gbox $h $g] x1 - - -
    lassign [vb::gbox $h [expr {$g + 1}]] - - x2 -
    set x [vb::sdx $h $c]
    if {$x <= $x1 || $x >= $x2} { vb::fail "vb::pair: column $c is not between gates $g and [expr {$g + 1}]" }
    vb::gate $h $g $y
    vb::gate $h [expr {$g + 1}] $y
    set hp [expr {$T(licon) / 2.0 + $T(poly_encl)}]
    vb::poly $x1 [expr {$y - $hp}] $x2 [expr {$y + $hp}]
    return [vb::pc $x $y 2 h]
}

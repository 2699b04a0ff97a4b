# biasend: the end-cap of a body-bias island (docs/bias.md), drawn as the right-hand
# end (island to the left of x 0); the left end is the same cell mirrored in x, and
# the island's lower row mirrors it in y.  From the island side outwards:
#   0 .. xn        p-well: the island's isolated p-well reaches the cell edge, so an
#                  nfet of the neighbour (>= 0.145 inside it) stays 0.34 + margin from
#                  the nwell column
#   xn .. xo       the ring's nwell column, from end_y0 (0.66) above VGND to the top,
#                  joined to the row's nwell band: it covers the deep-nwell edge (at
#                  xd, drawn by the island) by 1.03 inside and 0.40 outside; the island
#                  closes the column across VGND (a plain row sharing VGND keeps its
#                  nfets 0.34 from the column, and two such columns 1.27 apart)
#   xo .. xs       the well break: no nwell, so the next nwell is >= 4.5 (+ margin)
#                  from the deep nwell (nwell.7)
#   xs .. end      a plain-row stub: nwell band with an n-tap to VPWR and a p-tap to
#                  VGND in the last site (as in tap).  The p-tap ties the substrate
#                  around the island (LU.2 for the cells outside it); the stub is wide
#                  enough (>= 0.84, nwell.1) to stand alone, so any plain cell (or none)
#                  may follow.
# No devices, no pwell paint (the substrate is VGND through the p-tap; in an island the
# strip 0 .. xn is part of the isolated p-well).  The ring is tied to VPB by the tapbias cells next to the end-caps (it is
# the same nwell as the rows' bands).
vb::cell biasend $::vb::BIAS(end_sites) {
    set H $::vb::T(height); set ny $::vb::T(nwell_y)
    set xn [vb::bias_x xn]; set xo [vb::bias_x xo]; set xs [vb::bias_x xs]; set we [vb::bias_x we]
    set y0 $::vb::BIAS(end_y0)
    vb::rect nwell $xn $y0 $xo $H
    vb::rect nwell 0 $ny $xo $H
    vb::pin VPB nwell 0 $ny $xo $H inout power
    # The stub: nwell overhangs the outer edge by 0.04 as tap's does.
    vb::rect nwell $xs $ny [expr {$we + 0.04}] $H
    set x0 [expr {$we - $::vb::T(site)}]
    vb::rect psubdiff [expr {$x0+0.145}] 0.15 [expr {$x0+0.315}] 0.90
    vb::rect psubdiffcont [expr {$x0+0.145}] 0.27 [expr {$x0+0.315}] 0.78
    vb::li [expr {$x0+0.145}] 0 [expr {$x0+0.315}] 0.86
    vb::rect nsubdiff [expr {$x0+0.145}] 3.15 [expr {$x0+0.315}] 3.90
    vb::rect nsubdiffcont [expr {$x0+0.145}] 3.27 [expr {$x0+0.315}] 3.78
    vb::li [expr {$x0+0.145}] 3.19 [expr {$x0+0.315}] $H
} [vb::bias_end_opts]

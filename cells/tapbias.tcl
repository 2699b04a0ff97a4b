# tapbias: the only way VNB and VPB enter the wells.  A p-tap (bottom) and an n-tap
# (top) in the column of site 0, each taken up li1 -> two mcons -> met1 -> via1 to its own
# vertical met2 strap: VNB over site 0, VPB over site 1, both the full cell height, so
# the straps of a tapbias in the row above or below (mirrored) continue them.  Neither
# tap touches a rail.  In an island (docs/bias.md) the p-tap is in the isolated p-well
# and the n-tap in the ring nwell; in a plain row it would tie VNB to the substrate
# (VGND), so tapbias belongs in islands.
#
# Implants as in tap: a psdm block around the p-tap and an nsdm block around the
# n-tap in site 0, 0.125 past each tap; site 1 keeps the row's bands.
vb::cell tapbias 2 {
    set x [vb::tx 0]
    set xp [expr {$::vb::BIAS(vpb_x)}]
    set xn [expr {$::vb::BIAS(vnb_x)}]
    set hs [expr {$::vb::BIAS(strap_w) / 2.0}]
    # p-tap: clear of the VGND li1 rail by 0.19 (li1 0.17 + margin).
    vb::rect psubdiff 0.145 0.35 0.315 1.10
    vb::rect psubdiffcont 0.145 0.47 0.315 0.98
    vb::li 0.145 0.39 0.315 1.06
    vb::mcon $x 0.74 2 v
    vb::rect via1 [expr {$xn-$hs}] 1.13 [expr {$xn+$hs}] 1.39
    vb::m1 [expr {$xn-$hs}] 0.445 [expr {$xn+$hs}] 1.42
    # n-tap: inside the nwell, its li1 clear of the VPWR rail.
    vb::rect nsubdiff 0.145 2.75 0.315 3.50
    vb::rect nsubdiffcont 0.145 2.87 0.315 3.38
    vb::li 0.145 2.79 0.315 3.46
    vb::mcon $x 3.095 2 v
    vb::rect via1 [expr {$xp-$hs}] 2.965 [expr {$xp+$hs}] 3.225
    vb::m1 0.115 2.80 0.345 3.39
    vb::m1 0.115 2.935 [expr {$xp+$hs}] 3.255
    # met2 straps, the full height.
    vb::rect metal2 [expr {$xn-$hs}] 0 [expr {$xn+$hs}] 4.08
    vb::rect metal2 [expr {$xp-$hs}] 0 [expr {$xp+$hs}] 4.08
    vb::pin VNB metal2 [expr {$xn-$hs}] 0 [expr {$xn+$hs}] 4.08 inout ground
    vb::pin VPB metal2 [expr {$xp-$hs}] 0 [expr {$xp+$hs}] 4.08 inout power
} {class {CORE WELLTAP} implants {
    {PSDM 0 0    0.46 1.23} {NSDM 0 1.23 0.46 2.04}
    {PSDM 0 2.04 0.46 2.62} {NSDM 0 2.62 0.46 4.08} {HVTP 0 2.04 0.46 2.62}
    {NSDM 0.46 0 0.92 2.04} {PSDM 0.46 2.04 0.92 4.08} {HVTP 0.46 2.04 0.92 4.08}}}

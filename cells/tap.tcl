# tap: ties the nwell to VPWR (n-tap under VPWR) and the substrate to VGND (p-tap over
# VGND).  Implants: a psdm block around the p-tap and an nsdm block around the n-tap,
# each 0.125 um past its tap, the rest continuing the row's bands; the blocks meet the
# neighbours' bands only along edges, never corner to corner.
vb::cell tap 1 {
    set x [vb::tx 0]
    # p-tap: two cuts stacked, 0.12 um of tap past the cuts along the stack (licon.7).
    vb::rect psubdiff 0.145 0.15 0.315 0.90
    vb::rect psubdiffcont 0.145 0.27 0.315 0.78
    vb::li 0.145 0 0.315 0.86
    # n-tap: inside the nwell by 0.18 (top edge of the nwell is the cell edge).
    vb::rect nsubdiff 0.145 3.15 0.315 3.90
    vb::rect nsubdiffcont 0.145 3.27 0.315 3.78
    vb::li 0.145 3.19 0.315 4.08
    # The nwell overhangs both side edges (as the row's nwell does anyway) so a tap at
    # the end of a row still encloses its n-tap by 0.18 um.
    vb::rect nwell -0.04 2.04 0.50 4.08
} {class {CORE WELLTAP} implants {
    {PSDM 0 0    0.46 1.03} {NSDM 0 1.03 0.46 2.04}
    {PSDM 0 2.04 0.46 3.02} {NSDM 0 3.02 0.46 4.08} {HVTP 0 2.04 0.46 3.02}}}

# nti_1: negative ternary inverter: Y = 1.8 V for A at 0 V, 0 V for A at 0.9 and
# 1.8 V (levels 0 / 0.9 / 1.8 V, VDD 1.8 V).  An inverter plus an nfet in parallel
# with its pull-down (gate A): a strong pull-down against a long, weak hvt pfet puts
# the switching point below the mid level.  Body-bias cell (docs/bias.md): nfet bodies
# VNB, pfet body VPB; pfet diffusion ends at y 3.66.
#
# Sizing (schematic, combined models, 27 C, gmin 1e-15; positive bias = forward,
# VNB = +b, VPB = 1.8 - b; verify/ternary_sizing.py):
#   inverter nfet + added nfet: nfet_01v8 0.8 / 0.15 each (one 2-finger device)
#   pfet_01v8_hvt 0.42 / 4
# VOUT at VIN 0.9 V = 0.000 V at tt/ss/ff/sf/fs for every bias from -0.8 to +0.4 V;
# switching point 0.43-0.66 V (forward bias lowers it).
# The pfet (W 0.42) has one contact per column: too narrow for two.
#
# Columns: nfet c0 0.29 VGND, c1 0.73 Y, c2 1.17 VGND; the pfet's gate is 4 um of poly
# above them, VPWR column 0.54, Y column 4.83 (track 10).  A: every gate on a poly
# strap at track 4 with its contact at track 4 (x 2.07); Y: an li1 strap at y
# 1.95-2.12 from the nfet drain to the pfet drain column.
vb::cell nti_1 12 {
    set ptop $::vb::BIAS(pdiff_top)
    set n [vb::place [vb::fet nfet_01v8 -w 0.8 -l 0.15 -nf 2] -x 0.51]
    set p [vb::place [vb::fet pfet_01v8_hvt -w 0.42 -l 4 -nf 1] -x [expr {[vb::tx 10] - 2.145}] -y [expr {$ptop - 0.42}]]
    vb::torail $n 0; vb::torail $n 2
    vb::torail $p 0
    vb::bias_clipwell
    # Y
    vb::sdli $n 1 2.12
    vb::sdli $p 1 1.95
    vb::li [expr {[vb::sdx $n 1] - 0.085}] 1.95 [expr {[vb::sdx $p 1] + 0.085}] 2.12
    vb::spin Y 10 6 output
    # A
    vb::gatepc $n {0 1} [vb::tx 4] [vb::ty 4] 2 h
    vb::gatepc $p 0 [vb::tx 4] [vb::ty 4] 2 h
    vb::spin A 4 4 input
}

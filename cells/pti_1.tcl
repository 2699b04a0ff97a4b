# pti_1: positive ternary inverter: Y = 1.8 V for A at 0 and 0.9 V, 0 V for A at 1.8 V
# (levels 0 / 0.9 / 1.8 V, VDD 1.8 V).  An inverter plus a pfet in parallel with its
# pull-up (gate A): a strong hvt pull-up against a long, weak nfet puts the switching
# point above the mid level.  Body-bias cell (docs/bias.md): nfet body VNB, pfet
# bodies VPB; pfet diffusion ends at y 3.66.
#
# Sizing (schematic, combined models, 27 C, gmin 1e-15; positive bias = forward,
# VNB = +b, VPB = 1.8 - b; verify/ternary_sizing.py):
#   inverter pfet + added pfet: pfet_01v8_hvt 3 x 1.33 / 0.15 each (one 6-finger device)
#   nfet_01v8 0.42 / 8
# VOUT at VIN 0.9 V >= 1.71 V at tt/ss/ff/sf/fs for every bias from -0.4 to +0.4 V
# (-0.8 V: >= 1.44 V, sf the worst); switching point (VOUT = 0.9 V) 0.93-1.23 V.
# 4 pfet fingers gave 0.94 V at sf -0.4 V; 8 fingers with the nfet at L 4 gave 1.49 V.
# The nfet (W 0.42) has one contact per column: too narrow for two.
#
# Columns: pfet c0..c6 at 0.29 + 0.44 k (even VPWR, odd Y); the nfet's gate is 8 um
# of poly under them, VGND column 0.68, Y column 8.97 (track 19).  A: every gate on a
# poly strap at track 4 with its contact at track 1; Y: an li1 strap at y 1.95-2.12
# from the pfet drains to the nfet drain column.
vb::cell pti_1 21 {
    set ptop $::vb::BIAS(pdiff_top)
    set p [vb::place [vb::fet pfet_01v8_hvt -w 1.33 -l 0.15 -nf 6] -x 0.51 -y [expr {$ptop - 1.33}]]
    set n [vb::place [vb::fet nfet_01v8 -w 0.42 -l 8 -nf 1] -x [expr {[vb::tx 19] - 4.145}]]
    foreach i {0 2 4 6} { vb::torail $p $i }
    vb::torail $n 0
    vb::bias_clipwell
    # Y
    foreach i {1 3 5} { vb::sdli $p $i 1.95 }
    vb::sdli $n 1 2.12
    vb::li [expr {[vb::sdx $p 1] - 0.085}] 1.95 [expr {[vb::sdx $n 1] + 0.085}] 2.12
    vb::spin Y 19 4 output
    # A
    vb::gatepc $p {0 1 2 3 4 5} [vb::tx 1] [vb::ty 4] 2 h
    vb::gatepc $n 0 [vb::tx 1] [vb::ty 4] 2 h
    vb::spin A 1 4 input
}

# inv_lvt_1: Y = !A, near-threshold inverter for a 0.4 V supply.  All devices lvt at
# L 0.35: eight nfet_01v8_lvt fingers of 0.65 (Wn 5.2) and one pfet_01v8_lvt of 0.42.
# Sizing rule: Wn/Wp = 12.4.  At 0.4 V the lvt pfet (|Vt| ~0.37 V) out-drives the lvt
# nfet (Vt ~0.52 V) about 27x per device at these widths (0.66 uA vs 24 nA), so the
# pull-down is made of many fingers.  sim/lvt_sizing.sh, FO1 chain at 0.4 V, tt, 27 C,
# schematic (no parasitics): tpfall 25.4 ns, tprise 12.9 ns (rise/fall 0.51).  Exact
# balance is not reachable with width alone: with self-loading the ratio saturates
# (16 fingers 0.56, 64 fingers of 0.95 only 0.67) while both delays grow; 8 fingers
# is the knee.  0.65 fingers keep two diffusion cuts (0.42 would give one).
# Columns c0..c8 at 0.43 + 0.64 k: even columns VGND, odd columns Y; the pfet sits
# over gate 4 (VPWR over c4, Y over c5) and low in the nwell (diffusion 3.05-3.47) so
# its lvtn stays 0.43 um from the top edge (hvtp of a mirrored row above).
# Implants: no hvtp; an lvtn band over the nfet half, edge to edge, so lvt nfets of a
# mirrored row below merge with it across VGND; the pfet's lvtn comes from Magic.
set lvt_W [expr {13 * 0.46}]
vb::cell inv_lvt_1 13 {
    set n [vb::place [vb::fet nfet_01v8_lvt -w 0.65 -l 0.35 -nf 8] -x 0.75]
    set p [vb::place [vb::fet pfet_01v8_lvt -w 0.42 -l 0.35] -x [vb::gx $n 4] -y 3.05]
    foreach i {0 2 4 6 8} { vb::torail $n $i }
    vb::torail $p 0
    # Y: odd nfet columns up to the strap at track 4; c5 on up to the pfet drain.
    foreach i {1 3 7} { vb::sdli $n $i 1.615 }
    lassign [vb::sdbox $n 5] x1 y1 x2 -
    lassign [vb::sdbox $p 1] - - - y2
    vb::li $x1 $y1 $x2 $y2
    vb::li [expr {[vb::sdx $n 1] - 0.085}] 1.445 [expr {[vb::sdx $n 7] + 0.085}] 1.615
    vb::spin Y 3 4 output
    # A: every finger and the pfet gate on one poly strap, contact over c0.
    vb::gate $p 0 1.70
    set pad [vb::gatepc $n {0 1 2 3 4 5 6 7} [vb::sdx $n 0] 1.70]
    vb::li 0.145 1.445 [lindex $pad 2] 1.615
    vb::spin A 0 4 input
} [list implants [list [list NSDM 0 0 $lvt_W 2.04] [list PSDM 0 2.04 $lvt_W 4.08] \
                       [list LVTN 0 0 $lvt_W 1.25]]]

# nand2_lvt_1: Y = !(A & B), near-threshold nand for a 0.4 V supply.  All devices lvt
# at L 0.35.  Pull-down: one strip of 16 nfet_01v8_lvt fingers of 0.65 forming 8 series
# pairs (A at VGND, B at Y); pull-up: two parallel pfet_01v8_lvt of 0.42.
# Sizing rule: Wn/Wp = 12.4 per input device, as in inv_lvt_1 (each input has 8 fingers,
# Wn 5.2, against its 0.42 pfet).  The stack halves the pull-down, so this cell falls
# about 2x slower than inv_lvt_1; matching the inverter's fall would need 32 fingers.
# sim/lvt_sizing.sh, FO1 chain at 0.4 V, tt, 27 C, schematic: input A tpfall 55.0 ns /
# tprise 19.4 ns (0.35), input B 44.0 / 17.7 ns (0.40).
# Columns c0..c16 at 0.40 + 0.64 k: VGND n Y n VGND n Y n ... (c0, c4, c8, c12, c16
# VGND; c2, c6, c10, c14 Y; odd columns the pairs' middle nodes, each shared by one A
# finger and one B finger).  Gates g0..g15: A B B A  A B B A ...; A pairs meet over the
# VGND columns, B pairs over the Y columns, each on a doubled poly contact; the lone A
# gates g0 and g15 have theirs offset outwards.  A on an li1 strap at track 5, B at
# track 7, Y on met1 (strap at y 1.30, up at c9 to the pfet drain).  The pfets sit over
# g8 (A) and g9 (B), VPWR / Y / VPWR over c8 / c9 / c10, low in the nwell (diffusion
# 3.05-3.47) so their lvtn stays 0.43 um from the top edge.
# Implants: no hvtp; an lvtn band over the nfet half, edge to edge (see inv_lvt_1).
set lvt_W [expr {24 * 0.46}]
vb::cell nand2_lvt_1 24 {
    set n [vb::place [vb::fet nfet_01v8_lvt -w 0.65 -l 0.35 -nf 16] -x 0.72]
    set p [vb::place [vb::fet pfet_01v8_lvt -w 0.42 -l 0.35 -nf 2] -x [vb::gx $n 8] -y 3.05]
    foreach i {0 4 8 12 16} { vb::torail $n $i }
    vb::torail $p 0
    vb::torail $p 2
    # Y: nfet Y columns up to two mcons each, met1 strap, met1 up to the pfet drain.
    foreach i {2 6 10 14} {
        vb::sdli $n $i 1.565
        vb::mcon [vb::sdx $n $i] 1.30 2 v
    }
    vb::m1 [expr {[vb::sdx $n 2] - 0.115}] 1.185 [expr {[vb::sdx $n 14] + 0.115}] 1.415
    vb::sdli $p 1 2.825
    vb::mcon [vb::sdx $p 1] 3.14 2 v
    vb::m1 [expr {[vb::sdx $p 1] - 0.115}] 1.185 [expr {[vb::sdx $p 1] + 0.115}] 3.465
    # Y pin at track (20, 3), beside c14.
    vb::li [expr {[vb::sdx $n 14] - 0.085}] 1.105 [expr {[vb::tx 20] + 0.085}] 1.275
    vb::spin Y 20 3 output
    # Gates of the pfets run straight down into g8 and g9.
    vb::gate $p 0 [lindex [vb::gbox $n 8] 3]
    vb::gate $p 1 [lindex [vb::gbox $n 9] 3]
    # A: pairs over c4, c8, c12; lone g0 and g15 offset outwards; strap at track 5.
    set yA [vb::ty 5]
    foreach {g c} {3 4 7 8 11 12} { vb::pair $n $g $c $yA }
    set pa0 [vb::gatepc $n 0 [expr {[vb::gx $n 0] - 0.16}] $yA 2 h]
    set pa1 [vb::gatepc $n 15 [expr {[vb::gx $n 15] + 0.16}] $yA 2 h]
    vb::li [lindex $pa0 0] [expr {$yA - 0.085}] [lindex $pa1 2] [expr {$yA + 0.085}]
    vb::spin A 1 5 input
    # B: pairs over c2, c6, c10, c14; strap at track 7.
    set yB [vb::ty 7]
    foreach {g c} {1 2 5 6 9 10 13 14} { vb::pair $n $g $c $yB }
    vb::li [expr {[vb::sdx $n 2] - 0.335}] [expr {$yB - 0.085}] [expr {[vb::sdx $n 14] + 0.335}] [expr {$yB + 0.085}]
    vb::spin B 3 7 input
} [list implants [list [list NSDM 0 0 $lvt_W 2.04] [list PSDM 0 2.04 $lvt_W 4.08] \
                       [list LVTN 0 0 $lvt_W 1.25]]]

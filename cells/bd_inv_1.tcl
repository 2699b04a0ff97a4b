# bd_inv_1: Y = !A, bulk-driven (issue 11, tcl/vb/bd.tcl).  A drives the body of both
# devices: one island (deep nwell, its nwell and isolated p-well, all on A).  Gates on
# bias pins: nfet gates VGN, pfet gates VGP (stated bias VGN = VPWR, VGP = VGND).
# Sizing (schematic, lvt, L 0.35, VDD 0.4 V, VGN 0.4 / VGP 0): with both devices always
# on, A only moves their thresholds (~0.1 V each way), so the n/p current ratio sets the
# trip point: Wn 7 (4 x 1.75) against Wp 0.42 puts it near VDD/2 at tt and keeps a chain
# of four restoring at tt and ss (sim/bd.py).
vb::bd_cell bd_inv_1 {
    {A {{nfet_01v8_lvt 1.75 4 0.35 {VGND Y VGND Y VGND}}}
       {{pfet_01v8_lvt 0.42 1 0.35 {VPWR Y}}} 0}
} {VGN Y} {VGP Y}

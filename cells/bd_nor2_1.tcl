# bd_nor2_1: Y = !(A | B), bulk-driven (tcl/vb/bd.tcl).  One island per input: island A
# holds nA (VGND -> Y) and pA (VPWR -> m), island B holds nB (VGND -> Y) and pB (m -> Y).
# Gates on VGN (nfets) / VGP (pfets).
# Sizing (schematic, lvt, L 0.35, 0.4 V, VGN 0.4 / VGP 0): series pfets of 0.84 against
# nfets of 2 x 1.75 (Wn 3.5): high 0.366 / 0.362 V, low 0.030 / 0.011 V at tt / ss
# (pfets of 0.42 with Wn 3.5 give only 0.30 V high at ss).
vb::bd_cell bd_nor2_1 {
    {A {{nfet_01v8_lvt 1.75 2 0.35 {VGND Y VGND}}}
       {{pfet_01v8_lvt 0.84 1 0.35 {VPWR m}}} 0}
    {B {{nfet_01v8_lvt 1.75 2 0.35 {VGND Y VGND}}}
       {{pfet_01v8_lvt 0.84 1 0.35 {m Y}}} 0}
} {VGN Y} {VGP m Y}

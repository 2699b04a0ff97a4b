# bd_nand2_1: Y = !(A & B), bulk-driven (tcl/vb/bd.tcl).  One island per input: island A
# holds nA (VGND -> m) and pA (VPWR -> Y), island B holds nB (m -> Y) and pB (VPWR -> Y);
# every device's body is its island's input.  Gates on VGN (nfets) / VGP (pfets).
# Sizing (schematic, lvt, L 0.35, 0.4 V, VGN 0.4 / VGP 0, inputs at a bd_inv_1's levels
# 0.025 / 0.365 V): series nfets of 12 x 1.75 (Wn 21) each against pfets of 0.42;
# extracted bench: Wn 14 (8 x 1.75) left 0.087 V low at tt (ss high 0.356 V), so 12 x 1.75
# (Wn 21); Wn 10.5 left 0.21 V low at tt.  Levels: reports/bulk_driven.md.
vb::bd_cell bd_nand2_1 {
    {A {{nfet_01v8_lvt 1.75 12 0.35 {VGND m VGND m VGND m VGND m VGND m VGND m VGND}}}
       {{pfet_01v8_lvt 0.42 1 0.35 {VPWR Y}}} 0}
    {B {{nfet_01v8_lvt 1.75 12 0.35 {m Y m Y m Y m Y m Y m Y m}}}
       {{pfet_01v8_lvt 0.42 1 0.35 {VPWR Y}}} 0}
} {VGN m Y} {VGP Y}

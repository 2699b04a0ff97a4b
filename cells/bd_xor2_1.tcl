# bd_xor2_1: Y = A ^ B, bulk-driven (tcl/vb/bd.tcl), as Y = NOR(AND(A, B), NOR(A, B)):
#   N1 = NAND(A, B)   (as bd_nand2_1)     N3 = NOR(A, B)   (as bd_nor2_1)
#   N2 = !N1          (as bd_inv_1)       Y  = NOR(N2, N3) (as bd_nor2_1)
# Every stage is a plain bulk-driven gate, so each restores its levels.  A one-stage
# static CMOS XOR on A, B, !A, !B was tried first (schematic, 0.4 V): its pull-up and
# pull-down are both two in series with one device only partly off, and no n/p ratio
# gave both levels at tt (Wn 7: low 0.25 V; Wn 14: high 0.27 V).
# Five islands, one per net that drives a body: A, B (pins), N1, N2, N3 (their taps
# reach them through the upper bus).  Island A's NAND and NOR nfets share VGND and are
# one 14-finger strip.  Gates on VGN / VGP.
vb::bd_cell bd_xor2_1 {
    {A  {{nfet_01v8_lvt 1.75 14 0.35 {VGND m VGND m VGND m VGND m VGND m VGND m VGND N3 VGND}}}
        {{pfet_01v8_lvt 0.42 1 0.35 {N1 VPWR}} {pfet_01v8_lvt 0.84 1 0.35 {VPWR m5}}} 0}
    {B  {{nfet_01v8_lvt 1.75 12 0.35 {m N1 m N1 m N1 m N1 m N1 m N1 m}} {nfet_01v8_lvt 1.75 2 0.35 {VGND N3 VGND}}}
        {{pfet_01v8_lvt 0.42 1 0.35 {N1 VPWR}} {pfet_01v8_lvt 0.84 1 0.35 {m5 N3}}} 0}
    {N1 {{nfet_01v8_lvt 1.75 4 0.35 {VGND N2 VGND N2 VGND}}}
        {{pfet_01v8_lvt 0.42 1 0.35 {VPWR N2}}} 1}
    {N2 {{nfet_01v8_lvt 1.75 2 0.35 {VGND Y VGND}}}
        {{pfet_01v8_lvt 0.84 1 0.35 {VPWR m6}}} 1}
    {N3 {{nfet_01v8_lvt 1.75 2 0.35 {VGND Y VGND}}}
        {{pfet_01v8_lvt 0.84 1 0.35 {m6 Y}}} 1}
} {VGN m N1 N2 N3 Y} {VGP m5 m6 N1 N2 N3 Y}

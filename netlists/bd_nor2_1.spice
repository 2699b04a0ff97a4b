* vb__bd_nor2_1: Y = !(A | B), bulk-driven; source, not derived from the layout (LVS compares the layout's extraction with it).  Each input is the body
* of its own devices; nfet gates VGN, pfet gates VGP.  lvt, L 0.35: parallel nfets
* 2 x 1.75 each, series pfets 0.84 (A at VPWR).
.subckt vb__bd_nor2_1 A B VGN VGND VGP VPWR Y
XNA1 VGND VGN Y A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNA2 VGND VGN Y A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB1 VGND VGN Y B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB2 VGND VGN Y B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XPA1 VPWR VGP m A sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPB1 m VGP Y B sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
.ends

* vb__bd_xor2_1: Y = A ^ B, bulk-driven; source, not derived from the layout (LVS compares the layout's extraction with it).  As Y = NOR(AND(A,B), NOR(A,B)):
* N1 = NAND(A,B), N2 = !N1, N3 = NOR(A,B), Y = NOR(N2,N3).  Every device's body is
* the net at its logic input; nfet gates VGN, pfet gates VGP.  lvt, L 0.35.
.subckt vb__bd_xor2_1 A B VGN VGND VGP VPWR Y
* N1 = NAND(A, B) (as bd_nand2_1)
XNA1 VGND VGN m A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNA2 VGND VGN m A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNA3 VGND VGN m A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNA4 VGND VGN m A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNA5 VGND VGN m A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNA6 VGND VGN m A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNA7 VGND VGN m A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNA8 VGND VGN m A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNA9 VGND VGN m A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNA10 VGND VGN m A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNA11 VGND VGN m A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNA12 VGND VGN m A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB1 m VGN N1 B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB2 m VGN N1 B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB3 m VGN N1 B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB4 m VGN N1 B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB5 m VGN N1 B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB6 m VGN N1 B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB7 m VGN N1 B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB8 m VGN N1 B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB9 m VGN N1 B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB10 m VGN N1 B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB11 m VGN N1 B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB12 m VGN N1 B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XPA1 VPWR VGP N1 A sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XPB1 VPWR VGP N1 B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
* N3 = NOR(A, B) (as bd_nor2_1)
XNOA1 VGND VGN N3 A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNOA2 VGND VGN N3 A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNOB1 VGND VGN N3 B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNOB2 VGND VGN N3 B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XPOA1 VPWR VGP m5 A sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPOB1 m5 VGP N3 B sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
* N2 = !N1 (as bd_inv_1)
XNI1 VGND VGN N2 N1 sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNI2 VGND VGN N2 N1 sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNI3 VGND VGN N2 N1 sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNI4 VGND VGN N2 N1 sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XPI1 VPWR VGP N2 N1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
* Y = NOR(N2, N3)
XNY21 VGND VGN Y N2 sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNY22 VGND VGN Y N2 sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNY31 VGND VGN Y N3 sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNY32 VGND VGN Y N3 sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XPY21 VPWR VGP m6 N2 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPY31 m6 VGP Y N3 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
.ends

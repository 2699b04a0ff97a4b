* vb__bd_nand2_1: Y = !(A & B), bulk-driven; source, not derived from the layout (LVS compares the layout's extraction with it).  Each input is the body
* of its own devices (its island's isolated p-well and nwell); nfet gates VGN, pfet
* gates VGP.  lvt, L 0.35: series nfets 12 x 1.75 each (A at VGND), pfets 0.42.
.subckt vb__bd_nand2_1 A B VGN VGND VGP VPWR Y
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
XNB1 m VGN Y B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB2 m VGN Y B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB3 m VGN Y B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB4 m VGN Y B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB5 m VGN Y B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB6 m VGN Y B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB7 m VGN Y B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB8 m VGN Y B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB9 m VGN Y B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB10 m VGN Y B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB11 m VGN Y B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XNB12 m VGN Y B sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XPA1 VPWR VGP Y A sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XPB1 VPWR VGP Y B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends

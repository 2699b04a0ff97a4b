* vb__nand2_1: Y = !(A & B); source, not derived from the layout (LVS compares the layout's extraction with it).  A's nfet sits at VGND.
.subckt vb__nand2_1 A B VGND VNB VPB VPWR Y
XMNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

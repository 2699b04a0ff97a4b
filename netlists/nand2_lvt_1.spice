* vb__nand2_lvt_1: Y = !(A & B); source, not derived from the layout (LVS compares the layout's extraction with it).  Near-threshold (0.4 V) nand, all lvt,
* L 0.35.  Pull-down: 8 series pairs of nfet fingers 0.65, A's finger at VGND, each
* pair with its own middle node (a diffusion column shared by the two fingers);
* pull-up: parallel pfets of 0.42.  Wn/Wp = 12.4 per input device.
.subckt vb__nand2_lvt_1 A B VGND VNB VPB VPWR Y
XMNA1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNB1 Y B n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNA2 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNB2 Y B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNA3 n3 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNB3 Y B n3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNA4 n4 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNB4 Y B n4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNA5 n5 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNB5 Y B n5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNA6 n6 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNB6 Y B n6 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNA7 n7 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNB7 Y B n7 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNA8 n8 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNB8 Y B n8 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends

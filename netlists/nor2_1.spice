* vb__nor2_1: Y = !(A | B); source, not derived from the layout (LVS compares the layout's extraction with it).  A's pfet sits at VPWR.
.subckt vb__nor2_1 A B VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
XMPB Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
.ends

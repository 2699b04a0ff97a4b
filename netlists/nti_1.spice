* vb__nti_1: negative ternary inverter; source, not derived from the layout (LVS compares the layout's extraction with it).  An inverter (MN1, MP) plus an
* nfet MN2 in parallel with its pull-down, gate A.
* Body-bias cell: every nfet body is VNB, the pfet body is VPB.
.subckt vb__nti_1 A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4
.ends

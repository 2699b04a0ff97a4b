* vb__inv_lvt_1: Y = !A; source, not derived from the layout (LVS compares the layout's extraction with it).  Near-threshold (0.4 V) inverter, all lvt,
* L 0.35: 8 nfet fingers of 0.65 (Wn 5.2) against one pfet of 0.42 (Wn/Wp = 12.4).
.subckt vb__inv_lvt_1 A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMN4 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMN5 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMN6 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMN7 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMN8 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends

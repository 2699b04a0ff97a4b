* vb__decap_4: gate-oxide decap, L 0.9; source, not derived from the layout (LVS compares the layout's extraction with it).
.subckt vb__decap_4 VGND VNB VPB VPWR
XMN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.9
XMP VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.9
.ends

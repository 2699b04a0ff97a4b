* vb__conb: HI and LO ties; source, not derived from the layout (LVS compares the layout's extraction with it).  Each gate is driven by the other output.
.subckt vb__conb VGND VNB VPB VPWR HI LO
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

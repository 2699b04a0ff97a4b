* vb__schmitt_buf_1: X = A with hysteresis; source, not derived from the layout (LVS compares the layout's extraction with it).
* Six-transistor feedback Schmitt stage (as vb__schmitt_inv_1, output sy; feedback nodes
* fbn and fbp) followed by an inverter sy -> X.
.subckt vb__schmitt_buf_1 A VGND VNB VPB VPWR X
XN1 fbn A VGND VNB sky130_fd_pr__nfet_01v8 w=0.71 l=0.15
XN2 sy A fbn VNB sky130_fd_pr__nfet_01v8 w=0.71 l=0.15
XNF VPWR sy fbn VNB sky130_fd_pr__nfet_01v8 w=0.71 l=0.15
XP1 fbp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.42 l=0.15
XP2 sy A fbp VPB sky130_fd_pr__pfet_01v8_hvt w=1.42 l=0.15
XPF VGND sy fbp VPB sky130_fd_pr__pfet_01v8_hvt w=1.42 l=0.15
XMN X sy VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP X sy VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

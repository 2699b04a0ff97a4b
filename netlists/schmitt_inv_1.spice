* vb__schmitt_inv_1: Y = !A with hysteresis; source, not derived from the layout (LVS compares the layout's extraction with it).
* Six-transistor feedback Schmitt: series nfets N1 (at VGND) and N2 (at Y) with the
* feedback nfet NF (gate Y) from their node fbn to VPWR; series pfets P1 (at VPWR) and
* P2 (at Y) with the feedback pfet PF (gate Y) from their node fbp to VGND.
.subckt vb__schmitt_inv_1 A VGND VNB VPB VPWR Y
XN1 fbn A VGND VNB sky130_fd_pr__nfet_01v8 w=0.71 l=0.15
XN2 Y A fbn VNB sky130_fd_pr__nfet_01v8 w=0.71 l=0.15
XNF VPWR Y fbn VNB sky130_fd_pr__nfet_01v8 w=0.71 l=0.15
XP1 fbp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.42 l=0.15
XP2 Y A fbp VPB sky130_fd_pr__pfet_01v8_hvt w=1.42 l=0.15
XPF VGND Y fbp VPB sky130_fd_pr__pfet_01v8_hvt w=1.42 l=0.15
.ends

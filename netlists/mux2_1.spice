* vb__mux2_1: X = S ? A1 : A0; source, not derived from the layout (LVS compares the layout's extraction with it).  Transmission-gate mux:
* S -> S_B (inverter); A0 -> TG when S = 0, A1 -> TG when S = 1 (CMOS transmission
* gates); TG -> TG_B -> X (two inverters, so X is driven and non-inverting).
.subckt vb__mux2_1 A0 A1 S VGND VNB VPB VPWR X
* S inverter
XMSN S_B S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMSP S_B S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* transmission gate A0 -> TG (on when S = 0)
XMT0N A0 S_B TG VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMT0P A0 S TG VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* transmission gate A1 -> TG (on when S = 1)
XMT1N A1 S TG VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMT1P A1 S_B TG VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* TG -> TG_B
XMI1N TG_B TG VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMI1P TG_B TG VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* TG_B -> X
XMI2N X TG_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMI2P X TG_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

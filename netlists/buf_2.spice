* vb__buf_2: X = A; source, not derived from the layout (LVS compares the layout's extraction with it).  Stage 1 A -> a_n: nfet 0.65 / hvt pfet 1.0;
* stage 2 a_n -> X: 2 fingers of nfet 0.65 / hvt pfet 1.0.
.subckt vb__buf_2 A VGND VNB VPB VPWR X
XMN0 a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN1 X a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 X a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 X a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 X a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

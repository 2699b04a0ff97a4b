* vb__buf_8: X = A; source, not derived from the layout (LVS compares the layout's extraction with it).  Stage 1 A -> a_n: 2 fingers of nfet 0.65 / hvt
* pfet 1.0 (1.3 / 2.0); stage 2 a_n -> X: 6 fingers of nfet 0.87 / hvt pfet 1.34 (5.22 / 8.04).
.subckt vb__buf_8 A VGND VNB VPB VPWR X
XMN01 a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN02 a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP01 a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP02 a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN1 X a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.87 l=0.15
XMN2 X a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.87 l=0.15
XMN3 X a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.87 l=0.15
XMN4 X a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.87 l=0.15
XMN5 X a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.87 l=0.15
XMN6 X a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.87 l=0.15
XMP1 X a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.34 l=0.15
XMP2 X a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.34 l=0.15
XMP3 X a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.34 l=0.15
XMP4 X a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.34 l=0.15
XMP5 X a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.34 l=0.15
XMP6 X a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.34 l=0.15
.ends

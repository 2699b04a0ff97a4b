* vb__pti_1: positive ternary inverter; source, not derived from the layout (LVS compares the layout's extraction with it).  An inverter (MP1, MN) plus a
* pfet MP2 in parallel with its pull-up, gate A.  Each pfet is three fingers of 1.33.
* Body-bias cell: the nfet body is VNB, every pfet body is VPB.
.subckt vb__pti_1 A VGND VNB VPB VPWR Y
XMP1A Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.33 l=0.15
XMP1B Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.33 l=0.15
XMP1C Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.33 l=0.15
XMP2A Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.33 l=0.15
XMP2B Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.33 l=0.15
XMP2C Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.33 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=8
.ends

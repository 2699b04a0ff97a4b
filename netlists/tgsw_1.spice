* vb__tgsw_1: access switch of a vb::array site; source, not derived from the layout (LVS compares the layout's extraction with it).
* S = 1 / SB = 0: VIN <-> DA and DY <-> VOUT through CMOS transmission gates.
* S = 0 / SB = 1: both gates off, DA held at VGND by the hold nfet.
.subckt vb__tgsw_1 DA DY S SB VGND VIN VNB VOUT VPB VPWR
* hold: DA -> VGND while not selected
XMH DA SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* input gate VIN <-> DA
XMIN DA S VIN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMIP DA SB VIN VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* output gate DY <-> VOUT
XMON DY S VOUT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMOP DY SB VOUT VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
.ends

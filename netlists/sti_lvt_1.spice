* vb__sti_lvt_1: standard ternary inverter with lvt pfets; source, not derived from the layout (LVS compares the layout's extraction with it).  Split-drain inverter
* (pull-up to node NA, pull-down to node NB, both gated by A) and two always-on
* transmission gates as a divider: NA -> Y and Y -> NB (nfet gates VPWR, pfet gates VGND).
* Body-bias cell: every nfet body is VNB, every pfet body is VPB.
.subckt vb__sti_lvt_1 A VGND VNB VPB VPWR Y
XMP1 NA A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.18 l=0.35
XMP2 NA A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.18 l=0.35
XMP3 NA A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.18 l=0.35
XMP4 NA A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.18 l=0.35
XMN1 NB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMN2 NB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
* transmission gate NA -> Y
XTAN NA VPWR Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=6
XTAP NA VGND Y VPB sky130_fd_pr__pfet_01v8_lvt w=1.18 l=6.5
* transmission gate Y -> NB
XTBN Y VPWR NB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=6
XTBP Y VGND NB VPB sky130_fd_pr__pfet_01v8_lvt w=1.18 l=6.5
.ends

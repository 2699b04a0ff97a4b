* vb__dfrtp_1: rising-edge D flip-flop, active-low asynchronous reset (RESET_B=0 -> Q=0).
* Schematic: source, not derived from the layout (LVS compares the layout's extraction with it).  Topology (see cells/dfrtp_1.tcl):
*   clock:  CLK -> inv -> clkn -> inv -> clkp
*   master: TG1 D<->mA (on CLK=0), mB = NAND(mA, RESET_B), mF = !mB,
*           TG2 mF<->mA (on CLK=1) closes the loop
*   slave:  TG3 mB<->sA (on CLK=1), sB = !sA, sF = NAND(sB, RESET_B),
*           TG4 sF<->sA (on CLK=0) closes the loop
*   output: Q = !sA
* Internal nodes: clkn clkp mA mB mF mN (master NAND stack) sA sB sF sN (slave NAND stack).
* nfets 0.65/0.15, hvt pfets 0.84/0.15 throughout.
.subckt vb__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
* clock inverters
XI0N clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XI0P clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI1N clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XI1P clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* master latch
XTG1N D clkn mA VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTG1P D clkp mA VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XTG2N mF clkp mA VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTG2P mF clkn mA VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XNMR mB RESET_B mN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNMA mN mA VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPMR mB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPMA mB mA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMFN mF mB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMFP mF mB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* slave latch
XTG3N mB clkp sA VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTG3P mB clkn sA VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XTG4N sF clkn sA VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTG4P sF clkp sA VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XSIN sB sA VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSIP sB sA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XNSB sF sB sN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNSR sN RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPSB sF sB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPSR sF RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* output
XQN Q sA VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQP Q sA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends

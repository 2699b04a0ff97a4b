# cell: tapbias
# expect: lvs
# island: isl_sti_1
# A bias tap moved onto VGND: the p-tap's via to the VNB strap is gone and its li1 runs
# down into the VGND rail, so the p-well is tied to the rail instead of the strap.
# Per-cell LVS sees VNB (the p-well's body label) merged into VGND; verify/island.sh
# damage also builds isl_sti_1 with this tapbias, where every nfet body becomes VGND.
vb::erase_rect via1 0.10 1.13 0.36 1.39
vb::li 0.145 0 0.315 0.39

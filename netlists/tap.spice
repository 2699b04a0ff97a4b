* vb__tap: well and substrate ties only; no devices; source, not derived from the layout (LVS compares the layout's extraction with it).
* The n-tap joins the nwell (VPB) to VPWR and the p-tap joins the substrate (VNB) to
* VGND, so the layout has two nets.  Extraction names each after its body label, hence
* the ports VNB and VPB; a broken tie leaves four ports and fails.
.subckt vb__tap VNB VPB
.ends

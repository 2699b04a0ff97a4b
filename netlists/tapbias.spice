* vb__tapbias: well ties only; source, not derived from the layout (LVS compares the layout's extraction with it); no devices.
* The p-tap joins the p-well to the VNB met2 strap and the n-tap joins the nwell to the
* VPB met2 strap; neither touches a rail, so the cell has four nets.  A tap moved onto
* VGND or VPWR merges two of them and fails (the island LVS is the proof that the
* wells reach the straps: verify/island.sh).
.subckt vb__tapbias VGND VNB VPB VPWR
.ends

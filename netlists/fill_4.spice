* vb__fill_4: rails and wells only; no devices.
.subckt vb__fill_4 VGND VNB VPB VPWR
.ends

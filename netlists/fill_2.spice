* vb__fill_2: rails and wells only; no devices.
.subckt vb__fill_2 VGND VNB VPB VPWR
.ends

* vb__fill_1: rails and wells only; no devices.
.subckt vb__fill_1 VGND VNB VPB VPWR
.ends

* isl_nti_1: the island of tests/cases/bias/isl_nti_1.island: source, not derived from the layout (island LVS compares the flat extraction with it).
* Two nti_1, one per row; the rows share VGND and have their own VPWR rail.  Every
* body is on the bias straps: nfets VNB, pfets VPB (netlists/nti_1.spice).  Pins of
* the cell in row r (l lower, u upper) at position k are PIN_rk.
.subckt isl_nti_1 VGND VPWR_LO VPWR_HI VNB VPB A_u2 Y_u2 A_l2 Y_l2
Xu2 A_u2 VGND VNB VPB VPWR_HI Y_u2 vb__nti_1
Xl2 A_l2 VGND VNB VPB VPWR_LO Y_l2 vb__nti_1
.ends

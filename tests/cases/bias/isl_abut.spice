* isl_abut: the island of tests/cases/bias/isl_abut.island: source, not derived from the layout (island LVS compares the flat extraction with it).
* Rows share VGND, each has its own VPWR rail; every body on the bias straps (nfets
* VNB, pfets VPB).  Pins of the cell in row r (l lower, u upper) at position k (0 is
* the left end-cap) are PIN_rk.
.subckt isl_abut VGND VPWR_LO VPWR_HI VNB VPB
+ A_u2 Y_u2 A_u3 Y_u3 A_u5 Y_u5 A_u6 Y_u6 A_u8 Y_u8 A_u9 Y_u9 A_u11 Y_u11 A_u12 Y_u12
+ A_l2 Y_l2 A_l3 Y_l3 A_l5 Y_l5 A_l6 Y_l6 A_l8 Y_l8 A_l9 Y_l9 A_l11 Y_l11 A_l12 Y_l12
* upper row: sti_1 pti_1 | nti_1 sti_lvt_1 | sti_1 pti_1 | nti_1 sti_lvt_1
Xu2 A_u2 VGND VNB VPB VPWR_HI Y_u2 vb__sti_1
Xu3 A_u3 VGND VNB VPB VPWR_HI Y_u3 vb__pti_1
Xu5 A_u5 VGND VNB VPB VPWR_HI Y_u5 vb__nti_1
Xu6 A_u6 VGND VNB VPB VPWR_HI Y_u6 vb__sti_lvt_1
Xu8 A_u8 VGND VNB VPB VPWR_HI Y_u8 vb__sti_1
Xu9 A_u9 VGND VNB VPB VPWR_HI Y_u9 vb__pti_1
Xu11 A_u11 VGND VNB VPB VPWR_HI Y_u11 vb__nti_1
Xu12 A_u12 VGND VNB VPB VPWR_HI Y_u12 vb__sti_lvt_1
* lower row: pti_1 sti_1 | sti_lvt_1 nti_1 | pti_1 sti_1 | sti_lvt_1 nti_1
Xl2 A_l2 VGND VNB VPB VPWR_LO Y_l2 vb__pti_1
Xl3 A_l3 VGND VNB VPB VPWR_LO Y_l3 vb__sti_1
Xl5 A_l5 VGND VNB VPB VPWR_LO Y_l5 vb__sti_lvt_1
Xl6 A_l6 VGND VNB VPB VPWR_LO Y_l6 vb__nti_1
Xl8 A_l8 VGND VNB VPB VPWR_LO Y_l8 vb__pti_1
Xl9 A_l9 VGND VNB VPB VPWR_LO Y_l9 vb__sti_1
Xl11 A_l11 VGND VNB VPB VPWR_LO Y_l11 vb__sti_lvt_1
Xl12 A_l12 VGND VNB VPB VPWR_LO Y_l12 vb__nti_1
.ends

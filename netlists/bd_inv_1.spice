* vb__bd_inv_1: Y = !A, bulk-driven; source, not derived from the layout (LVS compares the layout's extraction with it).  A is the body of every device
* (the island's isolated p-well and its nwell); the gates sit on the bias pins VGN (nfets)
* and VGP (pfet).  lvt, L 0.35: 4 nfet fingers of 1.75 (Wn 7.0) against one pfet 0.42.
.subckt vb__bd_inv_1 A VGN VGND VGP VPWR Y
XMN1 Y VGN VGND A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XMN2 Y VGN VGND A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XMN3 Y VGN VGND A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XMN4 Y VGN VGND A sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XMP Y VGP VPWR A sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends

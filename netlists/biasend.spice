* vb__biasend: island end-cap; source, not derived from the layout (LVS compares the layout's extraction with it); no devices.
* Nets: VGND (rail and the substrate p-tap), VPWR (rail and the stub's n-tap), VPB (the
* ring's nwell column; tied by the tapbias next to it).
.subckt vb__biasend VGND VPB VPWR
.ends

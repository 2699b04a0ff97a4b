# sti_1: standard ternary inverter (Srivastava's STI re-sized for SKY130): levels
# 0 / 0.9 / 1.8 V at VDD 1.8 V.  Split-drain inverter plus two always-on transmission
# gates as a divider (vb::sti, tcl/vb/ternary.tcl): A -> MP (node a) / MN (node b),
# a -> Y and Y -> b through the gates.  Body-bias cell: it sits in an island
# (docs/bias.md), every nfet body on VNB, every pfet body on VPB; pfet diffusion ends
# at y 3.66 (deep-nwell edge 3.68).
#
# Sizing (schematic, combined models, 27 C, gmin 1e-15; positive bias = forward,
# VNB = +b, VPB = 1.8 - b; verify/ternary_sizing.py):
#   MP  pfet_01v8_hvt 10 x 1.33 / 0.15  (13.3)     MN  nfet_01v8 2 x 0.8 / 0.15 (1.6)
#   TG  nfet_01v8 0.42 / 4 (each half)             TG  pfet_01v8_hvt 1.36 / 2
# The mid level is set by the divider, not the inverter: the strong halves are the
# a -> Y pfet (gate at 0 V, source near 1.8 V) and the Y -> b nfet, so VOUT(0.9) follows
# their ratio (L 4 : 2; 4 : 4 gave 0.5 V, 8 : 2 gave 1.4 V) and moves ~0.3 V when MP
# goes from 6 to 10 fingers.  With nfet_01v8 + hvt pfets the mid level reaches 0.9 V
# only with forward bias (the effect the shuttle measures).  VOUT at VIN 0.9 V for bias
# 0 / +0.2 / +0.4 V: tt 0.70 / 0.82 / 0.92, ss 0.38 / 0.66 / 0.93, ff 0.76 / 0.82 / 0.89,
# sf 0.34 / 0.43 / 0.68, fs 1.27 / 1.24 / 1.23.  Bands stated in docs/bias.md.
# The TG nfet (W 0.42) has one contact per column: too narrow for two.
vb::cell sti_1 27 {
    set s [vb::sti -nfp 10 -wp 1.33 -lp 0.15 -ptype pfet_01v8_hvt -nfn 2 -wn 0.8 \
               -wtn 0.42 -ltn 4 -wtp 1.36 -ltp 2 -tgptype pfet_01v8_hvt]
    vb::spin A 1 4 input
    vb::spin Y [expr {int(round(([dict get $s xy] - 0.23) / 0.46))}] 5 output
}

# sti_lvt_1: the standard ternary inverter of sti_1 with lvt pfets in the pull-up and
# the transmission gates (pfet_01v8_lvt, L >= 0.35), so the mid level holds near 0.9 V
# without forward bias.  Same topology and wiring (vb::sti, tcl/vb/ternary.tcl);
# body-bias cell (docs/bias.md): nfet bodies VNB, pfet bodies VPB.
#
# lvt rules: no hvtp in the cell; every lvt pfet's lvtn (gate + 0.18) keeps 0.40
# (0.38 + margin) from the hvtp of any neighbour: pfet diffusion ends at y 3.48 (lvtn
# to 3.66, the mirrored row above starts its hvtp at 4.08) and the outer pfet gates
# stay 0.58 from the side edges.  So pfet W is at most 1.18 here.
#
# Sizing (schematic, combined models, 27 C, gmin 1e-15; positive bias = forward,
# VNB = +b, VPB = 1.8 - b; verify/ternary_sizing.py):
#   MP  pfet_01v8_lvt 4 x 1.18 / 0.35      MN  nfet_01v8 2 x 0.8 / 0.15
#   TG  nfet_01v8 0.42 / 6 (each half)     TG  pfet_01v8_lvt 1.18 / 6.5
# As in sti_1 the divider ratio sets the mid level (TG pfet L 6 / 6.5 / 7.5 at nfet
# L 6: 0.98 / 0.92 / 0.92 V at tt, zero bias, the last with W 1.36); longer gates flatten it
# against bias (L 8 : 10 held 0.87-1.04 at tt/ss/ff but needs ~25 um).  VOUT at VIN
# 0.9 V for bias -0.8 / -0.4 / 0 / +0.2 / +0.4 V: tt 1.09/0.97/0.92/0.89/0.87,
# ss 1.26/0.99/0.91/0.89/0.87, ff 1.04/0.97/0.91/0.89/0.87, sf 0.65/0.68/0.70/0.72/0.72,
# fs 1.43/1.29/1.08/1.03/0.98.  Bands stated in docs/bias.md.
# The TG nfet (W 0.42) has one contact per column: too narrow for two.
set stilvt_sites 40
vb::cell sti_lvt_1 $stilvt_sites {
    set s [vb::sti -nfp 4 -wp 1.18 -lp 0.35 -ptype pfet_01v8_lvt -nfn 2 -wn 0.8 \
               -wtn 0.42 -ltn 6 -wtp 1.18 -ltp 6.5 -tgptype pfet_01v8_lvt -ptop 3.48 -pkeep 0.58]
    vb::spin A [expr {int(round(([dict get $s xa] - 0.23) / 0.46))}] 4 input
    vb::spin Y [expr {int(round(([dict get $s xy] - 0.23) / 0.46))}] 5 output
} [list implants [list [list NSDM 0 0 [expr {$stilvt_sites * 0.46}] 2.04] \
                       [list PSDM 0 2.04 [expr {$stilvt_sites * 0.46}] 4.08]]]

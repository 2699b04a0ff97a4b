# vb::schmitt -- the six-transistor feedback Schmitt stage, input A, output at column c2
# (x 1.22), drawn at the left of the cell; the met1 strap that joins the output to the
# feedback gates runs from x 1.075 to m1x2 (further right to feed a following stage).
#   N1 (VGND-fbn) and N2 (fbn-Y), gate A; NF (fbn-VPWR), gate Y;
#   P1 (VPWR-fbp) and P2 (fbp-Y), gate A; PF (fbp-VGND), gate Y.
# All nfets 0.71/0.15, all hvt pfets 1.42/0.15: the 1:2 ratio of DESIGN-FACTS (1/2), with the
# pfet short enough that its generated nwell stays inside the template nwell (y >= 2.04).
# Columns (x): chain c0 0.34 (rails), c1 0.78 (fbn/fbp), c2 1.22 (Y);
# NF in the nfet row: s0 1.88 (VPWR, li up through the empty pfet row), s1 2.32 (fbn);
# PF in the pfet row: s1 2.32 (fbp), s2 2.76 (VGND, li down through the empty nfet row).
# fbn and fbp are joined over the Y column by met1 straps inside their rows; the Y gate
# contact at s1 reaches the Y column by a met1 strap across the gate zone.
proc vb::schmitt {{m1x2 2.465}} {
    set wn 0.71; set wp 1.42
    # series chains: 2 fingers each, gates A
    set n  [vb::place [vb::fet nfet_01v8     -w $wn -l 0.15 -nf 2] -x 0.56]
    set p  [vb::place [vb::fet pfet_01v8_hvt -w $wp -l 0.15 -nf 2] -x 0.56]
    # feedback devices
    set nf [vb::place [vb::fet nfet_01v8     -w $wn -l 0.15] -x 2.1]
    set pf [vb::place [vb::fet pfet_01v8_hvt -w $wp -l 0.15] -x 2.54]
    vb::torail $n 0
    vb::torail $p 0
    # out: chain drains joined through the gate zone
    vb::li {*}[lrange [vb::sdbox $n 2] 0 1] [lindex [vb::sdbox $p 2] 2] [lindex [vb::sdbox $p 2] 3]
    # NF drain to VPWR, PF drain to VGND
    vb::sdli $nf 0 4.08
    vb::sdli $pf 1 0
    # A: doubled poly contact over c1 joins all four chain gates
    vb::gate $p 0 1.67
    vb::gate $p 1 1.67
    vb::gatepc $n {0 1} 0.78 1.67
    vb::spin A 1 4 input
    vb::li 0.605 1.445 0.865 1.615
    # out gates of NF and PF: doubled poly contact over s1
    vb::gatepc $nf 0 2.32 1.67
    vb::gatepc $pf 0 2.32 1.67
    vb::mcon 2.32 1.67 2 v
    vb::mcon 1.22 1.67 2 v
    vb::m1 1.075 1.555 $m1x2 1.785
    # fbn (nfet row) and fbp (pfet row) straps
    # (the nfet columns' li1 runs up to 1.14 so that two cuts fit clear of the VGND rail)
    vb::sdli $n 1 1.14
    vb::sdli $nf 1 1.14
    vb::mcon 0.78 0.84 2 v
    vb::mcon 2.32 0.84 2 v
    vb::m1 0.635 0.68 2.465 0.91
    vb::mcon 0.78 3.07 2 v
    vb::mcon 2.32 3.07 2 v
    vb::m1 0.635 2.955 2.465 3.185
}

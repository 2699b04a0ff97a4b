# nand2_1: Y = !(A & B).  Series nfets 0.65 (A at VGND side), parallel hvt pfets 1.0.
# Columns c0 0.48, c1 0.92, c2 1.36; Y joins pfet c1 and nfet c2 on a strap at track 4.
vb::cell nand2_1 4 {
    set nA [vb::place [vb::fet nfet_01v8 -w 0.65 -l 0.15] -x 0.70]
    set nB [vb::place [vb::fet nfet_01v8 -w 0.65 -l 0.15] -x 1.14]
    set pA [vb::place [vb::fet pfet_01v8_hvt -w 1.0 -l 0.15] -x 0.70]
    set pB [vb::place [vb::fet pfet_01v8_hvt -w 1.0 -l 0.15] -x 1.14]
    vb::torail $nA 0
    vb::torail $pA 0
    vb::torail $pB 1
    # Y
    vb::li 0.835 1.445 1.445 1.615
    vb::sdli $pA 1 1.445
    vb::sdli $nB 1 1.615
    vb::spin Y 2 4 output
    # A: contact over c0
    vb::gate $pA 0 1.70
    vb::gatepc $nA 0 0.48 1.70
    vb::spin A 0 4 input
    vb::li 0.145 1.445 0.565 1.615
    # B: contact over c2, above the Y strap
    vb::gate $nB 0 2.14
    vb::gatepc $pB 0 1.36 2.14
    vb::spin B 3 6 input
    vb::li 1.275 2.125 1.695 2.295
}

# nor2_1: Y = !(A | B).  Parallel nfets 0.65, series hvt pfets 1.26 (A at VPWR side).
# Columns c0 0.48, c1 0.92, c2 1.36; Y joins nfet c1 and pfet c2 on a strap at track 6.
vb::cell nor2_1 4 {
    set nA [vb::place [vb::fet nfet_01v8 -w 0.65 -l 0.15] -x 0.70]
    set nB [vb::place [vb::fet nfet_01v8 -w 0.65 -l 0.15] -x 1.14]
    set pA [vb::place [vb::fet pfet_01v8_hvt -w 1.26 -l 0.15] -x 0.70]
    set pB [vb::place [vb::fet pfet_01v8_hvt -w 1.26 -l 0.15] -x 1.14]
    vb::torail $nA 0
    vb::torail $nB 1
    vb::torail $pA 0
    # Y
    vb::li 0.835 2.125 1.445 2.295
    vb::sdli $nA 1 2.295
    vb::sdli $pB 1 2.125
    vb::spin Y 2 6 output
    # A: contact over c0
    vb::gate $pA 0 1.70
    vb::gatepc $nA 0 0.48 1.70
    vb::spin A 0 4 input
    vb::li 0.145 1.445 0.565 1.615
    # B: contact over c2, below the Y strap
    vb::gate $pB 0 1.60
    vb::gatepc $nB 0 1.36 1.60
    vb::spin B 3 4 input
    vb::li 1.275 1.445 1.695 1.615
}

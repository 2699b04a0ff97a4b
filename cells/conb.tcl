# conb: constant HI and LO.  No gate sees a rail directly: the pfet (gate LO) pulls HI
# up, the nfet (gate HI) pulls LO down.  Columns c0 0.47, c1 0.91.
vb::cell conb 3 {
    set n [vb::place [vb::fet nfet_01v8 -w 0.65 -l 0.15] -x 0.69]
    set p [vb::place [vb::fet pfet_01v8_hvt -w 0.65 -l 0.15] -x 0.69]
    vb::torail $n 0
    vb::torail $p 1
    # nfet gate contact over c0, tied up to pfet c0 (HI)
    vb::gatepc $n 0 0.47 1.495
    vb::sdli $p 0 1.16
    # pfet gate contact over c1, tied down to nfet c1 (LO)
    vb::gatepc $p 0 0.91 2.455
    vb::sdli $n 1 2.12
    vb::spin HI 0 7 output
    vb::li 0.145 2.465 0.555 2.635
    vb::spin LO 2 4 output
    vb::li 0.825 1.445 1.235 1.615
}

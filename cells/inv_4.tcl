# inv_4: Y = !A.  Four fingers of nfet 0.65 / hvt pfet 1.0.
vb::cell inv_4 6 {
    set s [vb::inv -x 0.72 -nf 4 -wn 0.65 -wp 1.0]
    vb::spin A 0 4 input
    vb::li 0.145 1.445 [lindex [dict get $s pad] 2] 1.615
    vb::spin Y 3 4 output
}

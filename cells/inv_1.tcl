# inv_1: Y = !A.  nfet 0.65 / hvt pfet 1.0, one finger each.
vb::cell inv_1 3 {
    set s [vb::inv -x 0.69 -nf 1 -wn 0.65 -wp 1.0]
    vb::spin A 0 4 input
    vb::li 0.145 1.445 [lindex [dict get $s pad] 2] 1.615
    vb::spin Y 2 4 output
    vb::li [lindex [dict get $s out] 0] 1.445 1.235 1.615
}

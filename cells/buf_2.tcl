# buf_2: X = A.  Two vb::inv stages: A -> a_n (1 finger, nfet 0.65 / hvt pfet 1.0),
# a_n -> X (2 fingers of nfet 0.65 / hvt pfet 1.0, the inv_2 stage).
# Columns: stage 1 at 0.47 0.91, stage 2 at 1.49 1.93 2.37.  a_n runs on the li1 strap
# at track 4 from the stage-1 drain to the stage-2 gate contact (over column 1.49).
vb::cell buf_2 6 {
    set s1 [vb::inv -x 0.69 -nf 1 -wn 0.65 -wp 1.0]
    set s2 [vb::inv -x 1.71 -nf 2 -wn 0.65 -wp 1.0]
    # A
    vb::spin A 0 4 input
    vb::li 0.145 1.445 [lindex [dict get $s1 pad] 2] 1.615
    # a_n: stage-1 drain strap to the stage-2 gate contact
    vb::li [lindex [dict get $s1 out] 0] 1.445 [lindex [dict get $s2 pad] 2] 1.615
    # X
    vb::spin X 4 4 output
    vb::li [lindex [dict get $s2 out] 0] 1.445 2.155 1.615
}

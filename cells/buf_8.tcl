# buf_8: X = A.  Two vb::inv stages: A -> a_n (2 fingers of nfet 0.65 / hvt pfet 1.0,
# total 1.3 / 2.0), a_n -> X (6 fingers of nfet 0.87 / hvt pfet 1.34, total 5.22 / 8.04:
# the first stage is a quarter of the output stage).
# Columns: stage 1 at 0.47 0.91 1.35, stage 2 at 1.93 + k x 0.44 (k 0..6).  a_n runs on
# the li1 strap at track 4 from the stage-1 drain to the stage-2 gate contact (over 1.93,
# raised to y 1.75 to keep 0.19 from the taller stage-2 nfet source li1).
vb::cell buf_8 11 {
    set s1 [vb::inv -x 0.69 -nf 2 -wn 0.65 -wp 1.0]
    set s2 [vb::inv -x 2.15 -nf 6 -wn 0.87 -wp 1.34 -pcy 1.75]
    # A
    vb::spin A 0 4 input
    vb::li 0.145 1.445 [lindex [dict get $s1 pad] 2] 1.615
    # a_n: stage-1 drain strap to the stage-2 gate contact
    vb::li [lindex [dict get $s1 out] 0] 1.445 [lindex [dict get $s2 pad] 2] 1.615
    # X: on the stage-2 drain strap
    vb::spin X 7 4 output
}

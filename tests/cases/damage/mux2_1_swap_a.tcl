# cell: mux2_1
# expect: lvs
# A0 and A1 swapped: both pin labels erased and drawn again on each other's li1
# (A0 now on the A1 column at track 5, A1 on the A0 column at track 2).  The wiring is
# untouched, so the layout computes X = S ? A0 : A1.
foreach {k j} {2 1 5 1} {
    set x [vb::tx $k]; set y [vb::ty $j]
    vb::iubox [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    erase labels
}
vb::spin A0 5 1 input
vb::spin A1 2 1 input

# cell: nand2_lvt_1
# expect: lvs
# Inputs A and B swapped: the pin labels trade places, so the pin called A now drives
# the fingers next to Y and the pin called B the fingers at VGND (and the pfets trade
# too).  The series stack is asymmetric, so LVS must see it.
foreach {k j} {1 5 3 7} {
    set x [vb::tx $k]; set y [vb::ty $j]
    vb::iubox [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    erase labels
}
vb::spin B 1 5 input
vb::spin A 3 7 input

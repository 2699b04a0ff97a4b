# cell: inv_1
# expect: drc-magic drc-klayout
# A met1 shape 0.06 um below the VPWR rail (rule m1.2: 0.14 um); 0.60 x 0.16 um, so only
# its spacing is wrong (area 0.096 um2 > m1.6 0.083).
vb::m1 0.39 3.62 0.99 3.78

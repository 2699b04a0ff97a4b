# cell: inv_1
# expect: drc-magic drc-klayout
# An li1 shape 0.10 um above the Y strap (rule li.3: 0.17 um).
vb::li 1.00 1.715 1.235 1.90

# cell: inv_1
# expect: margin
# An li1 shape 0.18 um from the Y strap and the drain column: legal (li.3 is 0.17 um) but inside the
# project's +0.02 um margin, so only the margin check may catch it.
vb::li 1.175 1.795 1.345 2.145

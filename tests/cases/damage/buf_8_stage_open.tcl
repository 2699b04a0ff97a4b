# cell: buf_8
# expect: lvs
# The li1 strap of a_n cut between the first stage's drain and the output stage's gate
# contact: the output-stage gates float, the first stage drives nothing.
vb::erase_rect li 1.50 1.40 1.75 1.66

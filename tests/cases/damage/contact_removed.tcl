# cell: inv_1
# expect: lvs
# The only contact of the A gate node (its doubled poly contact) removed: A floats.
vb::erase_rect polycont 0.385 1.445 0.555 1.955

# cell: nand2_1
# expect: lvs
# The poly between input B's contact pad and its gates cut: B drives nothing.
vb::erase_rect poly 1.215 1.70 1.27 2.60

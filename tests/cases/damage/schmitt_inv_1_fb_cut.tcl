# cell: schmitt_inv_1
# expect: lvs
# The feedback node cut: the met1 strap that joins the feedback nfet NF's source (column
# s1) to fbn (the N1/N2 node, column c1) is cut between the Y and VPWR columns, so NF no
# longer feeds fbn.
vb::erase_rect metal1 1.44 0.60 1.74 1.00

# expect: give both -vbn and -vbp, or neither
vb::array {sti_1} -rows 2 -cols 2 -vbn VNB

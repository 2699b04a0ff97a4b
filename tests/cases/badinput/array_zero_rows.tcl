# expect: -rows must be an integer >= 1
vb::array {sti_1 pti_1} -rows 0 -cols 8

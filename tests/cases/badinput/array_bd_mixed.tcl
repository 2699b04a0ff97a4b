# expect: has an array of its own
vb::array {bd_inv_1 inv_1} -rows 2 -cols 2

# expect: 'nand2_1' is not a single-input cell
vb::array {nand2_1} -rows 2 -cols 2

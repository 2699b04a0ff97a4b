# expect: has its inputs on its wells: no -vbn / -vbp
vb::array {bd_nand2_1} -rows 2 -cols 2 -vbn VNB -vbp VPB

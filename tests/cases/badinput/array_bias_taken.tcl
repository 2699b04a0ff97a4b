# expect: net name 'VIN' is taken
vb::array {sti_1} -rows 2 -cols 2 -vbn VIN -vbp VPB

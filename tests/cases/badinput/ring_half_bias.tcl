# expect: give both -vbn and -vbp, or neither
vb::ring schmitt_inv_1 -stages 31 -vbn VNB

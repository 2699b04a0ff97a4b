# expect: -stages must be an integer >= 2
vb::chain inv_lvt_1 -stages 0

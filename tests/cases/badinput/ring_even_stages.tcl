# expect: -stages must be odd
vb::ring inv_1 -stages 30

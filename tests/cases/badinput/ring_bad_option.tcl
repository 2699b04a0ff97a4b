# expect: vb::ring: unknown option '-stage'
vb::ring inv_1 -stage 31

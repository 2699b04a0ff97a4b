# expect: vb::ring: unknown cell 'inv_9'
vb::ring inv_9 -stages 31

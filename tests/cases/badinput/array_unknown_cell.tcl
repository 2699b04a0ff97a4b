# expect: unknown cell 'nosuch'
vb::array {sti_1 nosuch} -rows 2 -cols 2

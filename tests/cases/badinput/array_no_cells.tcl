# expect: no cells given
vb::array {} -rows 2 -cols 2

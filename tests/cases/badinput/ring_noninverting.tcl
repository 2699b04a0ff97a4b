# expect: 'buf_2' is not an inverting single-input cell
vb::ring buf_2 -stages 31

# cell: nand2_1
# expect: drc-magic drc-klayout
# A poly shape 0.105 um right of the B contact pad (rule poly.2: 0.21 um).
vb::poly 1.60 1.90 1.75 2.30

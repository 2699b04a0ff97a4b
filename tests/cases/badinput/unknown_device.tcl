# expect: unknown device 'nfet_05v0'
vb::fet nfet_05v0 -w 1.0 -l 0.5

# expect: -nf must be an integer >= 1
vb::fet nfet_01v8 -w 1.0 -l 0.15 -nf 0

# expect: -w 0.3 is below the kit minimum 0.42
vb::fet nfet_01v8 -w 0.3 -l 0.15

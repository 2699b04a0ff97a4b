# expect: -l 0.15 is below the minimum 0.35
vb::fet pfet_01v8_lvt -w 1.0 -l 0.15

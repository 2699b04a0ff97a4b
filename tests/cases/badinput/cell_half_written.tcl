# expect: unknown device 'nfet_typo'
# A cell whose body fails part way: nothing of it may be written.
vb::cell badcell 3 {
    set n [vb::place [vb::fet nfet_01v8 -w 0.65 -l 0.15] -x 0.69]
    set p [vb::fet nfet_typo -w 1.0 -l 0.15]
}

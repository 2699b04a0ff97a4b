# decap_4: gate-oxide decoupling, L 0.9.  Each gate is tied to the other rail through
# the opposite device's diffusion column, as in conb; no signal pins.
vb::cell decap_4 4 {
    set n [vb::place [vb::fet nfet_01v8 -w 0.65 -l 0.9] -x 0.92]
    set p [vb::place [vb::fet pfet_01v8_hvt -w 0.65 -l 0.9] -x 0.92]
    foreach i {0 1} { vb::torail $n $i; vb::torail $p $i }
    # nfet gate contact over c1, up to pfet c1 (VPWR)
    vb::gatepc $n 0 [vb::sdx $n 1] 1.495
    vb::sdli $p 1 1.16
    # pfet gate contact over c0, down to nfet c0 (VGND)
    vb::gatepc $p 0 [vb::sdx $p 0] 2.455
    vb::sdli $n 0 2.12
}

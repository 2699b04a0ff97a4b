# schmitt_inv_1: Y = !A with hysteresis: the vb::schmitt stage (tcl/vb/schmitt.tcl:
# N1, N2, NF nfets 0.71/0.15; P1, P2, PF hvt pfets 1.42/0.15; feedback nodes fbn, fbp).
vb::cell schmitt_inv_1 7 {
    vb::schmitt
    vb::spin Y 2 4 output
    vb::li 1.065 1.445 1.305 1.615
}

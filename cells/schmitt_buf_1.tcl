# schmitt_buf_1: X = A with hysteresis.  The vb::schmitt stage (as schmitt_inv_1, its
# output sy) followed by an inverter (nfet 0.65 / hvt pfet 1.0, as inv_1) driving X; the
# met1 strap that joins sy to the feedback gates runs on to the inverter's gate contact.
vb::cell schmitt_buf_1 9 {
    vb::schmitt 3.505
    # output inverter on sy: nfet 0.65 / hvt pfet 1.0, rails at t0 3.36, X at t1 3.80;
    # its gate contact over t0 takes sy from the met1 strap.
    set s [vb::inv -x 3.58 -nf 1 -wn 0.65 -wp 1.0 -pcy 1.70]
    vb::mcon 3.36 1.70 2 v
    vb::spin X 8 4 output
    vb::li 3.715 1.445 3.995 1.615
}

# mux2_1: X = S ? A1 : A0.  Transmission-gate 2:1 mux, 9 sites (4.14 x 4.08).
#
# Topology: an inverter makes S_B from S; two CMOS transmission gates pass A0 (S = 0:
# nfet gate S_B, pfet gate S) or A1 (S = 1: nfet gate S, pfet gate S_B) onto the
# internal node TG; then TG -> inverter -> TG_B -> inverter -> X.
# Why two inverters after the gates rather than inverting A0/A1 first: it is the same
# restoring, non-inverting result with 10 devices instead of 12 (two input inverters
# plus one output inverter), the only extra node is TG_B, and X is always driven by a
# full inverter whatever level the gates pass onto TG.
# Devices: nfets 0.65; hvt pfets 1.0, except the two transmission-gate pfets at 0.84
# (their shorter diffusion makes room in the gate zone for the g2-pfet contact and
# still takes two contacts); L 0.15 everywhere.
#
# Columns (x, um): c0 0.33 S_B | gS 0.55 | c1 0.77 rail || c2 1.35 A0 | g1 1.57 |
#   c3 1.79 TG | g2 2.01 | c4 2.23 A1 || c5 2.89 TG_B | gN 3.11 | c6 3.33 rail |
#   gNB 3.55 | c7 3.77 X.  Three diffusion strips: the S inverter, the two gates
#   sharing TG, the two output inverters sharing their rail column.
# The gate lines cross (g1: nfet S_B, pfet S; g2: nfet S, pfet S_B).  S is all poly:
#   the S contact over c1 -> gS, and a poly bar at y 2.105-2.255 to g1 (pfet half,
#   down from the pfet) and g2 (nfet half, up from the nfet).  S_B is li1: the c0
#   column, a strap at y 1.18-1.35 to the g1-nfet contact over c2, up c2 and along
#   y 2.535-2.705 to the g2-pfet contact over c4 (li1 over the S poly bar).
# A0, TG, A1, TG_B and X join their nfet and pfet columns on met1 (one vertical strip
# each, two mcons at each end, clear of the rails); TG reaches the gN contact over c5
# on li1 at y 1.18-1.35, TG_B the gNB contact over c7 on li1 at y 2.40-2.57.
vb::cell mux2_1 9 {
    set n 0.65; set p 1.0; set pt 0.84
    # --- devices
    set nS  [vb::place [vb::fet nfet_01v8     -w $n -l 0.15] -x 0.55]
    set pS  [vb::place [vb::fet pfet_01v8_hvt -w $p -l 0.15] -x 0.55]
    set nT0 [vb::place [vb::fet nfet_01v8     -w $n -l 0.15] -x 1.57]
    set nT1 [vb::place [vb::fet nfet_01v8     -w $n -l 0.15] -x 2.01]
    set pT0 [vb::place [vb::fet pfet_01v8_hvt -w $pt -l 0.15] -x 1.57]
    set pT1 [vb::place [vb::fet pfet_01v8_hvt -w $pt -l 0.15] -x 2.01]
    set nI1 [vb::place [vb::fet nfet_01v8     -w $n -l 0.15] -x 3.11]
    set pI1 [vb::place [vb::fet pfet_01v8_hvt -w $p -l 0.15] -x 3.11]
    set nI2 [vb::place [vb::fet nfet_01v8     -w $n -l 0.15] -x 3.55]
    set pI2 [vb::place [vb::fet pfet_01v8_hvt -w $p -l 0.15] -x 3.55]

    # --- rails
    vb::torail $nS 1;  vb::torail $pS 1
    vb::torail $nI1 1; vb::torail $pI1 1

    # --- S: pad over c1 (pin), gS, and the poly bar to g1-pfet and g2-nfet
    vb::gate $pS 0 2.055
    vb::gatepc $nS 0 0.77 2.055
    vb::poly 0.77 2.105 2.085 2.255
    vb::gate $pT0 0 2.105
    vb::gate $nT1 0 2.255
    vb::li 0.605 1.785 0.855 1.955
    vb::spin S 1 5 input

    # --- S_B: c0 column, g1-nfet contact over c2, g2-pfet contact over c4
    lassign [vb::sdbox $nS 0] x1 - x2 -
    lassign [vb::sdbox $pS 0] - y1 - -
    vb::li $x1 0.60 $x2 $y1
    vb::gatepc $nT0 0 1.35 1.515
    vb::gatepc $pT1 0 2.23 2.62 2 h
    vb::li $x1 1.18 1.435 1.35
    vb::li 1.265 1.18 1.435 2.705
    vb::li 1.265 2.535 2.565 2.705

    # --- TG: c3 nfet column up to the strap to the gN contact over c5
    vb::sdli $nT0 1 1.35
    vb::li 1.705 1.18 2.975 1.35
    vb::gate $pI1 0 1.515
    vb::gatepc $nI1 0 2.89 1.515

    # --- TG_B: c5 pfet column down to the strap to the gNB contact over c7
    vb::sdli $pI1 0 2.40
    vb::li 2.805 2.40 3.855 2.57
    vb::gate $nI2 0 2.235
    vb::gatepc $pI2 0 3.77 2.235

    # --- X: c7 nfet column up a little for a second mcon
    vb::sdli $nI2 1 1.35

    # --- nfet-pfet links on met1: A0 c2, TG c3, A1 c4, TG_B c5, X c7
    # TG and X: their nfet column runs on up into the gate zone, so two mcons fit there.
    # A0, A1 and TG_B: the column stops at 0.99 (a strap passes above), so the two
    # mcons sit low with a wider met1 pad (0.03 end enclosure, 0.06 at the sides) that
    # still clears the VGND rail by 0.19.
    foreach {x low} {1.35 1 1.79 0 2.23 1 2.89 1 3.77 0} {
        if {$low} {
            vb::li [expr {$x-0.085}] 0.60 [expr {$x+0.085}] 0.99
            foreach y {0.545 0.905} {
                vb::rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
            }
            vb::m1 [expr {$x-0.145}] 0.43 [expr {$x+0.145}] 1.02
            set bn [list [expr {$x-0.115}] 0.43 [expr {$x+0.115}] 1.02]
        } else {
            set bn [vb::mcon $x 0.985 2 v]
        }
        set bp [vb::mcon $x 3.27 2 v]
        vb::m1 [lindex $bn 0] [lindex $bn 1] [lindex $bp 2] [lindex $bp 3]
    }

    # --- pins: A0 and A1 on their nfet columns, X on its nfet column
    vb::li 1.065 0.425 1.435 0.595
    vb::spin A0 2 1 input
    vb::li 2.145 0.425 2.615 0.595
    vb::spin A1 5 1 input
    vb::li 3.685 0.425 3.995 0.595
    vb::spin X 8 1 output
}

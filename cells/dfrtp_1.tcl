# dfrtp_1: rising-edge D flip-flop with active-low asynchronous reset.  Q = D sampled
# at the rising edge of CLK; RESET_B = 0 forces Q = 0 at once, whatever CLK does.
# nfets 0.65, hvt pfets 0.84, L 0.15 (26 devices).  Schematic: netlists/dfrtp_1.spice.
#
# Topology (internal nodes named as in the schematic):
#   clock:  CLK -> inv -> clkn -> inv -> clkp
#   master: TG1 D<->mA (n gate clkn, p gate clkp: open while CLK = 0)
#           mB = NAND(mA, RESET_B)          (series stack mB - RESET_B - mN - mA - VGND)
#           mF = !mB  (MF inverter), TG2 mF<->mA (n clkp, p clkn: open while CLK = 1)
#   slave:  TG3 mB<->sA (n clkp, p clkn: open while CLK = 1)
#           sB = !sA,  sF = NAND(sB, RESET_B) (stack sF - sB - sN - RESET_B - VGND)
#           TG4 sF<->sA (n clkn, p clkp: open while CLK = 0)
#   output: Q = !sA
#   Reset: RESET_B = 0 holds mB = 1 and sF = 1; whichever slave gate is open drives
#   sA = 1, so Q = 0 in both clock phases.
#
# Floorplan, gate columns left to right (x of the gate):
#   0.69 NAND_M RESET_B | 1.13 NAND_M mA | 1.57 MF (mB) || 2.37 TG2 | 3.17 TG1 ||
#   4.81 inv clkn || 5.99 TG3 | 6.79 TG4 || 7.59 NAND_S sB | 8.03 NAND_S RESET_B ||
#   9.07, 9.51 inverters S and Q (gate sA, one poly bridge and contact at 9.29) ||
#   10.53 inv CLK (pin at 10.35, clear of every met1 track so a router reaches it)
# Devices 0.44 apart share a rail or the NAND stack node; devices 0.80 apart share a
# source/drain node (mF 1.97, mA 2.77, sA 6.39, sF 7.19) through filled diffusion and a
# li1 strap that runs straight up through the gate zone.  Transmission gates have split
# gates: the nfet gate contact low (y 1.49), the pfet gate contact high (y 2.39).
# Source/drain nodes beside a gate contact leave the diffusion rows on li1 jogs
# (mB 0.29, D 3.55, clkn 3.97, clkp 5.21, mB 5.59).
# met1 tracks (y): A 0.50 RESET_B | B 1.24 clkn | C 1.70 clkp | D 2.18 clkn | E 2.64 clkp |
#   F 3.08 clkn (from the CLK inverter at the right end) | G 3.53 mB.  Where a clock is
#   not needed the same tracks carry mB (C, left), mA (E, left), sA (C, right), sB (E, right), sF (G, right) and RESET_B (B, at its contacts).
vb::cell dfrtp_1 24 {
    # gate-zone levels: low and high gate contacts, met1 tracks
    set yL 1.49; set yH 2.39
    set tA 0.50; set tB 1.24; set tC 1.70; set tD 2.18; set tE 2.64; set tF 3.08; set tG 3.53
    # (helper procs carry the cell's name: build.tcl may draw every cell in one Magic)
    proc dfrtp_1_nf {x} { return [vb::place [vb::fet nfet_01v8 -w 0.65 -l 0.15] -x $x] }
    proc dfrtp_1_pf {x} { return [vb::place [vb::fet pfet_01v8_hvt -w 0.84 -l 0.15] -x $x] }
    # a li1 column from an nfet strap (x0) jogged sideways to x up the gate zone and back
    # into the pfet strap above (only below/above the gate contacts' rows)
    proc dfrtp_1_jogcol {x0 x} {
        set a [expr {min($x0,$x) - 0.085}]; set b [expr {max($x0,$x) + 0.085}]
        vb::li $a 0.70 $b 0.97
        vb::li [expr {$x - 0.085}] 0.70 [expr {$x + 0.085}] 3.20
        vb::li $a 2.92 $b 3.20
    }
    # a continuous gate: contact on the n side (low) or p side (high)
    proc dfrtp_1_cgate {n p x y} {
        if {$y < 2.0} { vb::gate $p 0 $y; return [vb::gatepc $n 0 $x $y] }
        vb::gate $n 0 $y; return [vb::gatepc $p 0 $x $y]
    }
    # a split transmission-gate gate: n contact low, p contact high
    proc dfrtp_1_tgate {n p x} {
        vb::gatepc $n 0 $x 1.49
        vb::gatepc $p 0 $x 2.39
    }

    # ---- master NAND (RESET_B 0.69, mA 1.13) and MF inverter (mB 1.57) -------------
    set nMR [dfrtp_1_nf 0.69]; set nMA [dfrtp_1_nf 1.13]; set nMF [dfrtp_1_nf 1.57]
    set pMR [dfrtp_1_pf 0.69]; set pMA [dfrtp_1_pf 1.13]; set pMF [dfrtp_1_pf 1.57]
    vb::torail $nMA 1
    vb::torail $pMR 0
    vb::torail $pMA 1
    dfrtp_1_cgate $nMR $pMR 0.69 $yL
    dfrtp_1_cgate $nMA $pMA 1.13 $yH
    dfrtp_1_cgate $nMF $pMF 1.57 $yL
    # RESET_B: pin on the contact, met1 down to track A
    vb::spin RESET_B 1 4 input
    vb::mcon 0.69 $tB 1 v
    vb::m1v 0.69 $tA $tB
    # mB: n strap 0.47 jogs to li 0.29, met1 up to track G (p strap 0.91 on G), and
    # track C to the MF gate contact
    vb::li 0.205 0.70 0.555 0.97
    vb::li 0.205 0.70 0.375 1.785
    vb::mcon 0.29 $tC 1 v
    vb::m1v 0.29 $tC $tG
    vb::mcon 0.91 $tG 1 h
    vb::mcon 1.57 $tC 1 v
    vb::m1h $tC 0.29 1.57
    # mA: gate contact 1.13 on track E to the mA strap 2.77
    vb::mcon 1.13 $tE 1 v
    vb::m1h $tE 1.13 2.77

    # ---- master transmission gates TG2 (2.37), TG1 (3.17) ---------------------------
    set nT2 [dfrtp_1_nf 2.37]; set nT1 [dfrtp_1_nf 3.17]
    set pT2 [dfrtp_1_pf 2.37]; set pT1 [dfrtp_1_pf 3.17]
    # mF: MF drain + TG2; mA: TG2 + TG1 (straight li1 columns through the gate zone)
    foreach {hn1 hn2 hp1 hp2} [list $nMF $nT2 $pMF $pT2 $nT2 $nT1 $pT2 $pT1] {
        set xm [vb::sdjoin $hn1 1 $hn2 0]
        vb::sdjoin $hp1 1 $hp2 0
        vb::li [expr {$xm - 0.085}] 0.28 [expr {$xm + 0.085}] 3.80
    }
    vb::mcon 2.77 $tE 1 v
    dfrtp_1_tgate $nT2 $pT2 2.37
    vb::mcon 2.37 $tC 1 v
    vb::mcon 2.37 $tD 1 v
    dfrtp_1_tgate $nT1 $pT1 3.17
    vb::mcon 3.17 $tB 1 v
    vb::mcon 3.17 $tE 1 v
    # D: TG1 strap 3.39 jogs to 3.55; pin on the n jog
    dfrtp_1_jogcol 3.39 3.55
    vb::spin D 7 2 input

    # ---- clock: inverter clkn (4.81) -> clkp; the CLK input inverter sits at the right
    # end (10.53, below), away from the clock tracks, so a router can reach its pin.
    set nI1 [dfrtp_1_nf 4.81]
    set pI1 [dfrtp_1_pf 4.81]
    vb::torail $nI1 0
    vb::torail $pI1 0
    dfrtp_1_cgate $nI1 $pI1 4.81 $yH
    vb::mcon 4.81 $tD 1 v
    # clkn column 3.97 (B, D, F); clkp column 5.21 (C, E)
    vb::li 3.885 0.70 4.055 3.20
    vb::mcon 3.97 $tB 1 v
    vb::mcon 3.97 $tD 1 v
    vb::mcon 3.97 $tF 1 h
    dfrtp_1_jogcol 5.03 5.21
    vb::mcon 5.21 $tC 1 v
    vb::mcon 5.21 $tE 1 v

    # ---- slave transmission gates TG3 (5.99), TG4 (6.79) ----------------------------
    set nT3 [dfrtp_1_nf 5.99]; set nT4 [dfrtp_1_nf 6.79]
    set pT3 [dfrtp_1_pf 5.99]; set pT4 [dfrtp_1_pf 6.79]
    # mB: TG3 strap 5.77 jogs to 5.59; p strap on track G
    dfrtp_1_jogcol 5.77 5.59
    vb::mcon 5.77 $tG 1 h
    dfrtp_1_tgate $nT3 $pT3 5.99
    vb::mcon 5.99 $tC 1 v
    vb::mcon 5.99 $tD 1 v
    dfrtp_1_tgate $nT4 $pT4 6.79
    vb::mcon 6.79 $tB 1 v
    vb::mcon 6.79 $tE 1 v

    # ---- slave NAND: sB (7.59), RESET_B (8.03) --------------------------------------
    set nSB [dfrtp_1_nf 7.59]; set nSR [dfrtp_1_nf 8.03]
    set pSB [dfrtp_1_pf 7.59]; set pSR [dfrtp_1_pf 8.03]
    # sA: TG3 + TG4; sF: TG4 + NAND_S
    foreach {hn1 hn2 hp1 hp2} [list $nT3 $nT4 $pT3 $pT4 $nT4 $nSB $pT4 $pSB] {
        set xm [vb::sdjoin $hn1 1 $hn2 0]
        vb::sdjoin $hp1 1 $hp2 0
        vb::li [expr {$xm - 0.085}] 0.28 [expr {$xm + 0.085}] 3.80
    }
    vb::torail $nSR 1
    vb::torail $pSB 1
    dfrtp_1_cgate $nSB $pSB 7.59 $yH
    dfrtp_1_cgate $nSR $pSR 8.03 $yL
    # RESET_B: contact on B, met1 down to track A
    vb::mcon 8.03 $tB 1 v
    vb::m1v 8.03 $tA $tB
    vb::m1h $tA 0.69 8.03
    # sF: p strap 8.25 to the sF strap 7.19 on track G
    vb::mcon 7.19 $tG 1 h
    vb::mcon 8.25 $tG 1 h
    vb::m1h $tG 7.19 8.25
    # clock tracks
    vb::m1h $tB 3.17 6.79
    vb::m1h $tC 2.37 5.99
    vb::m1h $tD 2.37 5.99
    vb::m1h $tE 3.17 6.79
    # mB on track G from the met1 column 0.29 to the TG3 strap
    vb::m1h $tG 0.29 5.77

    # ---- inverters S (9.07: sA -> sB) and Q (9.51: sA -> Q) --------------------------
    set nS [dfrtp_1_nf 9.07]; set nQ [dfrtp_1_nf 9.51]
    set pS [dfrtp_1_pf 9.07]; set pQ [dfrtp_1_pf 9.51]
    vb::torail $nS 1
    vb::torail $pS 1
    # one gate contact over the shared rail column, poly bridging both gates
    foreach h [list $nS $nQ $pS $pQ] { vb::gate $h 0 1.50 }
    vb::pc 9.29 1.50
    vb::poly 8.995 1.165 9.585 1.835
    vb::mcon 9.29 $tC 1 v
    # sA: TG strap 6.39 on track C to the bridge contact
    vb::mcon 6.39 $tC 1 v
    vb::m1h $tC 6.39 9.29
    # sB: straight column 8.85, track E to the NAND_S sB gate contact
    vb::sdli $nS 0 3.80
    vb::mcon 8.85 $tE 1 v
    vb::mcon 7.59 $tE 1 v
    vb::m1h $tE 7.59 8.85
    # Q: straight column 9.73, pin on a stub at track (21, 5)
    vb::sdli $nQ 1 3.80
    vb::li 9.645 1.785 9.975 1.955
    vb::spin Q 21 5 output

    # ---- CLK input inverter (10.53): source on the left strap, clkn on the right strap
    # 10.75 straight up, carried on track F to the clkn column 3.97.  Its gate contact
    # (the CLK pin) sits left of the gate at (10.35, 1.53), a little higher than the other
    # low contacts to clear the source strap, with no met1 over it.
    set nI0 [dfrtp_1_nf 10.53]
    set pI0 [dfrtp_1_pf 10.53]
    vb::torail $nI0 0
    vb::torail $pI0 0
    vb::sdli $nI0 1 3.80
    vb::sdli $pI0 1 0.28
    dfrtp_1_cgate $nI0 $pI0 10.35 1.53
    vb::spin CLK 22 4 input
    vb::mcon 10.75 $tF 1 h
    vb::m1h $tF 3.97 10.75
}

# tgsw_1: the access switch of a vb::array site (tcl/vb/array.tcl), 8 sites (3.68 x 4.08).
# Selected (S = 1, SB = 0): VIN passes to DA and DY to VOUT through CMOS transmission
# gates.  Not selected (S = 0, SB = 1): both gates are off and an nfet holds DA at VGND,
# so an unselected cell sees a known input (0 V) and cannot load VOUT.  S and SB come
# from the site's nand2_1 and inv_1 (the array's decoder); they are pins, not made here,
# so the cell is the switches alone.
# Devices (all L 0.15): nfet_01v8 0.65, pfet_01v8_hvt 0.65 (two contacts per column).
#
# Columns (x, um): S/SB contacts 0.69 || c0 1.15 VOUT | gB 1.37 out-gate | c1 1.59 DY ||
#   c2 2.31 VIN | g1 2.53 in-gate | c3 2.75 DA | g0 2.97 hold (SB) | c4 3.19 VGND.
# Pin order follows the array site (nand2_1, inv_1, tgsw_1, the cell under test, left
# to right): S and SB are reached from the left and end first; DA, on the right, runs
# straight to the cell's A at track 4; DY leaves on track 8, above every other pin.
# The nfet and pfet of each gate share columns, joined by li1 straight through the gate
# zone (met1 stays free for the array's wiring).  S and SB are poly bars across the gate
# zone from their doubled contacts at the left edge: S low (y 1.30-1.45: the nfet gates
# gB, g1), SB high (y 2.55-2.70: the pfet gates and the hold gate g0).
vb::cell tgsw_1 8 {
    set w 0.65
    set nB [vb::place [vb::fet nfet_01v8     -w $w -l 0.15] -x 1.37]
    set pB [vb::place [vb::fet pfet_01v8_hvt -w $w -l 0.15] -x 1.37]
    set nA [vb::place [vb::fet nfet_01v8     -w $w -l 0.15 -nf 2] -x 2.53]
    set pA [vb::place [vb::fet pfet_01v8_hvt -w $w -l 0.15] -x 2.53]
    vb::torail $nA 2

    # --- VOUT (c0), DY (c1), VIN (c2), DA (c3): nfet and pfet columns joined on li1
    foreach {n i p j} [list $nB 0 $pB 0  $nB 1 $pB 1  $nA 0 $pA 0  $nA 1 $pA 1] {
        lassign [vb::sdbox $n $i] x1 y1 x2 -
        lassign [vb::sdbox $p $j] - - - y2
        vb::li $x1 $y1 $x2 $y2
    }

    # --- S: nfet gates gB and g1, bar at 1.30-1.45 from the contact at (0.69, 1.45)
    set xc [vb::tx 1]
    vb::gate $nB 0 1.45
    vb::gate $nA 0 1.45
    lassign [vb::gbox $nA 0] - - sx2 -
    vb::poly [expr {$xc - 0.135}] 1.30 $sx2 1.45
    vb::pc $xc 1.45 2 v
    vb::spin S 1 4 input

    # --- SB: pfet gates gB and g1 and the hold gate g0, bar at 2.55-2.70, contact (0.69, 2.66)
    vb::gate $pB 0 2.55
    vb::gate $pA 0 2.55
    vb::gate $nA 1 2.70
    lassign [vb::gbox $nA 1] - - bx2 -
    vb::poly [expr {$xc - 0.135}] 2.55 $bx2 2.70
    vb::pc $xc 2.66 2 v
    vb::spin SB 1 8 input

    # --- pins on the columns, li1 widened to the site's track centre where they differ
    proc ::vb::tgsw_pin {name col k j} {
        set x [vb::tx $k]; set y [vb::ty $j]
        vb::li [expr {min($col, $x) - 0.085}] [expr {$y - 0.085}] [expr {max($col, $x) + 0.085}] [expr {$y + 0.085}]
        vb::spin $name $k $j inout
    }
    vb::tgsw_pin VOUT [vb::sdx $nB 0] 2 6
    vb::tgsw_pin DY   [vb::sdx $nB 1] 3 8
    vb::tgsw_pin VIN  [vb::sdx $nA 0] 4 6
    vb::tgsw_pin DA   [vb::sdx $nA 1] 6 4
}

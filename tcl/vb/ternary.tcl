# vb::sti -- the split-drain standard ternary inverter of the body-bias cells
# (sti_1, sti_lvt_1): a pull-up MP (drains on node a) and a pull-down MN (drains on
# node b) sharing the gate A, and two always-on transmission gates as a divider,
# a -> Y and Y -> b (nfets gate VPWR, pfets gate VGND).  The two nfet halves are one
# two-finger device with Y as its middle column, the two pfet halves likewise, so
# a | Y | b run left to right in both rows with the Y columns on one x.
#
#   vb::sti -nfp N -wp W -lp L -ptype T -nfn N -wn W -ltn L -wtp W -ltp L -tgptype T
#           [-ptop Y] [-pkeep D]
#
# -ptop: top of every pfet diffusion (default BIAS(pdiff_top)); -pkeep: least distance
# of a pfet gate from the side edges (lvt pfets keep their lvtn clear of a neighbour's
# hvtp band).
# Island rule (docs/bias.md): every pfet's diffusion ends at BIAS(pdiff_top) so it never
# straddles the deep-nwell edge.  Wiring (y in um):
#   A      all MP/MN fingers on one poly strap at y 1.53, contact over MN column 1
#   a      MP odd columns down to an li1 strap at y 1.95-2.12 (lower
#          when the pfets are wider than 1.33), on to the a columns
#   b      MN odd columns up to mcons at y 1.06-1.23 (one each: the li1 column is
#          0.17 wide and ends at the A contact), a met1 strap to the b columns, which meet
#          on an li1 strap at the same height (two mcons)
#   Y      one li1 column from the nfet to the pfet middle column
#   gates  TG nfet fingers on a poly strap at y 1.02, contact tied up to VPWR in li1
#          over the pfet gate; TG pfet fingers on a poly strap at y 1.94, tied down to
#          VGND over the nfet gate
# The cell must be at least as wide as the plan needs: vb::sti fails otherwise.
# Returns a dict: xa (x of the A pad), xy (x of the Y column), right (x the last
# diffusion needs, keep-out included).
proc vb::sti {args} {
    variable T
    variable BIAS
    ::array set o {-nfp 10 -wp 1.33 -lp 0.15 -ptype pfet_01v8_hvt -nfn 2 -wn 0.8
                 -wtn 0.42 -ltn 4 -wtp 1.36 -ltp 2 -tgptype pfet_01v8_hvt -ptop {} -pkeep 0}
    foreach {k v} $args {
        if {![info exists o($k)]} { vb::fail "vb::sti: unknown option '$k'" }
        set o($k) $v
    }
    set ptop [expr {$o(-ptop) eq "" ? $BIAS(pdiff_top) : $o(-ptop)}]
    set hw [expr {$T(li_w) / 2.0}]
    # --- inverter: first gate so the MP diffusion starts 0.145 from the left edge
    set hp [vb::fet $o(-ptype) -w $o(-wp) -l $o(-lp) -nf $o(-nfp)]
    set hn [vb::fet nfet_01v8 -w $o(-wn) -l 0.15 -nf $o(-nfn)]
    set offp [expr {[vb::cx [lindex [dict get $hp gates] 0]] - [lindex [dict get $hp diff] 0]}]
    set offn [expr {[vb::cx [lindex [dict get $hn gates] 0]] - [lindex [dict get $hn diff] 0]}]
    set x0 [expr {ceil(max([vb::edge diff] + max($offp, $offn), $o(-pkeep) + $o(-lp)/2.0) / 0.01 - 1e-6) * 0.01}]
    set p [vb::place $hp -x $x0 -y [expr {$ptop - $o(-wp)}]]
    set n [vb::place $hn -x $x0]
    for {set i 0} {$i <= $o(-nfp)} {incr i 2} { vb::torail $p $i }
    for {set i 0} {$i <= $o(-nfn)} {incr i 2} { vb::torail $n $i }
    # A: one poly strap across every finger, horizontal contact over MN column 1.
    set fp {}; for {set i 0} {$i < $o(-nfp)} {incr i} { lappend fp $i }
    set fn {}; for {set i 0} {$i < $o(-nfn)} {incr i} { lappend fn $i }
    set xa [vb::tx [expr {int(round(([vb::sdx $n 1] - $T(site)/2.0) / $T(site)))}]]
    vb::gatepc $p $fp $xa [vb::ty 4] 2 h
    vb::gatepc $n $fn $xa [vb::ty 4] 2 h
    # a: MP drains down to the strap.
    # (below the pfet diffusion by 0.21: the generators' li1 reaches 0.02 under it)
    set ya2 [expr {min(2.12, $ptop - max($o(-wp), $o(-wtp)) - 0.21)}]
    set ya1 [expr {$ya2 - 0.17}]
    for {set i 1} {$i <= $o(-nfp)} {incr i 2} { vb::sdli $p $i $ya1 }
    # b: MN drains up to their mcons.
    set yb1 1.06; set yb2 1.23
    for {set i 1} {$i <= $o(-nfn)} {incr i 2} { vb::sdli $n $i $yb2; vb::mcon [vb::sdx $n $i] [expr {($yb1+$yb2)/2}] }
    # --- transmission gates: Y on a track right of the inverter
    set tn [vb::fet nfet_01v8 -w $o(-wtn) -l $o(-ltn) -nf 2]
    set tp [vb::fet $o(-tgptype) -w $o(-wtp) -l $o(-ltp) -nf 2]
    set pn [dict get $tn pitch]; set pp [dict get $tp pitch]
    set sep [expr {$T(sp_diff) + $T(margin)}]
    # TG pfet column a clears the MP diffusion, TG nfet column a the MN diffusion.
    set pdr [lindex [dict get $p diff] 2]
    set ndr [lindex [dict get $n diff] 2]
    set ea_p [expr {[vb::cx [lindex [dict get $tp sd] 0]] - [lindex [dict get $tp diff] 0]}]
    set ea_n [expr {[vb::cx [lindex [dict get $tn sd] 0]] - [lindex [dict get $tn diff] 0]}]
    set xo [expr {max($pdr + $sep + $ea_p + $pp, $ndr + $sep + $ea_n + $pn)}]
    set k [expr {int(ceil(($xo - $T(site)/2.0) / $T(site) - 1e-6))}]
    set xo [vb::tx $k]
    # place so the middle columns sit on xo
    set gn [expr {$xo - $pn / 2.0}]; set gp [expr {$xo - $pp / 2.0}]
    set tn [vb::place $tn -x $gn]
    set tp [vb::place $tp -x $gp -y [expr {$ptop - $o(-wtp)}]]
    # a strap: from MP column 1 to the TG pfet column a; the TG nfet column a rises to it.
    vb::li [expr {[vb::sdx $p 1] - $hw}] $ya1 [expr {max([vb::sdx $tp 0], [vb::sdx $tn 0]) + $hw}] $ya2
    vb::sdli $tp 0 $ya1
    vb::sdli $tn 0 $ya2
    # Y
    lassign [vb::sdbox $tn 1] x1 y1 x2 -
    lassign [vb::sdbox $tp 1] - - - y2
    vb::li $x1 $y1 $x2 $y2
    # b: TG pfet column b down, TG nfet column b up, strap between, met1 from MN.
    vb::sdli $tp 2 $yb1
    vb::sdli $tn 2 $yb2
    vb::li [expr {min([vb::sdx $tp 2], [vb::sdx $tn 2]) - $hw}] $yb1 [expr {max([vb::sdx $tp 2], [vb::sdx $tn 2]) + $hw}] $yb2
    set xb [expr {([vb::sdx $tp 2] + [vb::sdx $tn 2]) / 2.0}]
    vb::mcon $xb [expr {($yb1+$yb2)/2}] 2 h
    vb::m1 [expr {[vb::sdx $n 1] - 0.145}] [expr {$yb1 - 0.03}] [expr {$xb + 0.325}] [expr {$yb2 + 0.03}]
    # TG gates: nfet strap, contact under the pfet gate 0 centre, li1 up to VPWR;
    # pfet strap, contact under pfet gate 1 centre, li1 down to VGND.
    set xt1 [vb::gx $tp 0]; set xt2 [vb::gx $tp 1]
    set yt1 1.02; set yt2 1.94
    vb::gatepc $tn {0 1} $xt1 $yt1 2 h
    vb::li [expr {$xt1 - $hw}] $yt1 [expr {$xt1 + $hw}] $T(height)
    vb::gatepc $tp {0 1} $xt2 $yt2 2 h
    vb::li [expr {$xt2 - $hw}] 0 [expr {$xt2 + $hw}] $yt2
    # The generators' nwell reaches 0.02-0.05 below the row's nwell band and past the
    # left edge; in an island that sliver overlaps the neighbour's p-well (Magic: nwell.2a
    # notch).  The band itself encloses every pfet diffusion by >= 0.18 (the neighbour's
    # band continues it past the edge), so clip to the band.
    vb::bias_clipwell
    set right [expr {max(max([lindex [dict get $tn diff] 2], [lindex [dict get $tp diff] 2]) + [vb::edge diff], \
                         [lindex [vb::gbox $tp 1] 2] + $o(-pkeep))}]
    variable width
    if {$right > $width + 1e-6} {
        vb::fail "vb::sti: needs [format %.2f $right] um, the cell is [format %.2f $width] ([expr {int(ceil($right / $T(site) - 1e-6))}] sites)"
    }
    return [dict create xa $xa xy $xo right $right]
}

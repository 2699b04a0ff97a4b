# vb::inv -- a complementary stage: nfet and pfet on the same gate columns, sources
# (even columns) tied to the rails, drains (odd columns) joined on li1, all gate
# fingers tied by poly to one doubled poly contact in the gate zone.
#
#   vb::inv -x X -nf N -wn WN -wp WP [-l L] [-ntype T] [-ptype T] [-pcx X] [-pcy Y] [-ys Y]
#
# -pcx/-pcy place the gate contact (default: left of the first finger, over column 0);
# -ys is the y of the li1 strap that joins the drains.  Returns a dict:
#   n p (placed handles)  pad (li1 box of the gate contact)  out (li1 box of the strap)
proc vb::inv {args} {
    variable T
    ::array set o {-x {} -nf 1 -wn {} -wp {} -l 0.15 -ntype nfet_01v8 -ptype pfet_01v8_hvt
                 -pcx {} -pcy 1.70 -ys 1.53 -lp {}}
    foreach {k v} $args {
        if {![info exists o($k)]} { vb::fail "vb::inv: unknown option '$k'" }
        set o($k) $v
    }
    if {$o(-lp) eq ""} { set o(-lp) $o(-l) }
    set n [vb::place [vb::fet $o(-ntype) -w $o(-wn) -l $o(-l)  -nf $o(-nf)] -x $o(-x)]
    set p [vb::place [vb::fet $o(-ptype) -w $o(-wp) -l $o(-lp) -nf $o(-nf)] -x $o(-x)]
    set ncol [llength [dict get $n sd]]
    for {set i 0} {$i < $ncol} {incr i 2} { vb::torail $n $i; vb::torail $p $i }
    set drains {}
    for {set i 1} {$i < $ncol} {incr i 2} {
        lassign [vb::sdbox $n $i] x1 y1 x2 -
        lassign [vb::sdbox $p $i] - - - y2
        vb::li $x1 $y1 $x2 $y2
        lappend drains $i
    }
    set hw [expr {$T(li_w)/2.0}]
    set xa [expr {[vb::sdx $n [lindex $drains 0]] - $hw}]
    set xb [expr {[vb::sdx $n [lindex $drains end]] + $hw}]
    set out [list $xa [expr {$o(-ys)-$hw}] $xb [expr {$o(-ys)+$hw}]]
    vb::li {*}$out
    if {$o(-pcx) eq ""} { set o(-pcx) [vb::sdx $n 0] }
    set fingers {}
    for {set i 0} {$i < $o(-nf)} {incr i} { lappend fingers $i; vb::gate $p $i $o(-pcy) }
    set pad [vb::gatepc $n $fingers $o(-pcx) $o(-pcy)]
    return [dict create n $n p $p pad $pad out $out]
}

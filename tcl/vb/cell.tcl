# vb::cell -- the 12-track template and the wiring primitives a cell file uses.
#
#   vb::cell inv_1 3 { ...placement and wiring... }
#
# draws cell vb__inv_1, 3 sites wide, on the template (rails, wells, implant bands,
# boundary), evaluates the body, and writes build/mag/vb__inv_1.mag and
# build/gds/vb__inv_1.gds.  All coordinates are um, origin at the lower-left corner.

namespace eval vb {
    variable prefix vb__
    variable builddir build
    variable ninst 0
    variable placed {}
    variable cur ""
    variable width 0
}

proc vb::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} { vb::fail "empty $layer rectangle ($x1 $y1 $x2 $y2) in [vb::current]" }
    vb::iubox $x1 $y1 $x2 $y2
    paint $layer
}
proc vb::erase_rect {layer x1 y1 x2 y2} {
    vb::iubox $x1 $y1 $x2 $y2
    erase $layer
}
proc vb::li   {x1 y1 x2 y2} { vb::rect li $x1 $y1 $x2 $y2 }
proc vb::m1   {x1 y1 x2 y2} { vb::rect metal1 $x1 $y1 $x2 $y2 }
proc vb::poly {x1 y1 x2 y2} { vb::rect poly $x1 $y1 $x2 $y2 }
proc vb::current {} { variable cur; return $cur }

# A contact stack of n cuts centred at (x, y), along dir (v: vertical, h: horizontal).
# Returns the box of the upper layer's pad.  kind: pc (poly-li1) or mcon (li1-met1).
proc vb::contact {kind x y {n 2} {dir v}} {
    variable T
    if {$kind eq "pc"} {
        set c $T(licon); set sp $T(licon_sp); set lo poly; set up li
        set elo $T(poly_encl); set elo1 $T(poly_encl1); set eup 0.0; set eup1 $T(li_encl1)
        set cut polycont
    } else {
        set c $T(mcon); set sp $T(mcon_sp); set lo li; set up metal1
        set elo 0.0; set elo1 0.0; set eup $T(m1_encl); set eup1 $T(m1_encl1)
        set cut mcon
    }
    set len [expr {$n * $c + ($n - 1) * $sp}]
    if {$dir eq "v"} { set hx [expr {$c/2.0}]; set hy [expr {$len/2.0}] } \
    else             { set hx [expr {$len/2.0}]; set hy [expr {$c/2.0}] }
    # The 1-direction (long) enclosure goes along the stack, the plain one across it.
    if {$dir eq "v"} {
        set lox $elo; set loy $elo1; set upx $eup; set upy $eup1
    } else {
        set lox $elo1; set loy $elo; set upx $eup1; set upy $eup
    }
    vb::rect $lo  [expr {$x-$hx-$lox}] [expr {$y-$hy-$loy}] [expr {$x+$hx+$lox}] [expr {$y+$hy+$loy}]
    vb::rect $up  [expr {$x-$hx-$upx}] [expr {$y-$hy-$upy}] [expr {$x+$hx+$upx}] [expr {$y+$hy+$upy}]
    vb::rect $cut [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    return [list [expr {$x-$hx-$upx}] [expr {$y-$hy-$upy}] [expr {$x+$hx+$upx}] [expr {$y+$hy+$upy}]]
}
proc vb::pc   {x y {n 2} {dir v}} { return [vb::contact pc $x $y $n $dir] }
proc vb::mcon {x y {n 1} {dir h}} { return [vb::contact mcon $x $y $n $dir] }

# Run gate finger i of placed handle h (poly) from the diffusion to y.
proc vb::gate {h i y} {
    lassign [vb::gbox $h $i] x1 y1 x2 y2
    if {$y < $y1} { vb::poly $x1 $y $x2 $y1 } elseif {$y > $y2} { vb::poly $x1 $y2 $x2 $y }
}

# A gate (or gates) of h driven from a doubled poly contact at (x, y): the poly runs
# from each finger to y, then across to the contact.
proc vb::gatepc {h fingers x y {n 2} {dir v}} {
    variable T
    set pad [vb::pc $x $y $n $dir]
    set hp [expr {$dir eq "v" ? ($n*$T(licon) + ($n-1)*$T(licon_sp))/2.0 + $T(poly_encl1) : $T(licon)/2.0 + $T(poly_encl)}]
    foreach i $fingers {
        lassign [vb::gbox $h $i] x1 - x2 -
        vb::gate $h $i $y
        # The strap is as tall as the pad, so no notch is left between pad and finger.
        vb::poly [expr {min($x1, $x)}] [expr {$y - $hp}] [expr {max($x2, $x)}] [expr {$y + $hp}]
    }
    return $pad
}

# li1 strip from source/drain column i of h to its rail (nfet: VGND, pfet: VPWR).
proc vb::torail {h i} {
    variable T
    lassign [vb::sdbox $h $i] x1 y1 x2 y2
    if {[dict get $h kind] eq "n"} { vb::li $x1 0 $x2 $y2 } else { vb::li $x1 $y1 $x2 $T(height) }
}

# li1 strip over source/drain column i of h, stretched to y (to meet other wiring).
proc vb::sdli {h i y} {
    lassign [vb::sdbox $h $i] x1 y1 x2 y2
    vb::li $x1 [expr {min($y1,$y)}] $x2 [expr {max($y2,$y)}]
}

# A pin: a label on a shape already drawn (li1 for signals, met1 for rails).
proc vb::pin {name layer x1 y1 x2 y2 class use} {
    vb::iubox $x1 $y1 $x2 $y2
    label $name c $layer
    select clear
    vb::iubox $x1 $y1 $x2 $y2
    port make
    port $name class $class
    port $name use $use
}

# A signal pin on li1 at track centre (k, j): a 0.17 um label box on that point.
proc vb::spin {name k j class} {
    set x [vb::tx $k]; set y [vb::ty $j]
    vb::pin $name li [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}] $class signal
}

# The template: boundary, met1+li1 rails tied by mcons, nwell, implant bands, body labels.
proc vb::template {sites {opts {}}} {
    variable T
    variable width
    set W [expr {$sites * $T(site)}]
    set H $T(height)
    set width $W
    ::array set o {nwell 1 pwell 1 implants 1 bodypins 1 class CORE}
    ::array set o $opts
    set hr [expr {$T(rail_m1_w)/2.0}]
    set hl [expr {$T(rail_li_w)/2.0}]
    foreach {y net use} [list 0 VGND ground $H VPWR power] {
        vb::li 0 [expr {$y-$hl}] $W [expr {$y+$hl}]
        vb::m1 0 [expr {$y-$hr}] $W [expr {$y+$hr}]
        for {set k 0} {$k < $sites} {incr k} {
            set x [vb::tx $k]
            vb::rect mcon [expr {$x-$T(mcon)/2}] [expr {$y-$T(mcon)/2}] [expr {$x+$T(mcon)/2}] [expr {$y+$T(mcon)/2}]
        }
        vb::pin $net metal1 0 [expr {$y-$hr}] $W [expr {$y+$hr}] inout $use
    }
    if {$o(nwell)} {
        vb::rect nwell 0 $T(nwell_y) $W $H
        if {$o(bodypins)} { vb::pin VPB nwell 0 $T(nwell_y) $W $H inout power }
    }
    if {$o(pwell)} {
        vb::rect pwell 0 0 $W $T(nwell_y)
        if {$o(bodypins)} { vb::pin VNB pwell 0 0 $W $T(nwell_y) inout ground }
    }
    variable implants $o(implants)
    variable lefclass $o(class)
    return $W
}

# Cell properties, set last because they are in internal units: the boundary, and
# fixed implant bands edge to edge so abutting cells never leave an implant gap.
# implants: 1 for the standard bands (nsdm below the nwell edge, psdm and hvtp above),
# 0 for none, or a list of {NSDM|PSDM|HVTP|LVTN x1 y1 x2 y2} in um.  The hvtp band keeps
# hvt pfets of rows that share VPWR from leaving a narrow hvtp gap across the rail.
proc vb::finish {{clipwell 1}} {
    variable T
    variable width
    variable implants
    set H $T(height)
    property FIXED_BBOX {*}[lmap v [list 0 0 $width $H] {vb::iu $v}]
    # LEF view: the class OpenROAD expects (CORE, CORE WELLTAP, CORE SPACER), our site.
    variable lefclass
    property LEFclass $lefclass
    property LEFsite $T(sitename)
    property LEFsymmetry "X Y"
    if {$implants eq "1"} {
        set implants [list [list NSDM 0 0 $width $T(impl_y)] [list PSDM 0 $T(impl_y) $width $H] \
                          [list HVTP 0 $T(nwell_y) $width $H]]
    } elseif {$implants eq "0"} {
        set implants {}
    }
    ::array set hint {NSDM {} PSDM {} HVTP {} LVTN {}}
    foreach b $implants {
        lassign $b layer x1 y1 x2 y2
        foreach v [list $x1 $y1 $x2 $y2] { lappend hint($layer) [vb::iu $v] }
    }
    # Values must be separate words, in um: Magic reads bare numbers as lambda.
    foreach layer [::array names hint] {
        if {$hint($layer) ne ""} { property MASKHINTS_$layer {*}$hint($layer) }
    }
    # The pfet generator's own nwell may poke past the top edge: clip it to the boundary.
    if {$clipwell} { vb::erase_rect nwell -1 $H [expr {$width + 1}] [expr {$H + 1}] }
}

proc vb::fullname {name} { variable prefix; return $prefix$name }

# Draw one cell.  body is evaluated in the caller's scope after the template is drawn.
proc vb::cell {name sites body {opts {}}} {
    variable builddir
    variable cur
    variable placed
    set top [vb::fullname $name]
    if {[lsearch [cellname list allcells] $top] >= 0} { cellname delete $top }
    cellname create $top
    load $top
    set cur $top
    set placed {}
    vb::template $sites $opts
    uplevel 1 $body
    # A damage case (tests/cases/damage) edits the finished cell before it is written.
    variable after_body
    if {[info exists after_body] && $after_body ne ""} { uplevel #0 $after_body }
    vb::finish
    vb::write $top
    return $top
}

proc vb::write {top} {
    variable builddir
    foreach d {mag gds} { file mkdir [file join $builddir $d] }
    load $top
    cellname filepath $top [file normalize [file join $builddir mag]]
    writeall force $top
    gds write [file join $builddir gds $top.gds]
}

# Build one body-bias island test layout from built cells (docs/bias.md), in Magic.
# env: VB_MAGDIR (folder of the cells' .mag), VB_SPEC (tests/cases/bias/NAME.island),
#      VB_OUT (folder to write).  Writes
#   NAME.gds        the island as placed (cells as instances; in the top cell the deep
#                   nwell and the nwell joining the end-caps' ring columns across
#                   VGND), top cell NAME_hier: the layout DRC runs on
#   NAME.spice      flat extraction of the island, top cell NAME, for LVS: the copy is
#                   flattened first (Magic gives an nfet in an isolated p-well the body
#                   VSUBS otherwise) and every label of the cells is erased, so a well
#                   reaches VNB/VPB only through metal and taps, never by a body label.
#                   Labels added: VGND (shared rail), VPWR_LO / VPWR_HI (the rails of
#                   the lower and upper row), VNB / VPB (the met2 straps of the first
#                   tapbias of the upper row) and each signal pin of each cell as
#                   PIN_lK / PIN_uK (lower / upper row, K = position in the row from 0).
# The spec has two lines, "upper: cells..." and "lower: cells...", left to right; a
# name ending in ! is mirrored in x; the lower row is mirrored in y (the rows share
# VGND).  Each row starts with biasend! and ends with biasend.
set root [file dirname [file dirname [file normalize [info script]]]]
if {[catch {
    foreach v {VB_MAGDIR VB_SPEC VB_OUT} {
        if {![info exists env($v)]} { error "island.tcl: $v is not set" }
    }
    source [file join $root tcl/vb/vb.tcl]
    set magdir [file normalize $env(VB_MAGDIR)]
    set out [file normalize $env(VB_OUT)]
    file mkdir $out
    set name [file rootname [file tail $env(VB_SPEC)]]
    set H $::vb::T(height)
    ::array set rows {}
    set f [open $env(VB_SPEC)]
    foreach line [split [read $f] \n] {
        set line [string trim [regsub {#.*} $line {}]]
        if {[regexp {^(upper|lower):\s*(.*)$} $line -> which cells]} { set rows($which) $cells }
    }
    close $f
    foreach r {upper lower} {
        if {![info exists rows($r)]} { error "island.tcl: $env(VB_SPEC) has no '$r:' line" }
        if {[lindex $rows($r) 0] ne "biasend!" || [lindex $rows($r) end] ne "biasend"} {
            error "island.tcl: the $r row must start with biasend! and end with biasend"
        }
    }
    addpath $magdir
    # A cell's width and its signal pins (li1 labels), from its .mag (units 0.005 um).
    proc cellinfo {cell} {
        set f [open [file join $::magdir vb__$cell.mag]]; set t [read $f]; close $f
        regexp {magscale (\d+) (\d+)} $t -> ma mb
        set u [expr {0.01 * $ma / double($mb)}]
        if {![regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t -> a b c d]} { error "island.tcl: vb__$cell has no FIXED_BBOX" }
        set pins {}
        foreach {- lay x1 y1 x2 y2 txt} [regexp -all -inline -line {^[rf]label (\S+) (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $t] {
            if {$lay eq "locali"} { lappend pins [list $txt [expr {$x1*$u}] [expr {$y1*$u}] [expr {$x2*$u}] [expr {$y2*$u}]] }
        }
        return [list [expr {($c - $a) * $u}] $pins]
    }
    set hier ${name}_hier
    cellname create $hier
    load $hier
    set placed {}
    set width {}
    foreach r {lower upper} {
        set x 0.0
        set k 0
        foreach n $rows($r) {
            set flip [string match *! $n]
            set c [string trimright $n !]
            lassign [cellinfo $c] w pins
            set ox [expr {$flip ? $x + $w : $x}]
            if {$r eq "upper"} { set orient [expr {$flip ? "h" : "0"}] } else { set orient [expr {$flip ? "180" : "v"}] }
            select clear
            if {$orient eq "0"} {
                getcell vb__$c child 0 0 parent [vb::iu $ox] [vb::iu $H]
            } else {
                getcell vb__$c $orient child 0 0 parent [vb::iu $ox] [vb::iu $H]
            }
            lappend placed [list $r $k $c $x $w $flip $pins]
            set x [expr {$x + $w}]
            incr k
        }
        lappend width $x
    }
    if {abs([lindex $width 0] - [lindex $width 1]) > 1e-6} { error "island.tcl: the rows differ in width ($width)" }
    set W [lindex $width 0]
    # The deep nwell: from the left end-cap's edge position to the right one's, and
    # dnw_y above and below the shared VGND axis.
    set we [vb::bias_x we]; set xd [vb::bias_x xd]
    set dy $::vb::BIAS(dnw_y)
    vb::rect dnwell [expr {$we - $xd}] [expr {$H - $dy}] [expr {$W - $we + $xd}] [expr {$H + $dy}]
    # The ring's columns: each end-cap's column stops end_y0 short of VGND; join the
    # upper and lower ones across it.
    set xn [vb::bias_x xn]; set xo [vb::bias_x xo]; set y0 $::vb::BIAS(end_y0)
    vb::rect nwell [expr {$we - $xo}] [expr {$H - $y0}] [expr {$we - $xn}] [expr {$H + $y0}]
    vb::rect nwell [expr {$W - $we + $xn}] [expr {$H - $y0}] [expr {$W - $we + $xo}] [expr {$H + $y0}]
    property FIXED_BBOX {*}[lmap v [list 0 0 $W [expr {2*$H}]] {vb::iu $v}]
    gds write [file join $out $name.gds]

    # Flat copy for LVS.
    select top cell
    flatten $name
    load $name
    vb::iubox -1 -1 [expr {$W+1}] [expr {2*$H+1}]
    erase labels
    set hr [expr {$::vb::T(rail_m1_w)/2.0}]
    vb::pin VPWR_LO metal1 0 [expr {-$hr}] $W $hr inout power
    vb::pin VGND metal1 0 [expr {$H-$hr}] $W [expr {$H+$hr}] inout ground
    vb::pin VPWR_HI metal1 0 [expr {2*$H-$hr}] $W [expr {2*$H+$hr}] inout power
    set hs [expr {$::vb::BIAS(strap_w)/2.0}]
    set strapped 0
    foreach p $placed {
        lassign $p r k c x w flip pins
        if {$c eq "tapbias" && $r eq "upper" && !$strapped} {
            foreach {net sx} [list VNB $::vb::BIAS(vnb_x) VPB $::vb::BIAS(vpb_x)] {
                set cx [expr {$flip ? $x + $w - $sx : $x + $sx}]
                vb::pin $net metal2 [expr {$cx-$hs}] $H [expr {$cx+$hs}] [expr {2*$H}] inout [expr {$net eq "VNB" ? "ground" : "power"}]
            }
            set strapped 1
        }
        foreach pin $pins {
            lassign $pin txt x1 y1 x2 y2
            if {$flip} { lassign [list [expr {$w-$x2}] [expr {$w-$x1}]] x1 x2 }
            set x1 [expr {$x + $x1}]; set x2 [expr {$x + $x2}]
            if {$r eq "upper"} {
                set y1 [expr {$H + $y1}]; set y2 [expr {$H + $y2}]
            } else {
                lassign [list [expr {$H - $y2}] [expr {$H - $y1}]] y1 y2
            }
            vb::pin ${txt}_[string index $r 0]$k li $x1 $y1 $x2 $y2 inout signal
        }
    }
    if {!$strapped} { error "island.tcl: no tapbias in the upper row" }
    select top cell
    cd $out
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o [file join $out $name.spice] $name
} err]} {
    puts stderr "island.tcl: $err"
    exit 1
}
quit -noprompt

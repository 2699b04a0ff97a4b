# The one parasitic-extraction set-up (procs, sourced inside Magic).  Every netlist that a
# bench, the characterizer, a report or a macro proof simulates comes from
# vb::pex::run: our cells (sim/pex.tcl), the kit's cells beside them (sim/pex.tcl on
# the kit's own layout), the test-structure macros (verify/struct_extract.tcl).
#
#   vb::pex::flat TOP             flatten TOP in place, keeping its name
#   vb::pex::run TOP MODE OUT     MODE c: capacitance only; rc: R+C.  Writes OUT; rc
#                                 also writes, beside it, OUT with .spice -> .c.spice:
#                                 the C-only netlist of the same layout, which the
#                                 capacitance check (verify/capcheck.py) compares OUT with.
#
# Why each step (Magic 8.3.629 with the kit's sky130A tech file):
# - Flat: a hierarchical parasitic extraction gave negative capacitance, and an nfet in an
#   isolated p-well gets the body VSUBS unless the cell is flat (Magic issue #168).
# - Magic's default extraction options, coupling included: never `extract no all`.  It
#   also clears a hidden fringe-halo bit that no `extract do` keyword sets again, after
#   which sidewall/fringe coupling comes out distance-independent and 100-1000x too large.
#   With the defaults coupling is small, falls with distance and matches the tech file;
#   leaving coupling out instead drops li1-li1 and poly-li1 sidewall capacitance (net
#   totals 25-60 % low).  `adjust` takes the part of a node's area that couples to
#   another node off its substrate capacitance, so nothing is counted twice.
# - C first, with resistance off: `extract do resistance` also changes the substrate
#   capacitance in the .ext (about +5 aF at every nfet source/drain contact: +1-4 % on
#   VGND and outputs, +7 % on nand2_lvt_1's inner nodes, none of it in a C-only pass,
#   which the geometric estimate of verify/capcheck.py agrees with).  That pass gives the
#   C-only netlist, OUT.c.spice, and TOP.c.ext: the capacitance of every netlist.
# - R+C: `extract do resistance` runs extresist inside `extract all` and writes NAME.res.ext:
#   each net that gets a resistor network is split into subnodes (rnode lines).  Magic
#   8.3.629's extresist (Magic issue #550) then
#     * gives the subnodes the node's coupling capacitance as capacitance to substrate
#       while ext2spice also writes the coupling capacitors: coupling counted twice on
#       every net that keeps its name;
#     * removes a net that no subnode is named after ("killnode", e.g. the node between
#       two series nfets): its substrate capacitance and its coupling capacitors are
#       written nowhere (only the moved copy of the coupling is left, on substrate).
#   fixcaps rewrites both files before ext2spice reads them: a net's substrate
#   capacitance (from the C-only pass) is spread over its subnodes in the proportion
#   extresist gave them (their share of the net's area), the node line keeps none of it,
#   and a killed net gets its name back on its largest subnode, so its coupling
#   capacitors are written.  Each net's total then equals the C-only netlist's.
# - extresist threshold 10 (ohm): a net whose largest path resistance is below 10 ohm
#   stays one node, and resistors below 10 ohm are merged into their nodes.  What that
#   removes are mostly met1 rail segments between cells (0.1-5 ohm each); every contact
#   and device-terminal path (100 ohm and up) stays.  Measured against threshold 0: every
#   FO4 delay of reports/cells.md within 1 ps (0.3 %); array_bd_inv_1 has 1071 resistors
#   instead of 3700 and its proof runs 2.6x faster.
# - ext2spice thresholds 0: no capacitor or resistor is dropped for being small.
namespace eval vb::pex {}

proc vb::pex::flat {top} {
    load $top
    select top cell
    magic::flatten ${top}_pexflat
    load ${top}_pexflat
    cellname delete $top
    cellname rename ${top}_pexflat $top
    select top cell
}

# A file as a list of its lines, and back.
proc vb::pex::readlines {path} {
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    return $lines
}

proc vb::pex::writelines {path lines} {
    set fh [open $path.tmp w]
    puts -nonewline $fh [join $lines \n]
    close $fh
    file rename -force $path.tmp $path
}

# The blank-separated fields of a .ext / .res.ext line (node names keep their quotes).
proc vb::pex::words {line} {
    return [split [regsub -all {\s+} [string trim $line] " "] " "]
}

# The net a subnode of the .res.ext belongs to: extresist names them NET, NET.nK (inner
# points) and NET.tK (device terminals); an unlabelled NET ends in '#', its subnodes
# drop it.
proc vb::pex::netof {rnode nodes} {
    if {[dict exists $nodes $rnode]} { return $rnode }
    if {[regexp {^(.*)\.[nt][0-9]+$} $rnode -> base]} {
        foreach n [list $base $base#] {
            if {[dict exists $nodes $n]} { return $n }
        }
    }
    error "pex: subnode $rnode of the .res.ext belongs to no node of the .ext"
}

# Substrate capacitance per node (aF) of a .ext: "scale R C L" (C in aF per unit);
# "node NAME R C x y type ..." (C to substrate; the substrate node's own line the same).
proc vb::pex::nodecaps {ext} {
    set cscale 1.0
    set nodes [dict create]
    foreach line [readlines $ext] {
        set w [words $line]
        switch -- [lindex $w 0] {
            scale { set cscale [lindex $w 2] }
            node - substrate { dict set nodes [string trim [lindex $w 1] \"] [expr {[lindex $w 3] * $cscale}] }
        }
    }
    return $nodes
}

# TOP.ext and TOP.res.ext of the R+C pass rewritten with the substrate capacitance of the
# C-only pass, TOP.c.ext (same nodes, same coupling capacitors).
proc vb::pex::fixcaps {top} {
    set ext $top.ext
    set res $top.res.ext
    if {![file exists $res]} { error "pex: extresist wrote no $res" }
    set nodes [nodecaps $top.c.ext]
    set rcnodes [nodecaps $ext]
    if {[lsort [dict keys $nodes]] ne [lsort [dict keys $rcnodes]]} {
        error "pex: the R+C and C-only passes found different nodes"
    }
    set extl [readlines $ext]
    # .res.ext: "scale R C L", "killnode NAME", "rnode NAME R C x y type", resist, device
    set resl [readlines $res]
    set rscale 1.0
    set killed {}
    set sub [dict create]      ;# net -> list of {rnode weight}
    foreach line $resl {
        set w [words $line]
        switch -- [lindex $w 0] {
            scale    { set rscale [lindex $w 2] }
            killnode { lappend killed [string trim [lindex $w 1] \"] }
            rnode    {
                set r [string trim [lindex $w 1] \"]
                # a share below zero (seen: -4 aF on nand2_1's B) is an artefact of the
                # moved coupling; ext2spice would drop it, so it gets none.  Rounded to 2
                # digits: extresist's values change in the 6th digit from run to run, which
                # moved a printed capacitance by one in its last digit now and then
                set wt [format %.2g [expr {[lindex $w 3] * $rscale}]]
                dict lappend sub [netof $r $nodes] [list $r [expr {max(0.0, $wt)}]]
            }
        }
    }
    # new subnode capacitance (aF) and the subnode renamed after its killed net
    set newcap [dict create]
    set rename [dict create]
    dict for {net list} $sub {
        # in name order: the .res.ext's order changes from run to run, and a sum in
        # another order can round the last printed digit the other way
        set list [lsort -index 0 $list]
        set total 0.0
        set main ""
        set best -1.0
        foreach rw $list {
            lassign $rw r wt
            set total [expr {$total + $wt}]
            if {$r eq $net} { set main $r }
            if {$wt > $best} { set best $wt; set big $r }
        }
        if {$main eq ""} {
            if {$net ni $killed} { error "pex: net $net has subnodes but none named after it and no killnode" }
            dict set rename $big $net
            set main $big
        }
        set cg [dict get $nodes $net]
        foreach rw $list {
            lassign $rw r wt
            if {![dict exists $newcap $r]} { dict set newcap $r 0.0 }
            if {$total > 0} {
                dict set newcap $r [expr {[dict get $newcap $r] + $cg * $wt / $total}]
            } elseif {$r eq $main} {
                dict set newcap $r $cg
            }
        }
    }
    # A name can have several rnode lines (a kit cell with two VGND labels gets two
    # rnode "VGND"); ext2spice adds them up, so the first carries the share of the name.
    set out {}
    set written {}
    foreach line $resl {
        set w [words $line]
        switch -- [lindex $w 0] {
            killnode {
                if {[string trim [lindex $w 1] \"] in [dict values $rename]} continue
            }
            rnode {
                set r [string trim [lindex $w 1] \"]
                set c [expr {$r in $written ? 0.0 : [dict get $newcap $r] / $rscale}]
                lappend written $r
                set line [join [lreplace $w 3 3 [format %.6g $c]] " "]
            }
        }
        dict for {from to} $rename {
            set line [string map [list "\"$from\"" "\"$to\""] $line]
        }
        lappend out $line
    }
    writelines $res $out
    # .ext node lines: a net with subnodes keeps no substrate capacitance of its own, the
    # others the C-only pass's
    set out {}
    set cscale 1.0
    foreach line $extl {
        set w [words $line]
        if {[lindex $w 0] eq "scale"} { set cscale [lindex $w 2] }
        if {[lindex $w 0] in {node substrate}} {
            set n [string trim [lindex $w 1] \"]
            set c [expr {[dict exists $sub $n] ? 0 : [dict get $nodes $n] / $cscale}]
            set line [join [lreplace $w 3 3 [format %.6g $c]] " "]
        }
        lappend out $line
    }
    writelines $ext $out
}

# Magic writes the coupling capacitors in the order of a hash of memory addresses, so
# the same layout gave the same capacitors in another order from run to run, and
# ngspice's last digits (and a committed Liberty) followed.  Every capacitor line is
# written sorted by its two nodes (the lower name first) and numbered again, before
# .ends; the other lines keep Magic's order, which does not change.
proc vb::pex::canon {path} {
    set head {}
    set caps {}
    set tail {}
    foreach line [readlines $path] {
        if {[regexp -nocase {^\.ends} $line] || [llength $tail]} {
            lappend tail $line
        } elseif {[regexp {^C[0-9]+ (\S+) (\S+) (.*)$} $line -> a b rest]} {
            if {[string compare $a $b] > 0} { lassign [list $b $a] a b }
            lappend caps [list $a $b $rest]
        } else {
            lappend head $line
        }
    }
    set n 0
    foreach c [lsort -command vb::pex::capcmp $caps] {
        lassign $c a b rest
        lappend head "C$n $a $b $rest"
        incr n
    }
    writelines $path [concat $head $tail]
}

proc vb::pex::capcmp {x y} {
    foreach i {0 1 2} {
        set d [string compare [lindex $x $i] [lindex $y $i]]
        if {$d} { return $d }
    }
    return 0
}

proc vb::pex::run {top mode out} {
    if {$mode ni {c rc}} { error "pex: mode must be c or rc, not '$mode'" }
    if {![string match *.spice $out]} { error "pex: the netlist name must end in .spice: $out" }
    select top cell
    magic::extract do local
    magic::extract do capacitance
    magic::extract do coupling
    magic::extract do adjust
    magic::extract no resistance
    magic::extract all
    magic::ext2spice format ngspice
    magic::ext2spice cthresh 0
    magic::ext2spice rthresh 0
    magic::ext2spice subcircuit top on
    magic::ext2spice extresist off
    if {$mode eq "c"} {
        magic::ext2spice -o $out $top
        canon $out
        return
    }
    set cout [regsub {\.spice$} $out .c.spice]
    magic::ext2spice -o $cout $top
    canon $cout
    file rename -force $top.ext $top.c.ext
    magic::extract do resistance
    magic::extresist tolerance 1
    magic::extresist threshold 10
    magic::extract all
    fixcaps $top
    magic::ext2spice extresist on
    magic::ext2spice -o $out $top
    canon $out
}

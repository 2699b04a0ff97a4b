# Entry point of `make cells`: draws every cell listed in cells/cells.list (or the ones
# named in $VB_CELLS) from its own file in cells/, into $VB_BUILD/mag and /gds (build/).
# A damaged copy is drawn when VB_DAMAGE names a file in tests/cases/damage/: it runs
# after the cell body and writes under build/damage/<case>/ instead.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tcl/vb/vb.tcl
# VB_BUILD: the build folder (default build), so separate builds can run side by side.
if {[info exists env(VB_BUILD)] && $env(VB_BUILD) ne ""} { set ::vb::builddir $env(VB_BUILD) }

proc die {msg} {
    puts stderr "build.tcl: $msg"
    exit 1
}

if {[catch {
    set all {}
    set f [open cells/cells.list]
    foreach line [split [read $f] \n] {
        set line [string trim [regsub {#.*} $line {}]]
        # first word: the cell; a second word names the kit cell it is compared with
        if {$line ne ""} { lappend all [lindex $line 0] }
    }
    close $f
    set want $all
    # Cells with their own list and checks (cells/bd.list: bulk-driven, mk/bd.mk;
    # cells/array.list: the array's access switch, mk/structures.mk) may be named in
    # VB_CELLS; they are not drawn by default.
    foreach lf [lsort [glob -nocomplain cells/*.list]] {
        if {$lf eq "cells/cells.list"} continue
        set f [open $lf]
        foreach line [split [read $f] \n] {
            set line [string trim [regsub {#.*} $line {}]]
            if {$line ne ""} { lappend all [lindex $line 0] }
        }
        close $f
    }
    if {[info exists env(VB_CELLS)] && [string trim $env(VB_CELLS)] ne ""} { set want $env(VB_CELLS) }
    set damage ""
    if {[info exists env(VB_DAMAGE)] && $env(VB_DAMAGE) ne ""} {
        set damage $env(VB_DAMAGE)
        set dfile tests/cases/damage/$damage.tcl
        if {![file exists $dfile]} { error "no damage case '$damage' ($dfile)" }
        set ::vb::builddir $::vb::builddir/damage/$damage
    }
    foreach c $want {
        if {[lsearch -exact $all $c] < 0} { error "unknown cell '$c' (not in cells/cells.list)" }
        if {![file exists cells/$c.tcl]} { error "cell '$c' has no source cells/$c.tcl" }
    }
    set m [llength $want]; set k 0
    foreach c $want {
        incr k
        puts "build: \[$k/$m\] $c[expr {$damage ne "" ? " (damage $damage)" : ""}]"
        set top [vb::fullname $c]
        foreach ext {mag gds} { file delete -force $::vb::builddir/$ext/$top.$ext }
        if {$damage ne ""} { set ::vb::after_body [list source $dfile] } else { set ::vb::after_body {} }
        source cells/$c.tcl
    }
} err]} {
    die $err
}
quit -noprompt

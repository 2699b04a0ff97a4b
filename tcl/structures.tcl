# Entry point of `make structures`: builds one test-structure macro in Magic.
# env: VB_BUILD (build folder), VB_STRUCT (the generator call, e.g.
# "vb::ring inv_1 -stages 31"); the macro goes to $VB_BUILD/struct/NAME/ (or
# $VB_STRUCT_OUT/NAME/).  VB_STRUCT_DAMAGE: a damage (vb::mac::damage), for
# tests/cases/structdamage.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {[catch {
    source tcl/vb/vb.tcl
    if {[info exists env(VB_BUILD)] && $env(VB_BUILD) ne ""} { set ::vb::builddir $env(VB_BUILD) }
    if {![info exists env(VB_STRUCT)] || [string trim $env(VB_STRUCT)] eq ""} { error "VB_STRUCT is not set (e.g. \"vb::ring inv_1 -stages 31\")" }
    if {[info exists env(VB_STRUCT_OUT)] && $env(VB_STRUCT_OUT) ne ""} { set ::vb::mac::outdir $env(VB_STRUCT_OUT) }
    if {[info exists env(VB_STRUCT_DAMAGE)]} { set ::vb::mac::damage $env(VB_STRUCT_DAMAGE) }
    set cmd $env(VB_STRUCT)
    if {[lindex $cmd 0] ni {vb::ring vb::chain vb::array}} { error "unknown generator '[lindex $cmd 0]' (vb::ring, vb::chain, vb::array)" }
    puts "structures: $cmd"
    set dir [eval $cmd]
    puts "structures: wrote $dir"
} err]} {
    puts stderr "structures.tcl: $err"
    exit 1
}
quit -noprompt

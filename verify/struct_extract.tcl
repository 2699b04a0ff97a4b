# Flat extraction of a test-structure macro (tcl/vb/macro.tcl) for LVS or simulation.
# env: VB_DIR (the macro's folder: NAME.mag, NAME.pins), VB_NAME, VB_MAGDIR (the cells'
#      .mag), VB_MODE (lvs: connectivity for netgen; rc: R+C, c: capacitance only, both
#      with the one parasitic set-up, tcl/pex.tcl, as every cell), VB_OUT (spice file to
#      write; rc also writes the C-only netlist beside it as *.c.spice).
# The macro is flattened first (Magic gives an nfet in an isolated p-well the body VSUBS
# otherwise, and a hierarchical parasitic extraction gave negative capacitance); every
# label of the cells is erased, so no cell pin or body label can name or join a net, and
# only the macro's own pins (NAME.pins) are put back.
if {[catch {
    foreach v {VB_DIR VB_NAME VB_MAGDIR VB_MODE VB_OUT} {
        if {![info exists env($v)]} { error "struct_extract.tcl: $v is not set" }
    }
    set name $env(VB_NAME); set mode $env(VB_MODE)
    if {$mode ni {lvs rc c}} { error "struct_extract.tcl: VB_MODE must be lvs, rc or c, not '$mode'" }
    set dir [file normalize $env(VB_DIR)]
    foreach f [list $dir/$name.mag $dir/$name.pins] {
        if {![file exists $f]} { error "struct_extract.tcl: no $f (build the macro first)" }
    }
    set out [file normalize $env(VB_OUT)]
    file mkdir [file dirname $out]
    addpath [file normalize $env(VB_MAGDIR)]
    addpath $dir
    source [file join [file dirname [file normalize [info script]]] .. tcl pex.tcl]
    vb::pex::flat $name
    lassign [box values] x1 y1 x2 y2
    box values [expr {$x1-100}] [expr {$y1-100}] [expr {$x2+100}] [expr {$y2+100}]
    erase labels
    set fh [open $dir/$name.pins]
    foreach line [split [read $fh] \n] {
        if {[llength $line] != 6} continue
        lassign $line net layer a b c d
        box values ${a}um ${b}um ${c}um ${d}um
        label $net c $layer
        select clear
        box values ${a}um ${b}um ${c}um ${d}um
        port make
    }
    close $fh
    cd [file dirname $out]
    if {$mode eq "lvs"} {
        select top cell
        extract no all
        extract do local
        extract all
        ext2spice lvs
        ext2spice -o $out $name
    } else {
        vb::pex::run $name $mode $out
    }
} err]} {
    puts stderr "struct_extract.tcl: $err"
    exit 1
}
quit -noprompt

# Parasitic extraction of one cell with the one set-up, tcl/pex.tcl (why each command is
# there is said in that file): one of ours from its .mag, or one of the kit's read from
# the kit's own GDS (never from a copy: what the kit ships is what is extracted).
#   env: VB_TOP (cell), VB_OUT (spice file to write; the C-only netlist of an rc
#        extraction goes beside it as *.c.spice), VB_PEX (c or rc), and the layout:
#        VB_MAGDIR (folder of our .mag) or VB_GDS (a GDS library that holds VB_TOP).
# The .ext files go beside VB_OUT.
if {[catch {
    foreach v {VB_TOP VB_OUT VB_PEX} {
        if {![info exists env($v)]} { error "$v is not set" }
    }
    set top $env(VB_TOP)
    source [file join [file dirname [file normalize [info script]]] .. tcl pex.tcl]
    set out [file normalize $env(VB_OUT)]
    if {[info exists env(VB_GDS)]} {
        set gds [file normalize $env(VB_GDS)]
        if {![file exists $gds]} { error "no GDS $gds" }
        file mkdir [file dirname $out]
        cd [file dirname $out]
        gds readonly false
        gds read $gds
        if {[lsearch -exact [cellname list allcells] $top] < 0} { error "$gds has no cell $top" }
    } elseif {[info exists env(VB_MAGDIR)]} {
        set mag [file join $env(VB_MAGDIR) $top.mag]
        if {![file exists $mag]} { error "no layout $mag" }
        addpath [file normalize $env(VB_MAGDIR)]
        file mkdir [file dirname $out]
        cd [file dirname $out]
    } else {
        error "neither VB_MAGDIR nor VB_GDS is set"
    }
    vb::pex::flat $top
    vb::pex::run $top $env(VB_PEX) $out
} err]} {
    puts stderr "pex.tcl: $err"
    exit 1
}
quit -noprompt

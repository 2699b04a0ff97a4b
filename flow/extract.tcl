# Magic: flat extraction of the merged block GDS for LVS (flow/lvs.sh).
# env: VB_GDS, VB_TOP, VB_OUT (spice to write; .ext files beside it).  Flattened first:
# hierarchical extraction names the body of an nfet in the deep-nwell island VSUBS
# (Magic issue #168); the flat copy gives the island's own p-well net.
if {[catch {
    foreach v {VB_GDS VB_TOP VB_OUT} {
        if {![info exists env($v)]} { error "extract.tcl: $v is not set" }
    }
    if {![file exists $env(VB_GDS)]} { error "extract.tcl: no file $env(VB_GDS)" }
    set out [file normalize $env(VB_OUT)]
    cd [file dirname $out]
    gds read $env(VB_GDS)
    if {[lsearch [cellname list allcells] $env(VB_TOP)] < 0} { error "extract.tcl: no cell $env(VB_TOP) in $env(VB_GDS)" }
    load $env(VB_TOP)
    flatten $env(VB_TOP)_flat
    load $env(VB_TOP)_flat
    select top cell
    extract no all
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $out.tmp $env(VB_TOP)_flat
    file rename -force $out.tmp $out
} err]} {
    puts stderr $err
    exit 1
}
quit -noprompt

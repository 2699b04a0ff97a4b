# Extract one cell for LVS.  env: VB_MAGDIR (folder of .mag), VB_TOP (cell), VB_OUT
# (spice file to write).  The .ext files go beside VB_OUT.
if {[catch {
    foreach v {VB_MAGDIR VB_TOP VB_OUT} {
        if {![info exists env($v)]} { error "extract.tcl: $v is not set" }
    }
    set mag [file join $env(VB_MAGDIR) $env(VB_TOP).mag]
    if {![file exists $mag]} { error "extract.tcl: no layout $mag" }
    set dir [file dirname [file normalize $env(VB_OUT)]]
    file mkdir $dir
    addpath [file normalize $env(VB_MAGDIR)]
    set out [file normalize $env(VB_OUT)]
    cd $dir
    load $env(VB_TOP)
    select top cell
    extract no all
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $out $env(VB_TOP)
} err]} {
    puts stderr $err
    exit 1
}
quit -noprompt

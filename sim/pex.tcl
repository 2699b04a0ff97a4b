# Parasitic extraction of one cell for simulation (make sim).
#   env: VB_MAGDIR (folder of .mag), VB_TOP (cell), VB_OUT (spice file to write),
#        VB_PEX (c or rc).
# The cell is flattened first (a hierarchical extraction gave negative capacitance).
# Capacitance is extracted to ground only: Magic 8.3.629 with the sky130A tech file
# puts lateral-fringe ("sideoverlap") coupling capacitance 100-1000x too large between
# nets (a 1.38 um met1 rail 1.8 um from an nwell got 20 fF), while the grounded values
# match the tech file (10x10 um met1 plate: 4.20 fF).  So "extract do coupling" is off.
# rc adds extresist resistor networks.  The .ext files go beside VB_OUT.
if {[catch {
    foreach v {VB_MAGDIR VB_TOP VB_OUT VB_PEX} {
        if {![info exists env($v)]} { error "pex.tcl: $v is not set" }
    }
    set top $env(VB_TOP)
    set mode $env(VB_PEX)
    if {$mode ni {c rc}} { error "pex.tcl: VB_PEX must be c or rc, not '$mode'" }
    set mag [file join $env(VB_MAGDIR) $top.mag]
    if {![file exists $mag]} { error "pex.tcl: no layout $mag" }
    set out [file normalize $env(VB_OUT)]
    set dir [file dirname $out]
    file mkdir $dir
    addpath [file normalize $env(VB_MAGDIR)]
    cd $dir
    load $top
    select top cell
    flatten ${top}_pexflat
    load ${top}_pexflat
    cellname delete $top
    cellname rename ${top}_pexflat $top
    select top cell
    extract no all
    extract do local
    extract do capacitance
    if {$mode eq "rc"} { extract do resistance }
    extract all
    if {$mode eq "rc"} {
        extresist tolerance 1
        extresist all
        ext2spice extresist on
    }
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice subcircuit top on
    ext2spice -o $out $top
} err]} {
    puts stderr $err
    exit 1
}
quit -noprompt

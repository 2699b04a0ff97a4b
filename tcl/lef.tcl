# Entry point of `make lef`: writes the LEF view of each cell named in $VB_CELLS from
# its layout in $VB_BUILD/mag, into $VB_BUILD/lef/vb__<cell>.lef (Magic `lef write`:
# pins from the port labels, everything else on li1/met1 as obstruction).
if {[catch {
    foreach v {VB_CELLS VB_BUILD} {
        if {![info exists env($v)]} { error "lef.tcl: $v is not set" }
    }
    set magdir [file normalize [file join $env(VB_BUILD) mag]]
    set out [file normalize [file join $env(VB_BUILD) lef]]
    file mkdir $out
    addpath $magdir
    foreach c $env(VB_CELLS) {
        set top vb__$c
        if {![file exists [file join $magdir $top.mag]]} { error "lef.tcl: no layout for cell '$c' ($magdir/$top.mag)" }
        load $top
        file delete -force [file join $out $top.lef]
        lef write [file join $out $top.lef]
    }
} err]} {
    puts stderr $err
    exit 1
}
quit -noprompt

# Magic DRC, full style, of one GDS (the test layouts from verify/arrays.py).
# env: VB_GDS (file), VB_TOP (cell), VB_OUT (report).  The report's first line is
# "errors N"; then one line per rule with its count.  Counted on a flattened copy:
# "drc count total" was seen to print 0 with errors present.
if {[catch {
    foreach v {VB_GDS VB_TOP VB_OUT} {
        if {![info exists env($v)]} { error "drc_magic.tcl: $v is not set" }
    }
    if {![file exists $env(VB_GDS)]} { error "drc_magic.tcl: no file $env(VB_GDS)" }
    gds read $env(VB_GDS)
    if {[lsearch [cellname list allcells] $env(VB_TOP)] < 0} { error "drc_magic.tcl: no cell $env(VB_TOP) in $env(VB_GDS)" }
    load $env(VB_TOP)
    flatten drcflat
    load drcflat
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    set lines {}
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        set b [lindex $boxes 0]
        lappend lines "[llength $boxes]\t$why\tfirst at [lmap v $b {format %.3f [expr {$v * [cif scale out]}]}]"
    }
    set f [open $env(VB_OUT).tmp w]
    puts $f "errors $n"
    foreach l $lines { puts $f $l }
    close $f
    file rename -force $env(VB_OUT).tmp $env(VB_OUT)
} err]} {
    puts stderr $err
    exit 1
}
quit -noprompt

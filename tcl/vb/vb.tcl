# The vb:: package: technology parameters, the fet handle, the template and wiring,
# and the stages cells are built from.  Source this inside Magic (sky130A tech).
set vbdir [file dirname [file normalize [info script]]]
# tech first (everything reads its parameters), then the rest in name order: a new
# primitive goes in a file of its own here.  vb::array (the test-structure generator)
# shadows Tcl's array command inside namespace vb: code here writes ::array.
source [file join $vbdir tech.tcl]
foreach f [lsort [glob -directory $vbdir *.tcl]] {
    if {[file tail $f] ni {tech.tcl vb.tcl}} { source $f }
}
package provide vb 0.1

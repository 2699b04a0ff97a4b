# The vb:: package: technology parameters, the fet handle, the template and wiring,
# and the stages cells are built from.  Source this inside Magic (sky130A tech).
set vbdir [file dirname [file normalize [info script]]]
foreach f {tech fet cell stage} { source [file join $vbdir $f.tcl] }
package provide vb 0.1

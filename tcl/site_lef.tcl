# Writes the site LEF (read before the cell LEF) from tcl/vb/tech.tcl: tclsh tcl/site_lef.tcl FILE
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl/vb/tech.tcl]
set f [open [lindex $argv 0].tmp w]
puts $f "VERSION 5.7 ;
SITE $vb::T(sitename)
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE [format %.3f $vb::T(site)] BY [format %.3f $vb::T(height)] ;
END $vb::T(sitename)
END LIBRARY"
close $f
file rename -force [lindex $argv 0].tmp [lindex $argv 0]

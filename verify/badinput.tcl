# Runs one bad-input case (tests/cases/badinput) inside Magic.  Prints the error the
# vb:: package raised as "ERROR: ..." or "NO ERROR"; the caller checks it.
# env: VB_CASE (file), VB_BUILD (a scratch build folder)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl/vb/vb.tcl]
set ::vb::builddir $env(VB_BUILD)
if {[catch {source $env(VB_CASE)} err]} {
    puts "ERROR: $err"
} else {
    puts "NO ERROR"
}
quit -noprompt

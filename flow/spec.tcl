# The block's constraint file (flow/block.cfg) for flow/pnr.tcl and flow/sta.tcl.
#   spec_read PATH   -> a dict: clock_port, period, input_delay, output_delay,
#                       input_transition, output_load (numbers as written), rc (a dict
#                       CORNER -> nom|max|min), slow (a list of {libset check pin why})
# Raises an error "flow/block.cfg line N: ..." on anything it does not know, a missing or
# repeated entry, or a value out of range; the caller prints it as its one-line error.
# flow/spec.py reads the same file for flow/report.py and flow/stacheck.py.
proc spec_num {v lo hi what ln path} {
    if {![string is double -strict $v] || $v < $lo || $v > $hi} {
        error "$path line $ln: $what must be a number from [format %g $lo] to [format %g $hi], not '$v'"
    }
    return $v
}
proc spec_read {path} {
    if {![file exists $path]} { error "no constraint file $path" }
    set f [open $path]; set text [read $f]; close $f
    set s [dict create rc {} slow {}]
    set ln 0
    foreach line [split $text \n] {
        incr ln
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        set k [lindex $w 0]
        set n [llength $w]
        if {$k in {clock input_delay output_delay input_transition output_load} && [dict exists $s $k]} {
            error "$path line $ln: a second '$k' entry"
        }
        switch -- $k {
            clock {
                if {$n != 3} { error "$path line $ln: clock wants PORT PERIOD_NS" }
                dict set s clock 1
                dict set s clock_port [lindex $w 1]
                dict set s period [spec_num [lindex $w 2] 0.001 1e6 "the clock period (ns)" $ln $path]
            }
            input_delay - output_delay {
                if {$n != 2} { error "$path line $ln: $k wants one fraction of the period" }
                dict set s $k [spec_num [lindex $w 1] 0 0.999 "$k (a fraction of the period)" $ln $path]
            }
            input_transition {
                if {$n != 2} { error "$path line $ln: $k wants one value in ns" }
                dict set s $k [spec_num [lindex $w 1] 0 1e3 "$k (ns)" $ln $path]
            }
            output_load {
                if {$n != 2} { error "$path line $ln: $k wants one value in pF" }
                dict set s $k [spec_num [lindex $w 1] 0 1e3 "$k (pF)" $ln $path]
            }
            rc {
                if {$n != 3} { error "$path line $ln: rc wants CORNER RC" }
                lassign [lrange $w 1 2] c r
                if {$r ni {nom max min}} { error "$path line $ln: RC corner must be nom, max or min, not '$r'" }
                if {[dict exists $s rc $c]} { error "$path line $ln: a second rc entry for $c" }
                dict set s rc $c $r
            }
            slow {
                if {$n < 5} { error "$path line $ln: slow wants LIBSET CHECK PIN WHY" }
                lassign [lrange $w 1 3] ls chk pin
                if {$ls ni {vb hd}} { error "$path line $ln: LIBSET must be vb or hd, not '$ls'" }
                if {$chk ni {max_slew max_capacitance}} { error "$path line $ln: CHECK must be max_slew or max_capacitance, not '$chk'" }
                if {![regexp {^[^/]+/[^/]+$} $pin]} { error "$path line $ln: PIN must be INSTANCE/PIN, not '$pin'" }
                foreach e [dict get $s slow] {
                    if {[lrange $e 0 2] eq [list $ls $chk $pin]} { error "$path line $ln: $ls $chk $pin is listed twice" }
                }
                dict lappend s slow [list $ls $chk $pin [join [lrange $w 4 end]]]
            }
            default { error "$path line $ln: unknown entry '$k'" }
        }
    }
    foreach k {clock input_delay output_delay input_transition output_load} {
        if {![dict exists $s $k]} { error "$path: no '$k' entry" }
    }
    if {![dict size [dict get $s rc]]} { error "$path: no 'rc' entry" }
    return $s
}

# Place and route of the test block (issue 8), plain OpenROAD script.
#   openroad -exit flow/pnr.tcl   with env:
#   VB_LIBSET  vb | hd        our library (with the body-bias island) or the kit's
#                             sky130_fd_sc_hd (the comparison run; no island)
#   VB_NET     synthesised netlist (flow/synth.sh)
#   VB_LIB     Liberty (tt) read for the placer's and router's timing view
#   VB_SIGNOFF_LIBS  the Liberty files the sign-off times the block with (flow/sta.tcl,
#              one per library corner): the design repair works to each one's limits
#   VB_SITE_LEF, VB_CELL_LEF (vb) the site LEF and the cell LEF: the build's copies
#              (make test reads no committed view; they equal lef/, cuts included)
#   VB_SPEC    the block's constraint file (flow/block.cfg): the clock and port
#              constraints the design repair and the clock tree work to, the pins whose
#              nets are left as they are (its slow entries), the RC corners to extract
#   VB_OUT     output folder: vbblock.def/.odb, vbblock.v (with power pins),
#              vbblock.RC.spef (one per RC corner of VB_SPEC), island.txt (the island's
#              geometry, for the GDS merge), stats.txt
# Stops with one line "pnr.tcl: ..." on bad input.
set root [file dirname [file dirname [file normalize [info script]]]]
proc fail {msg} { puts stderr "pnr.tcl: $msg"; exit 1 }
foreach v {VB_LIBSET VB_NET VB_LIB VB_SIGNOFF_LIBS VB_SPEC VB_OUT PDK_ROOT} {
    if {![info exists env($v)]} { fail "$v is not set" }
}
set libset $env(VB_LIBSET)
if {$libset ni {vb hd}} { fail "VB_LIBSET must be vb or hd, not '$libset'" }
foreach f [concat [list $env(VB_NET) $env(VB_LIB)] $env(VB_SIGNOFF_LIBS)] { if {![file exists $f]} { fail "no file $f" } }
source [file join $root flow spec.tcl]
if {[catch {spec_read $env(VB_SPEC)} cfg]} { fail $cfg }
set out [file normalize $env(VB_OUT)]
file mkdir $out
foreach f [concat {stats.txt route_fail.txt vbblock.def placed.def vbblock.v} [glob -nocomplain -tails -directory $out *.spef]] { file delete -force $out/$f }
# one thread, as every job of make -j (make runs one job per core)
set_thread_count 1
set t0 [clock milliseconds]
set kit $env(PDK_ROOT)/sky130A
set hdref $kit/libs.ref/sky130_fd_sc_hd
set rcxdir $kit/libs.tech/openlane
foreach rc [lsort -unique [dict values [dict get $cfg rc]]] {
    if {![file exists $rcxdir/rules.openrcx.sky130A.$rc.magic]} { fail "no RC rules $rcxdir/rules.openrcx.sky130A.$rc.magic" }
}

read_lef $hdref/techlef/sky130_fd_sc_hd__nom.tlef
if {$libset eq "vb"} {
    foreach v {VB_SITE_LEF VB_CELL_LEF} {
        if {![info exists env($v)]} { fail "$v is not set" }
        if {![file exists $env($v)]} { fail "no file $env($v)" }
    }
    read_lef $env(VB_SITE_LEF)
    read_lef $env(VB_CELL_LEF)
    set P vb__
    set site vbsite
    set tapm vb__tap
    set fills {vb__decap_4 vb__fill_4 vb__fill_2 vb__fill_1}
    # the design repair inserts buffers only (see there); one clock-tree buffer type,
    # as clock_tree_synthesis characterizes each type at every corner (three hd types
    # took 10 s of a 19 s run), and buf_8 so that a leaf keeps its flip-flops and wire
    # within max_capacitance at the max RC corner (buf_2 leaves passed it by a third)
    set repairbufs {vb__buf_2 vb__buf_8}
    set ctsroot vb__buf_8
    set ctsbufs {vb__buf_8}
} else {
    read_lef $hdref/lef/sky130_fd_sc_hd.lef
    set P sky130_fd_sc_hd__
    set site unithd
    set tapm sky130_fd_sc_hd__tapvpwrvgnd_1
    set fills {sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
    set repairbufs {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__buf_8}
    set ctsroot sky130_fd_sc_hd__clkbuf_8
    set ctsbufs {sky130_fd_sc_hd__clkbuf_4}
}
# one timing corner per sign-off Liberty file (c0 the placer's own), so that the repair
# below sees every corner's cells and limits
set corners c0
foreach f $env(VB_SIGNOFF_LIBS) { lappend corners c[llength $corners] }
define_corners {*}$corners
read_liberty -corner c0 $env(VB_LIB)
foreach f $env(VB_SIGNOFF_LIBS) c [lrange $corners 1 end] { read_liberty -corner $c $f }
read_verilog $env(VB_NET)
link_design vbblock

set db [ord::get_db]
set block [ord::get_db_block]
set tech [$db getTech]
set dbu [$tech getDbUnitsPerMicron]
proc u {x} { return [expr {int(round($x * $::dbu))}] }
proc master {name} {
    set m [$::db findMaster $name]
    if {$m eq "NULL"} { fail "no LEF macro $name" }
    return $m
}
set sitew [expr {[[[master $tapm] getSite] getWidth] / double($dbu)}]
set H     [expr {[[[master $tapm] getSite] getHeight] / double($dbu)}]

# ---- size: plain cells at a target utilization, square-ish core --------------------
set util 0.45
set area 0.0
foreach inst [$block getInsts] { set m [$inst getMaster]; set area [expr {$area + [$m getWidth] * [$m getHeight] / double($dbu*$dbu)}] }
set my [expr {2*$H}]
set mx [expr {ceil(2*$H/$sitew)*$sitew}]
# The island (vb only): two rows sharing VGND, the lower one mirrored, closed by biasend
# end-caps, tapbias at both ends of each cell group (docs/bias.md); one spacer row above
# it (no row over the island) keeps plain nwell off its ring and 4.5 um from its dnwell.
# Columns, left to right:  biasend! | tapbias | group A | tapbias | group B | tapbias | biasend
set isl_upper {u_stil {} u_nti {vb__fill_4 vb__fill_2 vb__fill_1 vb__fill_1 vb__fill_1}}
set isl_lower {u_sti {vb__fill_4 vb__fill_4 vb__fill_4 vb__fill_1} u_pti {}}
set islW 0.0
if {$libset eq "vb"} {
    foreach m {biasend tapbias sti_lvt_1 nti_1 sti_1 pti_1} {
        set w($m) [expr {[[master vb__$m] getWidth] / double($dbu)}]
    }
    set gA [expr {max($w(sti_lvt_1), $w(sti_1))}]
    set gB [expr {max($w(nti_1), $w(pti_1))}]
    set islW [expr {2*$w(biasend) + 3*$w(tapbias) + $gA + $gB}]
}
set cw [expr {max(sqrt($area / $util), $islW + 8*$sitew)}]
set cw [expr {ceil($cw / $sitew) * $sitew}]
set nrows [expr {int(ceil($area / $util / $cw / $H))}]
if {$libset eq "vb"} { incr nrows 3 }
if {$nrows % 2} { incr nrows }
set ch [expr {$nrows * $H}]
initialize_floorplan -die_area [list 0 0 [expr {$cw + 2*$mx}] [expr {$ch + 2*$my}]] \
    -core_area [list $mx $my [expr {$mx + $cw}] [expr {$my + $ch}]] -site $site
# Rows of our own: row 0 mirrored (MX: VPWR at its bottom, VGND on top), so rows 0 and 1
# share a VGND rail; in vb mode row 2 starts past the island (its last site).
foreach r [$block getRows] { odb::dbRow_destroy $r }
set siteo [[master $tapm] getSite]
set nsites [expr {int(round($cw / $sitew))}]
for {set k 0} {$k < $nrows} {incr k} {
    set x0 $mx; set n $nsites
    if {$libset eq "vb" && $k == 2} {
        set skip [expr {int(round($islW / $sitew)) - 1}]
        set x0 [expr {$mx + $skip * $sitew}]; set n [expr {$nsites - $skip}]
    }
    odb::dbRow_create $block row_$k $siteo [u $x0] [u [expr {$my + $k*$H}]] \
        [expr {$k % 2 ? "R0" : "MX"}] HORIZONTAL $n [u $sitew]
}
# Tracks: li1 and met1 on the cells' pin grid (x 0.23 + k 0.46, y 0.17 + k 0.34); met1's
# default vertical pitch 0.34 leaves some dfrtp_1 placements with no access to CLK.
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met3 -x_offset 0.23 -x_pitch 0.92 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.23 -x_pitch 0.92 -y_offset 0.34 -y_pitch 0.68
make_tracks met5 -x_offset 1.61 -x_pitch 3.68 -y_offset 2.04 -y_pitch 4.08

# ---- the island (vb): fixed instances ----------------------------------------------
proc place {name mname x y orient} {
    set inst [$::block findInst $name]
    if {$inst eq "NULL"} {
        set inst [odb::dbInst_create $::block [master $mname] $name]
    }
    $inst setOrient $orient
    $inst setLocation [u $x] [u $y]
    $inst setPlacementStatus FIRM
    return $inst
}
set island {}
set isl_fills {}
set isl_blk {}
if {$libset eq "vb"} {
    set k 0
    foreach {row spec y rot flip} [list upper $isl_upper [expr {$my + $H}] R0 MY \
                                        lower $isl_lower $my MX R180] {
        set x $mx
        lappend island [place isl_end_${row}_l vb__biasend $x $y $flip]
        set x [expr {$x + $w(biasend)}]
        foreach {cell fl} $spec g [list $gA $gB] {
            lappend island [place isl_tb_${row}_[incr k] vb__tapbias $x $y $rot]
            set x [expr {$x + $w(tapbias)}]
            set xg $x
            set i [$block findInst $cell]
            if {$i eq "NULL"} { fail "no instance $cell in the netlist" }
            lappend island [place $cell - $x $y $rot]
            set x [expr {$x + [[$i getMaster] getWidth] / double($dbu)}]
            set j 0
            # the group's filler goes in after detailed placement (the placer takes
            # placed spacer cells for its own fillers); a blockage keeps the gap free
            set xf $x
            foreach f $fl {
                lappend isl_fills [list isl_fill_${row}_[incr k] $f $x $y $rot]
                set x [expr {$x + [[master $f] getWidth] / double($dbu)}]
            }
            if {$x > $xf} {
                lappend isl_blk [odb::dbBlockage_create $block [u $xf] [u $y] [u $x] [u [expr {$y + $H}]]]
            }
            if {abs($x - $xg - $g) > 1e-6} { fail "island group of $cell is [expr {$x-$xg}] wide, not $g" }
        }
        lappend island [place isl_tb_${row}_[incr k] vb__tapbias $x $y $rot]
        set x [expr {$x + $w(tapbias)}]
        lappend island [place isl_end_${row}_r vb__biasend $x $y $rot]
    }
    # island geometry for the GDS merge: x0 y_shared_VGND width
    set f [open $out/island.txt w]
    puts $f "island [format %.3f $mx] [format %.3f [expr {$my + $H}]] [format %.3f $islW]"
    close $f
}

# ---- power nets --------------------------------------------------------------------
proc bias_nets {} {
    foreach {n t} {VNB GROUND VPB POWER} {
        set net [$::block findNet $n]
        if {$net eq "NULL"} { set net [odb::dbNet_create $::block $n] }
        $net setSpecial; $net setSigType $t
        set ::net($n) $net
    }
}
proc connect_all {} {
    global_connect
    if {$::libset ne "vb"} return
    # island: bodies on the bias nets, never on the rails
    foreach inst $::island {
        foreach it [$inst getITerms] {
            set p [[$it getMTerm] getName]
            if {$p in {VNB VPB}} { $it disconnect; $it connect $::net($p) }
        }
    }
}
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VNB$}
if {$libset eq "vb"} { bias_nets }
connect_all

# ---- taps: one x grid for every row (taps in neighbouring rows at the same x) --------
set tp [expr {30 * $sitew}]
set tx0 [expr {$mx + $islW - $sitew}]
if {$libset eq "hd"} { set tx0 [expr {$mx + 2*$sitew}]; set tp [expr {28 * $sitew}] }
set ntap 0
foreach r [$block getRows] {
    set rb [$r getBBox]
    set k [expr {int(floor(([$rb xMin]/double($dbu) - $tx0) / $tp))}]
    for {} {1} {incr k} {
        set x [expr {$tx0 + $k * $tp}]
        if {$x + $sitew > [$rb xMax]/double($dbu) + 1e-6} break
        if {$x < [$rb xMin]/double($dbu) - 1e-6} continue
        # rows 0 and 1 of the island: the biasend stub is the tap at tx0
        if {$libset eq "vb" && [$rb yMin] < [u [expr {$my + 2*$H - 0.01}]] && $x < $tx0 + 1e-6} continue
        place tap_[incr ntap] $tapm $x [expr {[$rb yMin]/double($dbu)}] [$r getOrient]
    }
}
connect_all

# ---- pins -------------------------------------------------------------------------
if {$libset eq "vb"} {
    # bias pins on met3 at the left edge, on the bias stripes
    set exclude [list -exclude left:0-[expr {int(ceil($my + 2*$H + 1))}]]
} else { set exclude {} }
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2 {*}$exclude

# ---- PDN: met1 followpins, met4 stripes ------------------------------------------------
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
# met4 stripes clear of the tapbias straps: offset from the island's left end
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch [expr {60*$sitew}] -offset 2.3 -spacing 1.6
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# ---- bias straps (vb): met2 over each tapbias column, met3 stripes to the pins --------
if {$libset eq "vb"} {
    set via [$tech findVia M2M3_PR]
    if {$via eq "NULL"} { fail "no via M2M3_PR in the tech LEF" }
    set m2 [$tech findLayer met2]; set m3 [$tech findLayer met3]
    set sw 0.26; set s3 0.60
    set yb $my; set yt [expr {$my + 2*$H}]
    foreach {n ys} [list VNB [expr {$my + 0.5*$H}] VPB [expr {$my + 1.5*$H}]] {
        set wire [odb::dbSWire_create $net($n) ROUTED]
        set cx {}
        foreach inst $island {
            if {[[$inst getMaster] getName] ne "vb__tapbias" || ![string match *upper* [$inst getName]]} continue
            set lx [expr {[[$inst getBBox] xMin] / double($dbu)}]
            set c [expr {$lx + ($n eq "VNB" ? 0.23 : 0.69)}]
            lappend cx $c
            odb::dbSBox_create $wire $m2 [u [expr {$c-$sw/2}]] [u $yb] [u [expr {$c+$sw/2}]] [u $yt] STRIPE
            odb::dbSBox_create $wire $via [u $c] [u $ys] STRIPE
        }
        odb::dbSBox_create $wire $m3 0 [u [expr {$ys-$s3/2}]] [u [expr {[lindex $cx end] + $s3/2}]] [u [expr {$ys+$s3/2}]] STRIPE
        set bt [$block findBTerm $n]
        if {$bt eq "NULL"} { set bt [odb::dbBTerm_create $net($n) $n] }
        $bt setIoType INOUT; $bt setSigType [$net($n) getSigType]
        set bp [odb::dbBPin_create $bt]
        odb::dbBox_create $bp $m3 0 [u [expr {$ys-$s3/2}]] [u 1.0] [u [expr {$ys+$s3/2}]]
        $bp setPlacementStatus FIRM
    }
}

# ---- place, fill, route ------------------------------------------------------------------
# The repair's parasitics estimate: the tech LEF's per-layer R and C, the capacitance
# x 5.  The sign-off reads OpenRCX extractions with the kit's rules, which give far more
# than the LEF's values: on the block as routed before the repair, 0.27 pF of signal wire
# estimated on the global routes, 0.59 pF extracted with the nom rules, 1.17 pF with max
# and 1.11 pF with min (the kit's min and max files count about twice the nom file's
# coupling).  x 5 brings the estimate to the max rules' level; single nets still come
# out of the router with up to 1.6 times the capacitance estimated for them, so the
# repair keeps half of each max_capacitance in hand.  No slew margin: nand2_lvt_1's
# output rise from A is 0.41 ns at no load (tt), above 80 % of 0.5 ns, and repair_design
# asked for a slew it cannot reach buffers that net until OpenROAD fails (26Q2: signal 11).
set wire_c_scale 5
foreach L {li1 met1 met2 met3 met4 met5} {
    set l [$tech findLayer $L]
    set lw [expr {[$l getWidth] / double($dbu)}]
    set rc_($L) [list [expr {[$l getResistance] / $lw * 1e-3}] \
        [expr {$wire_c_scale * ([$l getCapacitance] * $lw + 2 * [$l getEdgeCapacitance])}]]
    set_layer_rc -layer $L -resistance [lindex $rc_($L) 0] -capacitance [lindex $rc_($L) 1]
}
set_wire_rc -signal -resistance [lindex $rc_(met2) 0] -capacitance [lindex $rc_(met2) 1]
set_wire_rc -clock -resistance [lindex $rc_(met3) 0] -capacitance [lindex $rc_(met3) 1]
global_placement -density 0.6 -pad_left 1 -pad_right 1

# ---- design repair and the clock tree, to VB_SPEC's constraints -------------------------
# Synthesis (abc) maps with no load limit, and the Verilog's own instances drive whatever
# the source connects to them: the Schmitt input stages drove the whole clock and reset
# nets (twice and three times the largest load they are characterized for), the counter
# flip-flops their comparator, incrementer and ternary-cell inputs.  repair_design buffers
# every net past a max_capacitance or max_transition of any sign-off corner; it leaves
# clock nets alone, so the clock gets a buffer tree (clock_tree_synthesis).  It runs
# after placement and again on the global routes.
set per [dict get $cfg period]
create_clock -name clk -period $per [get_ports [dict get $cfg clock_port]]
set supplies [get_ports -quiet {VPWR VGND VPB VNB}]
set_input_delay [expr {[dict get $cfg input_delay]*$per}] -clock clk \
    [delete_from_list [all_inputs] [concat [get_ports [dict get $cfg clock_port]] $supplies]]
set_output_delay [expr {[dict get $cfg output_delay]*$per}] -clock clk [delete_from_list [all_outputs] $supplies]
set_load [dict get $cfg output_load] [delete_from_list [all_outputs] $supplies]
set_input_transition [dict get $cfg input_transition] [all_inputs]
# Buffers only: sizing would swap the instances the block holds on purpose for plain
# cells of the same function (schmitt_inv_1 for inv_4, nand2_lvt_1 for nand2_1), and
# set_dont_touch on them stops repair_design with an error (RSZ-3006) where it would
# buffer a net into them.  The cells are checked unchanged below.
foreach c [get_lib_cells *] { if {[get_name $c] ni $repairbufs} { set_dont_use $c } }
# The intended slow pins' nets (VB_SPEC's slow entries) stay as they are: a buffer on a
# ternary output would turn its middle level into a 0 or a 1.
foreach e [dict get $cfg slow] {
    lassign $e ls chk pin
    if {$ls ne $libset} continue
    set pn [get_pins -quiet $pin]
    if {$pn eq ""} { fail "slow pin $pin of $env(VB_SPEC) is not in the netlist" }
    set_dont_touch [get_nets -of_objects $pn]
}
set cells_before {}
foreach i [$block getInsts] { dict set cells_before [$i getName] [[$i getMaster] getName] }
proc cells_unchanged {} {
    foreach i [$::block getInsts] {
        set n [$i getName]
        set m [[$i getMaster] getName]
        if {[dict exists $::cells_before $n] && [dict get $::cells_before $n] ne $m} {
            fail "the design repair made $n a $m (it was a [dict get $::cells_before $n])"
        }
    }
}
set repair {repair_design -cap_margin 50}
estimate_parasitics -placement
{*}$repair
detailed_placement
clock_tree_synthesis -root_buf $ctsroot -buf_list $ctsbufs -dont_use_dummy_load
set_propagated_clock [all_clocks]
detailed_placement
foreach bk $isl_blk { odb::dbBlockage_destroy $bk }
foreach fs $isl_fills { lappend island [place {*}$fs] }
set_routing_layers -signal li1-met4
global_route -allow_congestion
estimate_parasitics -global_routing
{*}$repair
cells_unchanged
detailed_placement
check_placement -verbose
filler_placement $fills
connect_all
write_db $out/placed.odb
global_route -allow_congestion
write_def $out/placed.def
# An explicit seed (the router's only one; the placers take none) and the router's
# iteration count: the same block on every machine, limited by count, not by time.
if {[catch {detailed_route -output_drc $out/route_drc.rpt -verbose 0 -or_seed 1 -droute_end_iter 64} err]} {
    # e.g. DRT-0073: a pin with no legal access point; the placed block stays for DRC
    set f [open $out/route_fail.txt w]; puts $f $err; close $f
    fail "detailed_route failed: $err"
}
set ndrc [detailed_route_num_drvs]
connect_all

# ---- outputs ---------------------------------------------------------------------------
# one extraction per RC corner VB_SPEC pairs with a library corner, each with its own
# rules file (model 0 of each file)
define_process_corner -ext_model_index 0 rc
foreach rc [lsort -unique [dict values [dict get $cfg rc]]] {
    extract_parasitics -ext_model_file $rcxdir/rules.openrcx.sky130A.$rc.magic
    write_spef $out/vbblock.$rc.spef
}
write_def $out/vbblock.def
write_db $out/vbblock.odb
write_verilog -include_pwr_gnd $out/vbblock.v
write_verilog $out/vbblock_sta.v
set n 0; set a 0.0; set phys 0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    incr n
    if {[$m getType] in {CORE_SPACER CORE_WELLTAP} || [string match *decap* [$m getName]]} { incr phys; continue }
    set a [expr {$a + [$m getWidth] * [$m getHeight] / double($dbu*$dbu)}]
}
set cb [$block getCoreArea]
set carea [expr {[$cb dx] * [$cb dy] / double($dbu*$dbu)}]
set db_ [$block getDieArea]
set f [open $out/stats.txt.tmp w]
puts $f "libset $libset"
puts $f "instances $n"
puts $f "logic_cells [expr {$n - $phys}]"
puts $f "logic_area_um2 [format %.2f $a]"
puts $f "core_um [format %.2f [expr {[$cb dx]/double($dbu)}]] [format %.2f [expr {[$cb dy]/double($dbu)}]]"
puts $f "core_area_um2 [format %.2f $carea]"
puts $f "die_area_um2 [format %.2f [expr {[$db_ dx]*[$db_ dy]/double($dbu*$dbu)}]]"
puts $f "utilization [format %.3f [expr {$a / $carea}]]"
puts $f "route_drc $ndrc"
puts $f "pnr_seconds [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
close $f
file rename -force $out/stats.txt.tmp $out/stats.txt
puts "pnr.tcl: done, $n instances, route DRC $ndrc"

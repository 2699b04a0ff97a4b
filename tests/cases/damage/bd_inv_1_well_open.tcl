# cell: bd_inv_1
# expect: lvs
# The input disconnected from its p-well: the p-tap's contacts removed (the tap
# diffusion and the li1 strip with the A pin stay), so the nfets' isolated p-well no
# longer reaches A and their body floats: LVS must fail on the bodies, not on the pins.
set xd [expr {$::vb::BD(edge)}]
set t1 [expr {$xd + $::vb::BD(dnw_in) + $::vb::BD(tap_x)}]
vb::erase_rect psubdiffcont $t1 3.0 [expr {$t1 + $::vb::BD(tap_w)}] 7.2
vb::rect psubdiff $t1 5.0 [expr {$t1 + $::vb::BD(tap_w)}] 7.0

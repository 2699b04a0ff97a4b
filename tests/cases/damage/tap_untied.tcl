# cell: tap
# expect: lvs
# The n-tap's contacts removed: the nwell (VPB) is no longer tied to VPWR.
vb::erase_rect nsubdiffcont 0.145 3.27 0.315 3.78

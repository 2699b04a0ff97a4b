# cell: dfrtp_1
# expect: lvs
# From reports/single_contacts.md: dfrtp_1 li1-met1 at (0.690, 1.240), the only cut
# joining the RESET_B pin (li1) to its met1 route. Removed, the first-stage reset
# device is cut off from RESET_B.
vb::erase_rect mcon 0.60 1.15 0.78 1.33

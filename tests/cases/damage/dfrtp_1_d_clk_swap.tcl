# cell: dfrtp_1
# expect: lvs
# The D and CLK pins exchanged: the label D now sits on the clock inverter's input
# contact and CLK on the TG1 source/drain jog, so the layout's D drives the clock.
vb::iubox 3.30 0.70 3.60 1.00
erase labels
vb::iubox 10.23 1.40 10.48 1.66
erase labels
vb::spin D 22 4 input
vb::spin CLK 7 2 input

# fill_1: rails, wells and implant bands only.
vb::cell fill_1 1 {} {class {CORE SPACER}}

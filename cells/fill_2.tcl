# fill_2: rails, wells and implant bands only.
vb::cell fill_2 2 {} {class {CORE SPACER}}

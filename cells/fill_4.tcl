# fill_4: rails, wells and implant bands only.
vb::cell fill_4 4 {} {class {CORE SPACER}}

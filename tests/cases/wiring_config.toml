# the slice drawn, between two other entries, as the macro's configuration gives it
[library]
cells = ["bitcell", "slice"]

[[cell]]
name       = "slice"
layout     = "build/layout/slice.gds"
parasitics = "c"

[spice]
init = ["set num_threads=1"]

# the slice's entry repeated
[[cell]]
name       = "slice"
layout     = "build/layout/slice.gds"
parasitics = "c"

[[cell]]
name       = "slice"
layout     = "build/layout/slice.gds"
parasitics = "c"

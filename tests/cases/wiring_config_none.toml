# no drawn slice: the slice is still a schematic
[library]
cells = ["bitcell", "slice"]

[spice]
init = ["set num_threads=1"]

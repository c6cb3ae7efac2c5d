# spine_inv1 on the load column
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] cell.tcl]

cell::begin spine_tile_inv1
cell::tile spine_inv1 spine_column64
cell::finish spine_tile_inv1

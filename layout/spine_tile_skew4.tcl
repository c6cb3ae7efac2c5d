# spine_skew4 on the load column
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] cell.tcl]

cell::begin spine_tile_skew4
cell::tile spine_skew4 spine_column64
cell::finish spine_tile_skew4

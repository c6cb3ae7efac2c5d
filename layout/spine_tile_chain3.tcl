# spine_chain3 on the load column
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] cell.tcl]

cell::begin spine_tile_chain3
cell::tile spine_chain3 spine_column64
cell::finish spine_tile_chain3

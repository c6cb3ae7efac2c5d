# spine_chain2 on the load column
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] cell.tcl]

cell::begin spine_tile_chain2
cell::tile spine_chain2 spine_column64
cell::finish spine_tile_chain2

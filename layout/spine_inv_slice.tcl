# Eight-pair inverter slice
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] cell.tcl]

cell::begin spine_inv_slice
cell::inverter 8 A Y
cell::finish spine_inv_slice

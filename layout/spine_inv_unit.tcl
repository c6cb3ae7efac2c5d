# Unit inverter template
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] cell.tcl]

cell::begin spine_inv_unit
cell::inverter 1 A Y
cell::finish spine_inv_unit

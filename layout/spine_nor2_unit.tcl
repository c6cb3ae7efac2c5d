# Unit NOR2 template
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] cell.tcl]

cell::begin spine_nor2_unit
cell::gate2 nor
cell::finish spine_nor2_unit

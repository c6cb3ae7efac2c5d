# Unit NAND2 template
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] cell.tcl]

cell::begin spine_nand2_unit
cell::gate2 nand
cell::finish spine_nand2_unit

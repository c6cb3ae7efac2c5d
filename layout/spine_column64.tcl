# Load column of 64 receivers
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] cell.tcl]

cell::begin spine_column64
cell::column 64 3 0.60
cell::finish spine_column64

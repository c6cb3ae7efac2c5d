# Four-stage driver
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] cell.tcl]
source [file join [file dirname [info script]] sizes.tcl]

cell::begin spine_chain4
cell::driver [dict get $sizes::drivers spine_chain4 pairs] X
cell::finish spine_chain4

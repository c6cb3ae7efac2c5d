# Three-stage driver
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] cell.tcl]
source [file join [file dirname [info script]] sizes.tcl]

cell::begin spine_chain3
cell::driver [dict get $sizes::drivers spine_chain3 pairs] Y
cell::finish spine_chain3

# Single-inverter driver
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] cell.tcl]
source [file join [file dirname [info script]] sizes.tcl]

cell::begin spine_inv1
cell::driver [dict get $sizes::drivers spine_inv1 pairs] Y
cell::finish spine_inv1

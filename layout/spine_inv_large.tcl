# Single-inverter reference of chain2's last stage
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] cell.tcl]
source [file join [file dirname [info script]] sizes.tcl]

cell::begin spine_inv_large
cell::driver [dict get $sizes::drivers spine_inv_large pairs] Y 1
cell::finish spine_inv_large

# Clock-gated four-stage driver
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] cell.tcl]
source [file join [file dirname [info script]] sizes.tcl]

cell::begin spine_gated_chain4
cell::gated [dict get $sizes::gated spine_gated_chain4 pairs] GCLK
cell::finish spine_gated_chain4

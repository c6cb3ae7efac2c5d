# Skewed four-stage driver
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] cell.tcl]
source [file join [file dirname [info script]] sizes.tcl]

# pair each stage's nfet and pfet fingers
set sized [dict get $sizes::skewed spine_skew4]
set stages [lmap nfets [dict get $sized nfet] pfets [dict get $sized pfet] {list $nfets $pfets}]

cell::begin spine_skew4
cell::driver $stages X
cell::finish spine_skew4

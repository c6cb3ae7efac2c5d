# Model header of one corner

namespace eval header {}

# Give the lines that load the kit's combined models at one corner
# They follow the header that signoff writes for its own simulations, so a
# characterised table and signoff's run of the same netlist see the same
# models. Resistors and capacitors stay at their typical corner.
proc header::text {corner pdk_root} {
    dict with corner {}
    set models [file join $pdk_root sky130A libs.tech combined]
    set lines [list "* $name" \
        ".param MC_MM_SWITCH=0" \
        ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" \
        ".param process_mc_factor=1" \
        ".param mismatch_factor=1"]
    foreach file [list parameters_fet_$process parameters_res_nom parameters_cap_nom \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $models continuous $file.spice]"
    }
    lappend lines ".include [file join $models corners $process.spice]" \
        ".include [file join $models corners $process specialized_cells.spice]" \
        ".include [file join $models rescap res_typical__cap_typical.spice]" \
        ".include [file join $models rescap res_typical__cap_typical__lin.spice]" \
        ".option seed=1 " \
        ".temp [format %g $temp]" \
        ".param vdd=[format %g $vdd]"
    return "[join $lines \n]\n"
}

# Find the kit's root from the environment
proc header::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
        error "PDK_ROOT does not name a folder that holds sky130A"
    }
    return $::env(PDK_ROOT)
}

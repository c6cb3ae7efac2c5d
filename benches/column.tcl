# Column load bench
source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval column {
    # Printed figures and their formats, in printing order
    variable formats {
        load_rise_fF %.3f
        load_fall_fF %.3f
        load_fF %.3f
        cin_kit_rise_fF %.4f
        cin_kit_fall_fF %.4f
        cin_kit_fF %.4f
        H %.3f
    }
}

# Write one deck for the column and clkbuf_16
# The spine and the kit's input are driven by ideal ramps, so the charge
# that each source delivers between settled states is the pin's own.
proc column::deck {corner header netlist} {
    return "* spine_column64 load and clkbuf_16 input capacitance at $corner
.include \"$header\"
.include \"$netlist\"
.param ramp = 100p
Vdd vdd 0 {vdd}
Vspine spine 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 1.5n {vdd} {1.5n + ramp} 0)
Xcolumn spine vdd 0 spine_column64
Vkit kit_vdd 0 {vdd}
Vkit_in kit_in 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 1.5n {vdd} {1.5n + ramp} 0)
Xkit kit_in 0 0 kit_vdd kit_vdd kit_out sky130_fd_sc_hd__clkbuf_16
Ckit kit_out 0 50f
.control
set num_threads=1
tran 10p 3n
meas tran q_load_rise integ i(Vspine) from=0.1n to=1.45n
meas tran q_load_fall integ i(Vspine) from=1.45n to=2.95n
meas tran q_kit_rise integ i(Vkit_in) from=0.1n to=1.45n
meas tran q_kit_fall integ i(Vkit_in) from=1.45n to=2.95n
let swing = v(vdd)\[0\]
print swing
.endc
.end"
}

# Turn the charge that a source delivered on one edge into fF
# ngspice counts current into the ideal source as positive, so a source
# that charges its pin on the rising edge delivers negative charge.
proc column::capacitance {charge swing edge} {
    if {$edge ni {rise fall}} {
        error "edge '$edge' is neither rise nor fall"
    }
    foreach {name value} [list charge $charge swing $swing] {
        if {![bench::number $value]} {
            error "$edge $name '$value' is not a finite number"
        }
    }
    if {!($swing > 0)} {
        error "swing $swing V is not above zero"
    }

    switch -- $edge {
        rise {set farads [expr {-$charge / $swing * 1e15}]}
        fall {set farads [expr {$charge / $swing * 1e15}]}
    }
    if {!($farads > 0 && $farads < Inf)} {
        error "$edge charge $charge C over $swing V gave [format %.4g $farads] fF, not a positive capacitance"
    }
    return $farads
}

# Turn the four charges and the swing into the printed figures
proc column::figures {charges swing} {
    set figures [dict create]
    foreach {name key} {load load_ kit cin_kit_} {
        foreach edge {rise fall} {
            set charge q_${name}_$edge
            if {![dict exists $charges $charge]} {
                error "no charge $charge"
            }
            dict set figures ${key}${edge}_fF [column::capacitance [dict get $charges $charge] $swing $edge]
        }
        dict set figures ${key}fF [bench::worse [dict get $figures ${key}rise_fF] [dict get $figures ${key}fall_fF]]
    }
    dict set figures H [expr {[dict get $figures load_fF] / [dict get $figures cin_kit_fF]}]
    return $figures
}

# Run the deck at one corner and print the figures
proc column::main {} {
    variable formats
    set folder [bench::env SIGNOFF_DIR]
    set header [bench::env SIGNOFF_HEADER]
    set netlist [bench::env SIGNOFF_NETLIST]
    set corner [bench::env SIGNOFF_CORNER]

    # Write the deck
    set deck [file join $folder column.spice]
    set channel [open $deck w]
    puts $channel [column::deck $corner $header $netlist]
    close $channel

    # Run it and read the charges
    set text [bench::ngspice $deck column/$corner]
    set found [bench::values $text {q_load_rise q_load_fall q_kit_rise q_kit_fall swing}]
    set figures [column::figures $found [dict get $found swing]]

    # Print the figures
    dict for {name format} $formats {
        puts [format "%s = $format" $name [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    column::main
}

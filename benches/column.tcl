# Column load bench
source [file join [file dirname [info script]] bench.tcl]

set folder [bench::env SIGNOFF_DIR]
set header [bench::env SIGNOFF_HEADER]
set netlist [bench::env SIGNOFF_NETLIST]
set corner [bench::env SIGNOFF_CORNER]

# Write one deck for the column and clkbuf_16
# The spine and the kit's input are driven by ideal ramps, so the charge
# that each source delivers between settled states is the pin's own.
set deck [file join $folder column.spice]
set channel [open $deck w]
puts $channel "* spine_column64 load and clkbuf_16 input capacitance at $corner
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
close $channel

# Run it and turn charge into capacitance
set text [bench::ngspice $deck column/$corner]
set found [bench::values $text {q_load_rise q_load_fall q_kit_rise q_kit_fall swing}]
dict with found {}
set load_rise [expr {-$q_load_rise / $swing * 1e15}]
set load_fall [expr {$q_load_fall / $swing * 1e15}]
set kit_rise [expr {-$q_kit_rise / $swing * 1e15}]
set kit_fall [expr {$q_kit_fall / $swing * 1e15}]
set load [bench::worse $load_rise $load_fall]
set kit [bench::worse $kit_rise $kit_fall]
if {$load <= 0 || $kit <= 0} {
    error "charge over swing gave no capacitance (load $load fF, clkbuf_16 $kit fF)"
}

# Print the figures
puts [format "load_rise_fF = %.3f" $load_rise]
puts [format "load_fall_fF = %.3f" $load_fall]
puts [format "load_fF = %.3f" $load]
puts [format "cin_kit_rise_fF = %.4f" $kit_rise]
puts [format "cin_kit_fall_fF = %.4f" $kit_fall]
puts [format "cin_kit_fF = %.4f" $kit]
puts [format "H = %.3f" [expr {$load / $kit}]]

# Gate feed delay bench
source [file join [file dirname [info script]] bench.tcl]

set folder [bench::env SIGNOFF_DIR]
set header [bench::env SIGNOFF_HEADER]
set netlist [bench::env SIGNOFF_NETLIST]
set corner [bench::env SIGNOFF_CORNER]
set variants {old new ideal}

# Copy the old drawing with its gate net's resistors shorted
# This is the old slice with an ideal gate feed, so old less ideal is what
# the poly bar costs and new less ideal is what the strap leaves of it.
set ideal [bench::short_net [bench::slurp $netlist] spine_gatefeed_old spine_gatefeed_ideal A]

# Write one deck for all three
# Each cell has its own supply and input ramp, so neither can load the other.
# The input rises at 0.5 ns and falls at 3 ns, which leaves the output
# settled before each edge.
set deck [file join $folder gatefeed.spice]
set channel [open $deck w]
puts $channel "* spine_gatefeed_old and spine_gatefeed_new, A to Y into 200 fF at $corner
.include \"$header\"
.include \"$netlist\"
.param ramp = 100p
$ideal"
foreach variant $variants {
    puts $channel "V${variant}_vdd ${variant}_vdd 0 {vdd}
V${variant}_a ${variant}_a 0 pwl(0 0 0.5n 0 {0.5n + ramp} {vdd} 3n {vdd} {3n + ramp} 0)
X$variant ${variant}_a ${variant}_y ${variant}_vdd 0 spine_gatefeed_$variant
C${variant}_load ${variant}_y 0 200f"
}
puts $channel ".control
set num_threads=1
tran 1p 5.5n
let half = 0.5 * v(old_vdd)\[0\]"
foreach variant $variants {
    puts $channel "meas tran ${variant}_out_fall trig v(${variant}_a) val=\$&half rise=1 targ v(${variant}_y) val=\$&half fall=1
meas tran ${variant}_out_rise trig v(${variant}_a) val=\$&half fall=1 targ v(${variant}_y) val=\$&half rise=1"
}
puts $channel ".endc
.end"
close $channel

# Run it and read the delays
set text [bench::ngspice $deck gatefeed/$corner]
set names {}
foreach variant $variants {
    lappend names ${variant}_out_rise ${variant}_out_fall
}
set found [bench::values $text $names]

# Print the figures in ps
foreach name $names {
    set delay [expr {[dict get $found $name] * 1e12}]
    if {$delay <= 0} {
        error "$name came out at $delay ps, so the output did not follow its own input edge"
    }
    puts [format "%s_ps = %.2f" $name $delay]
}

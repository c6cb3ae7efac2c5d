# Waveform measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] char measure.tcl]

# Compare numbers to a relative 1e-9
proc approx {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-9 * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch approx approx

# Read a case as its times followed by the named columns
proc wave {name args} {
    set data [measure::read [file join $::cases $name] $args]
    set result [list [dict get $data time]]
    foreach column $args {
        lappend result [dict get $data $column]
    }
    return $result
}

puts "char_measure: reading cases in $cases"

# Read a good file
test read-columns {the time and each named column come back in order} -body {
    set data [measure::read [file join $cases char_inverter.txt] {v(y) i(vdd)}]
    list [dict keys $data] [llength [dict get $data time]] [lindex [dict get $data v(y)] 3] [lindex [dict get $data i(vdd)] 3]
} -result {{time v(y) i(vdd)} 11 1.17 -0.0001}

# Measure both edges of the inverter case
test delay-fall {rising input, falling output: 230 ps less 150 ps} -body {
    measure::delay {*}[wave char_inverter.txt v(a) v(y)] 1.8 rise fall 0
} -match approx -result 80e-12

test delay-rise {falling input, rising output: 1250 ps less 1050 ps} -body {
    measure::delay {*}[wave char_inverter.txt v(a) v(y)] 1.8 fall rise 500e-12
} -match approx -result 200e-12

test delay-rise-from-start {the first falling input is found from time zero too} -body {
    measure::delay {*}[wave char_inverter.txt v(a) v(y)] 1.8 fall rise 0
} -match approx -result 200e-12

test slew-fall {falling output: 290 ps less 170 ps} -body {
    measure::slew {*}[wave char_inverter.txt v(y)] 1.8 fall 0
} -match approx -result 120e-12

test slew-rise {rising output on two slopes: 1430 ps less 1160 ps} -body {
    measure::slew {*}[wave char_inverter.txt v(y)] 1.8 rise 0
} -match approx -result 270e-12

test slew-input-rise {rising input: 180 ps less 120 ps} -body {
    measure::slew {*}[wave char_inverter.txt v(a)] 1.8 rise 0
} -match approx -result 60e-12

test slew-input-fall {falling input: 1080 ps less 1020 ps} -body {
    measure::slew {*}[wave char_inverter.txt v(a)] 1.8 fall 500e-12
} -match approx -result 60e-12

test slew-fractions {a 10 to 90 percent slew of the falling output} -body {
    measure::slew {*}[wave char_inverter.txt v(y)] 1.8 fall 0 0.1 0.9
} -match approx -result 160e-12

# Find crossings
test crossing-between {a crossing between samples is interpolated} -body {
    measure::crossing {*}[wave char_inverter.txt v(y)] 0.9 fall 0
} -match approx -result 230e-12

test crossing-at-sample {a sample exactly at the level is the crossing} -body {
    measure::crossing {*}[wave char_inverter.txt v(y)] 0.9 rise 0
} -match approx -result 1250e-12

test crossing-at-after {a crossing exactly at the after time is found} -body {
    measure::crossing {*}[wave char_inverter.txt v(y)] 0.9 rise 1250e-12
} -match approx -result 1250e-12

test crossing-sample-once {the sample at the level is not a second crossing} -body {
    measure::crossing {*}[wave char_inverter.txt v(y)] 0.9 rise 1.2500001e-9
} -returnCodes error -match glob -result {no rise crossing of 0.9 at or after *}

test touch-not-crossing {a sample that touches the level and turns back is no crossing} -body {
    measure::crossing {*}[wave char_touch.txt v(y)] 0.9 rise 0
} -match approx -result 600e-12

test touch-no-fall {leaving the level downward after a touch is no falling crossing} -body {
    measure::crossing {*}[wave char_touch.txt v(y)] 0.9 fall 0
} -returnCodes error -match glob -result {no fall crossing of 0.9 at or after 0*}

test crossing-bad-edge {an edge other than rise or fall fails} -body {
    measure::crossing {*}[wave char_inverter.txt v(y)] 0.9 up 0
} -returnCodes error -result {edge 'up' is neither rise nor fall}

test crossing-lengths {times and values of different lengths fail} -body {
    measure::crossing {0 1e-10 2e-10} {0 1.8} 0.9 rise 0
} -returnCodes error -result {the waveform has 3 times but 2 values}

# Ask for the wrong edge of a one-way ramp
test ramp-delay {the ramp case gives its delay for the right edges} -body {
    measure::delay {*}[wave char_ramp.txt v(a) v(y)] 1.8 rise fall 0
} -match approx -result 100e-12

test ramp-crossing-wrong {a rising input has no falling crossing} -body {
    measure::crossing {*}[wave char_ramp.txt v(a)] 0.9 fall 0
} -returnCodes error -match glob -result {no fall crossing of 0.9 *}

test ramp-slew-wrong {a falling output has no rising slew} -body {
    measure::slew {*}[wave char_ramp.txt v(y)] 1.8 rise 0
} -returnCodes error -match glob -result {no rise crossing of 0.36* *}

test ramp-delay-wrong-input {a rising input has no falling delay} -body {
    measure::delay {*}[wave char_ramp.txt v(a) v(y)] 1.8 fall fall 0
} -returnCodes error -match glob -result {no fall crossing of 0.9 *}

test ramp-delay-wrong-output {an output already high has no rising delay} -body {
    measure::delay {*}[wave char_ramp.txt v(a) v(y)] 1.8 rise rise 0
} -returnCodes error -match glob -result {the output is already at 1.8, past 0.9, *}

# Pick the right one of two crossings
test glitch-first-glitch {a glitch before the edge is the first rising crossing} -body {
    measure::crossing {*}[wave char_glitch_first.txt v(y)] 0.9 rise 0
} -match approx -result 150e-12

test glitch-first-edge {after the glitch the edge is found} -body {
    measure::crossing {*}[wave char_glitch_first.txt v(y)] 0.9 rise 160e-12
} -match approx -result 1100e-12

test glitch-first-fall {the glitch falls back at 225 ps} -body {
    measure::crossing {*}[wave char_glitch_first.txt v(y)] 0.9 fall 0
} -match approx -result 225e-12

test glitch-last-edge {an edge before the glitch is the first rising crossing} -body {
    measure::crossing {*}[wave char_glitch_last.txt v(y)] 0.9 rise 0
} -match approx -result 100e-12

test glitch-last-glitch {after the edge the glitch recovery is found} -body {
    measure::crossing {*}[wave char_glitch_last.txt v(y)] 0.9 rise 200e-12
} -match approx -result 1125e-12

test glitch-last-fall {the glitch falls at 1075 ps} -body {
    measure::crossing {*}[wave char_glitch_last.txt v(y)] 0.9 fall 0
} -match approx -result 1075e-12

test glitch-slew {a slew that starts on a glitch fails} -body {
    measure::slew {*}[wave char_glitch_first.txt v(y)] 1.8 rise 0
} -returnCodes error -match glob -result {the waveform crosses 0.36* at * but turns back at *}

test glitch-slew-after {a slew after the glitch is the edge's own} -body {
    measure::slew {*}[wave char_glitch_first.txt v(y)] 1.8 rise 300e-12
} -match approx -result 120e-12

# Integrate the supply current
test integral-between {from and to between samples: two trapezoids of -3.75 fC} -body {
    measure::integral {*}[wave char_inverter.txt i(vdd)] 150e-12 250e-12
} -match approx -result -7.5e-15

test integral-one-segment {from and to inside one segment} -body {
    measure::integral {*}[wave char_inverter.txt i(vdd)] 1150e-12 1200e-12
} -match approx -result -5e-15

test integral-span {the whole span holds both triangles} -body {
    measure::integral {*}[wave char_inverter.txt i(vdd)] 0 2e-9
} -match approx -result -55e-15

test integral-empty {from equal to to fails} -body {
    measure::integral {*}[wave char_inverter.txt i(vdd)] 200e-12 200e-12
} -returnCodes error -match glob -result {the integral starts at *, which is not before its end at *}

test integral-reversed {from after to fails} -body {
    measure::integral {*}[wave char_inverter.txt i(vdd)] 250e-12 150e-12
} -returnCodes error -match glob -result {the integral starts at *, which is not before its end at *}

test integral-before {from before the first sample fails} -body {
    measure::integral {*}[wave char_inverter.txt i(vdd)] -1e-12 250e-12
} -returnCodes error -match glob -result {time -1e-12 lies outside the waveform*}

test integral-after {to past the last sample fails} -body {
    measure::integral {*}[wave char_inverter.txt i(vdd)] 150e-12 2.001e-9
} -returnCodes error -match glob -result {time 2.001e-9 lies outside the waveform*}

# Interpolate values
test at-between {the value halfway between two samples} -body {
    measure::at {*}[wave char_inverter.txt v(y)] 250e-12
} -match approx -result 0.72

test at-outside {a time past the last sample fails} -body {
    measure::at {*}[wave char_inverter.txt v(y)] 3e-9
} -returnCodes error -match glob -result {time 3e-9 lies outside the waveform*}

test at-end-rounding {a time a rounding step past the last sample reads the last sample} -body {
    measure::at {*}[wave char_inverter.txt v(y)] [expr {2e-9 * (1 + 4e-9)}]
} -match approx -result 1.8

test at-past-rounding {a time further past the last sample fails} -body {
    measure::at {*}[wave char_inverter.txt v(y)] 2.00000004e-9
} -returnCodes error -match glob -result {time 2.00000004e-9 lies outside the waveform*}

test integral-end-rounding {an end computed as 2 * 1e-9 plus a rounding step is the last sample} -body {
    measure::integral {*}[wave char_inverter.txt i(vdd)] 0 [expr {2e-9 * (1 + 4e-9)}]
} -match approx -result -55e-15

test settled-inside {1.65 V is within 0.1501 V of 1.8 V} -body {
    measure::settled {*}[wave char_inverter.txt v(y)] 1.8 0.1501 1.5e-9
} -match approx -result 1.65

test settled-outside {1.65 V is not within 0.1499 V of 1.8 V} -body {
    measure::settled {*}[wave char_inverter.txt v(y)] 1.8 0.1499 1.5e-9
} -returnCodes error -match glob -result {the waveform is at 1.65* at time 1.5e-9, more than 0.1499 from its level 1.8}

# Refuse bad slew fractions
test slew-low-zero {a low fraction of 0 fails} -body {
    measure::slew {*}[wave char_inverter.txt v(y)] 1.8 fall 0 0.0 0.8
} -returnCodes error -match glob -result {slew fractions * must satisfy 0 < low < high < 1}

test slew-high-one {a high fraction of 1 fails} -body {
    measure::slew {*}[wave char_inverter.txt v(y)] 1.8 fall 0 0.2 1.0
} -returnCodes error -match glob -result {slew fractions * must satisfy 0 < low < high < 1}

test slew-equal {equal fractions fail} -body {
    measure::slew {*}[wave char_inverter.txt v(y)] 1.8 fall 0 0.5 0.5
} -returnCodes error -match glob -result {slew fractions * must satisfy 0 < low < high < 1}

test slew-swapped {a low fraction above the high one fails} -body {
    measure::slew {*}[wave char_inverter.txt v(y)] 1.8 fall 0 0.8 0.2
} -returnCodes error -match glob -result {slew fractions * must satisfy 0 < low < high < 1}

# Refuse bad files
test missing-file {a file that does not exist fails} -body {
    wave char_no_such_wave.txt v(y)
} -returnCodes error -match glob -result {no waveform file at *char_no_such_wave.txt}

test empty-file {an empty file fails} -body {
    wave char_empty.txt v(y)
} -returnCodes error -match glob -result {the waveform file *char_empty.txt is empty}

test text-field {a text field fails} -body {
    wave char_text_field.txt v(y)
} -returnCodes error -match glob -result {field 2 on line 4 of *char_text_field.txt is 'high', which is not a finite number}

test short-line {a line with a missing field fails} -body {
    wave char_short_line.txt v(y)
} -returnCodes error -match glob -result {line 4 of *char_short_line.txt has 2 fields, the header has 3}

test nan-field {a nan fails} -body {
    wave char_nan.txt v(y)
} -returnCodes error -match glob -result {field 3 on line 4 of *char_nan.txt is 'nan', which is not a finite number}

test inf-field {an inf fails} -body {
    wave char_inf.txt v(y)
} -returnCodes error -match glob -result {field 3 on line 5 of *char_inf.txt is '-inf', which is not a finite number}

test overflow-field {a number too large for a double fails} -body {
    wave char_overflow.txt v(y)
} -returnCodes error -match glob -result {field 2 on line 4 of *char_overflow.txt is '1.00000000e+400', which is not a finite number}

test time-repeat {a repeated time fails} -body {
    wave char_time_repeat.txt v(y)
} -returnCodes error -match glob -result {time does not increase at line 4 of *char_time_repeat.txt *}

test no-header {a file written without vector names fails} -body {
    wave char_no_header.txt v(y)
} -returnCodes error -match glob -result {the header of *char_no_header.txt begins with '0.00000000e+00', not time}

test missing-name {a header without a requested name fails} -body {
    wave char_ramp.txt v(y) i(vdd)
} -returnCodes error -match glob -result {the header of *char_ramp.txt has no column i(vdd)}

test one-row {a file with one sample fails} -body {
    wave char_one_row.txt v(y)
} -returnCodes error -match glob -result {the waveform file *char_one_row.txt holds 1 samples, at least two are needed}

cleanupTests

# Corner reader tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set limits [file join [file dirname $here] signoff spine.limits.toml]
source [file join [file dirname $here] char corners.tcl]

proc read_case {name} {
    corners::read [file join $::cases $name]
}

puts "char corners: reading cases in $cases"

# Read good files
test limits {the locked limits give tt, ss and ff in file order} -body {
    corners::read $limits
} -result {{name tt process tt vdd 1.80 temp 25} {name ss process ss vdd 1.60 temp 100} {name ff process ff vdd 1.95 temp -40}}

test spec-ignored {a spec table between two corners adds nothing to either} -body {
    read_case char_corners_between.toml
} -result {{name slow process ss vdd 1.60 temp 100} {name fast process ff vdd 1.95 temp -40}}

test small-vdd {a supply of 1 mV is above zero} -body {
    read_case char_corners_small_vdd.toml
} -result {{name tt process tt vdd 0.001 temp 25}}

# Refuse bad corners
test no-vdd {a corner with no supply fails} -body {
    read_case char_corners_no_vdd.toml
} -returnCodes error -match glob -result {*char_corners_no_vdd.toml:3: the corner has no vdd}

test word-vdd {a bare word as the supply fails} -body {
    read_case char_corners_word_vdd.toml
} -returnCodes error -match glob -result {*char_corners_word_vdd.toml:6: 'high' for vdd is neither a quoted string nor a number}

test quoted-vdd {a quoted word as the supply fails} -body {
    read_case char_corners_quoted_vdd.toml
} -returnCodes error -match glob -result {*char_corners_quoted_vdd.toml:*high*}

test quoted-temp {a quoted word as the temperature fails} -body {
    read_case char_corners_quoted_temp.toml
} -returnCodes error -match glob -result {*char_corners_quoted_temp.toml:*hot*}

test twice-vdd {a corner that gives its supply twice fails} -body {
    read_case char_corners_twice_vdd.toml
} -returnCodes error -match glob -result {*char_corners_twice_vdd.toml:*vdd*}

test nokit-process {a process that no kit has fails} -body {
    read_case char_corners_nokit.toml
} -returnCodes error -match glob -result {*char_corners_nokit.toml:3: unknown process 'nokit'}

test zero-vdd {a supply of 0 V fails} -body {
    read_case char_corners_zero_vdd.toml
} -returnCodes error -match glob -result {*char_corners_zero_vdd.toml:3: supply 0.0 V is not positive}

test negative-vdd {a supply of -1.8 V fails} -body {
    read_case char_corners_negative_vdd.toml
} -returnCodes error -match glob -result {*char_corners_negative_vdd.toml:3: supply -1.80 V is not positive}

# Refuse bad files
test no-corner {a file of spec tables only fails} -body {
    read_case char_corners_spec_only.toml
} -returnCodes error -match glob -result {*char_corners_spec_only.toml has no \[\[corner\]\] table}

test missing-file {a file that does not exist fails} -body {
    read_case char_corners_no_such_file.toml
} -returnCodes error -match glob -result {no corner file at *char_corners_no_such_file.toml}

# Find one corner
test find-corner {a corner is found by its name} -body {
    dict get [corners::find [file join [file dirname $here] signoff spine.limits.toml] ss] vdd
} -result 1.60

test find-missing {a corner that the file lacks fails} -body {
    corners::find [file join [file dirname $here] signoff spine.limits.toml] nokit
} -returnCodes error -match glob -result {*spine.limits.toml has no corner nokit}

cleanupTests

# Driver schematics against the committed sizes

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
source [file join [file dirname [file normalize [info script]]] script.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
set cases [file join $here cases]
source [file join $project study schematic.tcl]

set sizes [file join $project layout sizes.tcl]
set drivers [sizing::read $sizes]
set skewed [sizing::read_skewed $sizes]
puts "schematic tests: fingers of [llength [dict keys $drivers]] committed rivals and [dict size $skewed] skewed drivers\
against layout/sizes.tcl"

# Stand in for the skewed block while layout/sizes.tcl has none
# The stand-in is a copy of layout/sizes.tcl with spine_skew4 at its current
# factors, written to layout/sizes.tcl under a scratch folder so that the
# schematics name the same source as the committed ones.
set stand_in [expr {![dict size $skewed]}]
if {$stand_in} {
    puts "schematic tests: layout/sizes.tcl has no skewed block, so a copy with spine_skew4 stands in for it"
}

# Give the folder that holds layout/sizes.tcl with the skewed driver
proc sizes_root {} {
    if {!$::stand_in} {
        return $::project
    }
    set root [makeDirectory schematic_root]
    set inputs {
        cin_fF 8.1677 load_fF 521.849 c_unit_fF 2.5331
        tau_rise_ps 25.0870 intercept_rise_ps 11.2583 tau_fall_ps 22.0695 intercept_fall_ps 13.2805
        kit_rise_ps 479.091 kit_fall_ps 375.326
    }
    set sized [sizing::skewed $inputs {spine_skew4 {factors {0.9 0.7 1.2 0.6}}}]
    file mkdir [file join $root layout]
    set channel [open [file join $root layout sizes.tcl] w]
    puts -nonewline $channel [sizing::text $inputs $::drivers layout/sizes.tcl $sized]
    close $channel
    return $root
}

# Give a skewed driver's stages as pairs of nfet and pfet counts
proc counts {sized} {
    lmap n [dict get $sized nfet] p [dict get $sized pfet] {list $n $p}
}

# List where a schematic's fingers part from a driver's pairs
proc finger_differences {path pairs} {
    set fingers [schematic::fingers $path]
    if {[llength $fingers] != [llength $pairs]} {
        return [list "[llength $fingers] stages, not [llength $pairs]"]
    }
    set found {}
    set stage 0
    foreach counts $fingers want $pairs {
        incr stage
        foreach kind {nfet pfet} count $counts {
            if {$count != $want} {
                lappend found "stage $stage $kind $count, not $want"
            }
        }
    }
    return $found
}

proc case {name} {
    file join $::cases $name
}

# Hold the committed schematics to the sizes
foreach name [dict keys $drivers] {
    test fingers-$name "every stage of $name has its pairs of nfet and pfet fingers" -body {
        finger_differences [file join $project schematic $name.spice] [dict get $drivers $name pairs]
    } -result {}

    test text-$name "schematic/$name.spice is exactly what the sizes write" -body {
        expr {[schematic::text $name [dict get $drivers $name] layout/sizes.tcl] eq [bench::slurp [file join $project schematic $name.spice]]}
    } -result 1
}

dict for {name sized} $skewed {
    test fingers-$name "every stage of $name has its own nfet and pfet fingers" -body {
        expr {[schematic::fingers [file join $project schematic $name.spice]] eq [counts $sized]}
    } -result 1

    test text-$name "schematic/$name.spice is exactly what the sizes write" -body {
        expr {[schematic::text $name $sized layout/sizes.tcl] eq [bench::slurp [file join $project schematic $name.spice]]}
    } -result 1

    test tile-text-$name "the committed tile of $name is exactly what the sizes write" -body {
        set tile [schematic::tile_name $name]
        expr {[schematic::tile $name $sized layout/sizes.tcl] eq [bench::slurp [file join $project schematic $tile.spice]]}
    } -result 1
}

test fingers-chain4 {chain4's fingers are 3, 9, 26 and 73 of each kind} -body {
    schematic::fingers [file join $project schematic spine_chain4.spice]
} -result {{3 3} {9 9} {26 26} {73 73}}

test fingers-every-driver {every committed driver has a schematic} -body {
    lmap name [dict keys $drivers] {file exists [file join $project schematic $name.spice]}
} -result {1 1 1 1 1}

# Refuse a finger more
test more-nfet {one nfet finger more in stage 2 is refused} -body {
    finger_differences [case schematic_chain4_nfet_more.spice] [dict get $drivers spine_chain4 pairs]
} -result {{stage 2 nfet 10, not 9}}

test more-pfet {one pfet finger more in stage 3 is refused} -body {
    finger_differences [case schematic_chain4_pfet_more.spice] [dict get $drivers spine_chain4 pairs]
} -result {{stage 3 pfet 27, not 26}}

test more-nfet-device {one nfet finger more in stage 4, as a device of its own, is refused} -body {
    finger_differences [case schematic_chain4_nfet_device.spice] [dict get $drivers spine_chain4 pairs]
} -result {{stage 4 nfet 74, not 73}}

test more-pfet-device {one pfet finger more in stage 1, as a device of its own with no m, is refused} -body {
    finger_differences [case schematic_chain4_pfet_device.spice] [dict get $drivers spine_chain4 pairs]
} -result {{stage 1 pfet 4, not 3}}

test other-driver {chain3's sizes do not fit chain4's schematic} -body {
    finger_differences [file join $project schematic spine_chain4.spice] [dict get $drivers spine_chain3 pairs]
} -result {{4 stages, not 3}}

# Refuse schematics that are not one chain from A
foreach {name file result} {
    missing schematic_no_such.spice {couldn't open "*schematic_no_such.spice": no such file or directory}
    empty schematic_empty.spice {*schematic_empty.spice: no stage is driven from A}
    stray schematic_stray_branch.spice {*schematic_stray_branch.spice: devices on stray_in are not in the chain from A}
    gap schematic_gap.spice {*schematic_gap.spice: devices on floating are not in the chain from A}
    no-pfet schematic_no_pfet.spice {*schematic_no_pfet.spice: the stage on stage1 has no pfet}
    no-nfet schematic_no_nfet.spice {*schematic_no_nfet.spice: the stage on stage2 has no nfet}
    split-stage schematic_split_stage.spice {*schematic_split_stage.spice: the stage on stage1 drives two nets}
    split-nfets schematic_split_nfets.spice {*schematic_split_nfets.spice: the nfets on A drive two nets}
    short-line schematic_short_line.spice {*schematic_short_line.spice: cannot read 'XMN2 stage2 stage1 VSS'}
    bare-mosfet schematic_bare_mosfet.spice {*schematic_bare_mosfet.spice: cannot read 'MN2 stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=9'}
    continued schematic_continued.spice {*schematic_continued.spice: cannot read '+ m=9'}
    fraction schematic_fraction.spice {*schematic_fraction.spice: XMP2 has m=9.5}
    zero schematic_zero_fingers.spice {*schematic_zero_fingers.spice: XMN3 has m=0}
    nokit schematic_nokit.spice {*schematic_nokit.spice: XMN2 is a nokit__nfet_01v8, not an nfet or pfet of the slices}
} {
    test refuse-$name "schematic::fingers refuses [file tail $file]" -body {
        schematic::fingers [case $file]
    } -returnCodes error -match glob -result $result
}

# Write the schematics
# Write from the project's root, because the source line of every schematic is
# the sizes file's path as make passes it.
# A stand-in's skewed schematics are compared only where they are committed.
test write-all {schematic::write gives every driver's schematic as committed} -setup {
    set folder [makeDirectory schematic_out]
    set before [pwd]
    cd [sizes_root]
} -body {
    schematic::write layout/sizes.tcl $folder
    set written [lsort [glob -tails -directory $folder *.spice]]
    set differ {}
    foreach name $written {
        set path [file join $project schematic $name]
        if {$stand_in && [string match *skew4* $name] && ![file exists $path]} {
            continue
        }
        if {![file exists $path] || [bench::slurp [file join $folder $name]] ne [bench::slurp $path]} {
            lappend differ $name
        }
    }
    list $written $differ
} -cleanup {
    cd $before
    removeDirectory schematic_out
    removeDirectory schematic_root
} -match glob -output "schematic: wrote *spine_inv1.spice\n*schematic: wrote *spine_skew4.spice\n*schematic: wrote *spine_tile_skew4.spice\n*schematic: wrote *spine_gated_chain4.spice\n" \
    -result {{spine_chain2.spice spine_chain3.spice spine_chain4.spice spine_gated_chain4.spice spine_inv1.spice spine_inv_large.spice spine_skew4.spice spine_tile_chain2.spice spine_tile_chain3.spice spine_tile_chain4.spice spine_tile_inv1.spice spine_tile_skew4.spice} {}}

# Tiles
test tile-instances {a tile joins its driver's output to the column's A at the net spine} -body {
    set text [schematic::tile spine_chain3 [dict get $drivers spine_chain3] test]
    list [regexp -all -inline -line {^\S.*$} $text]
} -match glob -result {{{* spine_tile_chain3: spine_chain3 (3, 13, 52 finger pairs) driving spine_column64} * {.subckt spine_tile_chain3 A VDD VSS} {Xdriver A spine VDD VSS spine_chain3} {Xcolumn spine VDD VSS spine_column64} .ends}}

test tile-rivals-only {the four rivals get tiles and spine_inv_large does not} -body {
    lsort [lmap name [dict keys $sizing::rivals] {schematic::tile_name $name}]
} -result {spine_tile_chain2 spine_tile_chain3 spine_tile_chain4 spine_tile_inv1}

test tile-bad-name {a driver not named spine_NAME has no tile} -body {
    schematic::tile_name chain4
} -returnCodes error -result {driver 'chain4' is not named spine_NAME}

test tile-missing-rival {a sizes file without one rival writes no tile} -setup {
    set folder [makeDirectory schematic_out]
    set path [makeFile [string map {spine_chain3 spine_chain9} [bench::slurp $sizes]] schematic_no_chain3.tcl]
} -body {
    list [catch {schematic::write $path $folder} message] $message [glob -nocomplain -directory $folder *]
} -cleanup {
    removeDirectory schematic_out
    removeFile schematic_no_chain3.tcl
} -match glob -result {1 {*has no driver spine_chain3} {}}

test tile-missing-skewed {a sizes file without the skewed driver writes nothing} -setup {
    set folder [makeDirectory schematic_out]
} -body {
    list [catch {schematic::write [case sizing_no_skewed.tcl] $folder} message] $message [glob -nocomplain -directory $folder *]
} -cleanup {
    removeDirectory schematic_out
} -match glob -result {1 {*sizing_no_skewed.tcl has no driver spine_skew4} {}}

test tile-skewed {a skewed driver's tile names its nfet and pfet fingers} -body {
    set text [schematic::tile spine_skew4 {nfet {3 10 21 84} pfet {3 7 25 50}} test]
    lindex [split $text \n] 0
} -result {* spine_tile_skew4: spine_skew4 (3/3, 10/7, 21/25, 84/50 nfet/pfet fingers) driving spine_column64}

test tile-rival-form {a rival's tile reads as it did before the skewed drivers} -body {
    schematic::tile spine_chain3 {pairs {3 13 52}} test
} -result {* spine_tile_chain3: spine_chain3 (3, 13, 52 finger pairs) driving spine_column64
* Generated by study/schematic.tcl from test (make sizes).
.subckt spine_tile_chain3 A VDD VSS
Xdriver A spine VDD VSS spine_chain3
Xcolumn spine VDD VSS spine_column64
.ends
}

test write-output-net {an odd chain drives Y and an even one X} -body {
    lmap name {spine_inv1 spine_chain2 spine_chain3 spine_chain4 spine_inv_large} {
        lindex [regexp -inline -line {^\.subckt \S+ A (\S+) VDD VSS$} [schematic::text $name [dict get $drivers $name] test]] 1
    }
} -result {Y X Y X Y}

test write-output-skewed {a four-stage skewed chain drives X} -body {
    regexp -inline -line {^\.subckt .*$} [schematic::text spine_skew4 {nfet {3 10 21 84} pfet {3 7 25 50}} test]
} -result {{.subckt spine_skew4 A X VDD VSS}}

test write-rival-form {a rival's schematic reads as it did before the skewed drivers} -body {
    schematic::text spine_test {pairs {2 7}} test
} -result {* spine_test: 2 inverter stages of 2, 7 finger pairs
* Generated by study/schematic.tcl from test (make sizes).
.subckt spine_test A X VDD VSS
XMN1 stage1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=2
XMP1 stage1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=2
XMN2 X stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=7
XMP2 X stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=7
.ends
}

test write-skewed-form {a skewed schematic gives each kind its own fingers} -body {
    schematic::text spine_test {nfet {3 10} pfet {3 7}} test
} -result {* spine_test: 2 inverter stages of 3/3, 10/7 nfet/pfet fingers
* Generated by study/schematic.tcl from test (make sizes).
.subckt spine_test A X VDD VSS
XMN1 stage1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=3
XMP1 stage1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=3
XMN2 X stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=10
XMP2 X stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=7
.ends
}

test write-skewed-read-back {the skewed schematic and its tile carry the sizes file's nfet and pfet counts} -setup {
    set folder [makeDirectory schematic_out]
} -body {
    schematic::write [case sizing_skewed.tcl] $folder
    set sized [dict get [sizing::read_skewed [case sizing_skewed.tcl]] spine_skew4]
    list [expr {[schematic::fingers [file join $folder spine_skew4.spice]] eq [counts $sized]}] \
        [schematic::fingers [file join $folder spine_skew4.spice]] \
        [lindex [split [bench::slurp [file join $folder spine_tile_skew4.spice]] \n] 0]
} -cleanup {
    removeDirectory schematic_out
} -match glob -output * \
    -result {1 {{3 3} {10 7} {21 25} {84 50}} {* spine_tile_skew4: spine_skew4 (3/3, 10/7, 21/25, 84/50 nfet/pfet fingers) driving spine_column64}}

test write-garbled-skewed {a sizes file with a garbled skewed block writes nothing} -setup {
    set folder [makeDirectory schematic_out]
    set path [makeFile [string map {{pfet {3 7 25 50}} {pfet {3 7 25 0}}} [bench::slurp [case sizing_skewed.tcl]]] schematic_zero_pfet.tcl]
} -body {
    list [catch {schematic::write $path $folder} message] $message [glob -nocomplain -directory $folder *]
} -cleanup {
    removeDirectory schematic_out
    removeFile schematic_zero_pfet.tcl
} -match glob -result {1 {*schematic_zero_pfet.tcl: skewed driver spine_skew4 has a stage of '0' fingers} {}}

test write-read-back {a written schematic reads back to its pairs} -body {
    set path [makeFile [schematic::text spine_test {pairs {2 7 40}} test] schematic_written.spice]
    schematic::fingers $path
} -cleanup {
    removeFile schematic_written.spice
} -result {{2 2} {7 7} {40 40}}

test write-garbled-sizes {a garbled sizes file writes nothing} -setup {
    set folder [makeDirectory schematic_out]
} -body {
    list [catch {schematic::write [case sizing_garbled.tcl] $folder}] [glob -nocomplain -directory $folder *]
} -cleanup {
    removeDirectory schematic_out
} -result {1 {}}

# Run the command line
test script-write {the command line writes every schematic and exits 0} -setup {
    set folder [makeDirectory schematic_out]
} -body {
    lassign [run_script [file join $project study schematic.tcl] [file join [sizes_root] layout sizes.tcl] $folder] code output
    list $code [llength [split $output \n]] [llength [glob -directory $folder *.spice]]
} -cleanup {
    removeDirectory schematic_out
    removeDirectory schematic_root
} -result {0 12 12}

test script-refuse {the command line exits 1 on a missing sizes file} -body {
    run_script [file join $project study schematic.tcl] [case sizing_no_such.tcl] [temporaryDirectory]
} -match glob -result {1 {schematic: no sizes file at *sizing_no_such.tcl}}

# Clock-gated driver

# Give each device line of a schematic as its name, drain, gate, source and count
proc device_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)} $line -> name drain gate source model]} {
            set count [expr {[regexp {m=(\d+)} $line -> m] ? $m : 1}]
            lappend rows [list $name $drain $gate $source [string range $model end-8 end] $count]
        }
    }
    return $rows
}

set gated_sizes {N 4 g_nand2 1.3665 a_cin_fF 3.8749 H 134.67 F 184.03 f 3.683 real {4.12 15.19 55.93} pairs {4 15 56} error {0 0 0}}

test gated-ports {the gated driver's ports are CLK, GATE, GCLK and the rails} -body {
    regexp -inline -line {^\.subckt.*$} [schematic::gated spine_gated_chain4 $gated_sizes test]
} -result {{.subckt spine_gated_chain4 CLK GATE GCLK VDD VSS}}

test gated-devices {the latch's pass gates take CLKB and CLKD only, and CLK reaches the NAND2's A pins and one inverter} -body {
    device_rows [schematic::gated spine_gated_chain4 $gated_sizes test]
} -result {{MNCB clkb CLK VSS nfet_01v8 1} {MPCB clkb CLK VDD pfet_01v8 1} {MNCD clkd clkb VSS nfet_01v8 1} {MPCD clkd clkb VDD pfet_01v8 1} {MNPASS latch clkb GATE nfet_01v8 1} {MPPASS latch clkd GATE pfet_01v8 1} {MNLB latchb latch VSS nfet_01v8 1} {MPLB latchb latch VDD pfet_01v8 1} {MNE e latchb VSS nfet_01v8 1} {MPE e latchb VDD pfet_01v8 1} {MNKEEP latch clkd e nfet_01v8 1} {MPKEEP latch clkb e pfet_01v8 1} {MNA inner CLK VSS nfet_01v8 2} {MNB stage1 e inner nfet_01v8 2} {MPA stage1 CLK VDD pfet_01v8 1} {MPB stage1 e VDD pfet_01v8 1} {MN2 stage2 stage1 VSS nfet_01v8 4} {MP2 stage2 stage1 VDD pfet_01v8 4} {MN3 stage3 stage2 VSS nfet_01v8 15} {MP3 stage3 stage2 VDD pfet_01v8 15} {MN4 GCLK stage3 VSS nfet_01v8 56} {MP4 GCLK stage3 VDD pfet_01v8 56}}

test gated-odd {a gated chain of an odd stage count would invert its clock and is refused} -body {
    schematic::gated spine_gated_chain3 [dict merge $gated_sizes {N 3 pairs {15 56}}] test
} -returnCodes error -result {spine_gated_chain3 has 3 stages, so it would invert its clock}

test gated-missing {a sizes file without the gated driver writes no schematics} -setup {
    set folder [makeDirectory schematic_out]
    set path [makeFile [string map [list "variable gated" "variable ungated"] [bench::slurp [case sizing_skewed.tcl]]] schematic_sizes.tcl]
} -body {
    schematic::write $path $folder
} -cleanup {
    removeFile schematic_sizes.tcl
    removeDirectory schematic_out
} -returnCodes error -match glob -result {*has no clock-gated driver spine_gated_chain4}

test script-usage {the command line wants exactly two arguments} -body {
    run_script [file join $project study schematic.tcl] only_one
} -result {2 {usage: tclsh study/schematic.tcl SIZES_FILE SCHEMATIC_FOLDER}}

cleanupTests

# Gate feed, old slice against new
source [file join [file dirname [info script]] figure.tcl]

namespace eval gatefeed {
    variable root build/gatefeed
    variable config build/gatefeed/gatefeed.toml
    variable pairs 25
    variable variants {old new}
    variable measured {old new ideal}
    variable figures {out_rise_ps out_fall_ps}
}

# Print one progress line
proc gatefeed::say {text} {
    puts "gatefeed: $text"
    flush stdout
}

# Write a whole file
proc gatefeed::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copy the slice primitives of one drawing
proc gatefeed::sources {variant revision} {
    variable root
    set folder [file join $root $variant layout]
    file mkdir $folder
    foreach name {slice.tcl cell.tcl} {
        set path [file join $folder $name]
        if {$revision eq ""} {
            file copy -force [file join layout $name] $path
        } elseif {[catch {exec git show $revision:layout/$name > $path} message]} {
            error "git show $revision:layout/$name failed: $message"
        }
    }
}

# Write the cell script and the schematic of one drawing
proc gatefeed::views {variant} {
    variable root
    variable pairs
    set cell spine_gatefeed_$variant
    set folder [file join $root $variant]
    gatefeed::write [file join $folder $cell.tcl] \
"# $cell, written by study/gatefeed.tcl
source layout/slice.tcl; source layout/cell.tcl
cell::begin $cell; cell::inverter $pairs A Y; cell::finish $cell
"
    gatefeed::write [file join $folder $cell.spice] \
"* $cell, written by study/gatefeed.tcl
.subckt $cell A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=$pairs
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 m=$pairs
.ends
"
}

# Draw one cell in Magic from inside its own folder
# Magic exits 0 even when the script fails, so the GDS and the
# "writing" line of cell::finish are checked instead.
proc gatefeed::draw {variant} {
    variable root
    set cell spine_gatefeed_$variant
    set folder [file join $root $variant]
    set gds [file join $folder build gds $cell.gds]
    set log [file join $folder magic.txt]
    file delete $gds
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rc $cell.tcl < /dev/null > magic.txt 2>@1
    } message]
    cd $here
    set text [expr {[file exists $log] ? [bench::slurp $log] : ""}]
    if {$status || ![regexp -line "^writing $cell\$" $text] || ![file exists $gds] || [file size $gds] == 0} {
        error "Magic did not write $gds (log $log): [string trim [join [lrange [split $text \n] end-10 end] \n]]"
    }
    return $gds
}

# Write the scratch configuration
# signoff refuses a cells library without a slow corner, so ss is listed
# although only tt is simulated.
proc gatefeed::configure {} {
    variable root
    variable config
    variable variants
    set cells {}
    foreach variant $variants {
        lappend cells "\"spine_gatefeed_$variant\""
    }
    set text "# Gate feed scratch library, written by study/gatefeed.tcl
kind = \"cells\"
kit = \"sky130\"

\[\[corner\]\]
name = \"tt\"
process = \"tt\"
vdd = 1.80
temp = 25

\[\[corner\]\]
name = \"ss\"
process = \"ss\"
vdd = 1.60
temp = 100

\[library\]
cells = \[[join $cells {, }]\]
row = false
parasitics = \"rc\"
"
    foreach variant $variants {
        set cell spine_gatefeed_$variant
        append text "
\[\[cell\]\]
name = \"$cell\"
ports = \"A Y VDD VSS\"
layout = \"$root/$variant/build/gds/$cell.gds\"
schematic = \"$root/$variant/$cell.spice\"
"
    }
    append text "
\[\[bench\]\]
name = \"gatefeed\"
cell = \[[join $cells {, }]\]
command = \"tclsh benches/gatefeed.tcl\"
"
    gatefeed::write $config $text
}

# Run one signoff command with its output logged
proc gatefeed::signoff {label args} {
    variable root
    set log [file join $root signoff.$label.txt]
    set status [catch {exec signoff {*}$args > $log 2>@1} message]
    set text [bench::slurp $log]
    if {$status} {
        error "signoff $label failed (log $log): [string trim [join [lrange [split $text \n] end-15 end] \n]]"
    }
    return $text
}

# Read the delays from the run folder of signoff sim
proc gatefeed::delays {run} {
    variable measured
    variable figures
    set result {}
    foreach variant $measured {
        foreach figure $figures {
            dict set result ${variant}_$figure [figure::read $run gatefeed.${variant}_$figure tt]
        }
    }
    return $result
}

# Print the drawings side by side
proc gatefeed::table {delays} {
    variable measured
    puts ""
    puts [format "%-8s %12s %12s" "drawing" "Y rise (ps)" "Y fall (ps)"]
    foreach variant $measured {
        puts [format "%-8s %12.2f %12.2f" $variant \
            [dict get $delays ${variant}_out_rise_ps] [dict get $delays ${variant}_out_fall_ps]]
    }
    set rise [expr {[dict get $delays new_out_rise_ps] - [dict get $delays old_out_rise_ps]}]
    set fall [expr {[dict get $delays new_out_fall_ps] - [dict get $delays old_out_fall_ps]}]
    puts [format "%-8s %+12.2f %+12.2f" "change" $rise $fall]
}

proc gatefeed::main {revision} {
    variable root
    variable config
    variable variants
    set start [clock milliseconds]

    # Check the place and the tools
    if {![file exists signoff/spine.toml] || ![file exists layout/slice.tcl]} {
        error "run this from the project's root"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
        error "PDK_ROOT does not hold sky130A"
    }
    foreach tool {git magic signoff ngspice} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    if {[catch {exec git rev-parse --verify --quiet $revision^{commit}} commit]} {
        error "$revision is not a commit of this repository"
    }

    # Copy both drawings and write their views
    file delete -force $root
    gatefeed::say "old drawing from commit [string range $commit 0 11], new from the working tree"
    gatefeed::sources old $revision
    gatefeed::sources new ""
    foreach variant $variants {
        gatefeed::views $variant
    }

    # Draw both cells
    foreach variant $variants {
        gatefeed::say "layout: spine_gatefeed_$variant"
        gatefeed::draw $variant
    }

    # Extract both with resistance
    gatefeed::configure
    set cells {}
    foreach variant $variants {
        lappend cells spine_gatefeed_$variant
        file delete [file join build extracted spine_gatefeed_$variant.spice]
    }
    gatefeed::say "extract: $cells"
    gatefeed::signoff extract extract $config {*}$cells
    foreach cell $cells {
        if {![file exists [file join build extracted $cell.spice]]} {
            error "signoff extract wrote no build/extracted/$cell.spice"
        }
    }

    # Simulate both in one session
    gatefeed::say "sim: gatefeed at tt"
    set run [file join build signoff gatefeed.sim.gatefeed]
    file delete -force $run
    gatefeed::signoff sim sim $config gatefeed --corner tt
    set delays [gatefeed::delays $run]

    gatefeed::table $delays
    gatefeed::say "figures in $run"
    gatefeed::say [format "%.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh study/gatefeed.tcl REVISION"
        exit 2
    }
    if {[catch {gatefeed::main [lindex $argv 0]} message]} {
        puts stderr "gatefeed: $message"
        exit 1
    }
}

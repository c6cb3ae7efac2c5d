# Kit cell extracted with resistance
#
# signoff extract gives the kit's cells capacitance only. This runs the
# resistance extraction that signoff runs on the drawn cells, on the kit's
# own .mag view, because Magic crashes on the flattened GDS of a kit cell.
# Usage: KIT_CELL=sky130_fd_sc_hd__clkbuf_16 magic -dnull -noconsole \
#        -rcfile sky130A.magicrc layout/kit_rc.tcl

namespace eval kit_rc {
    variable library sky130_fd_sc_hd
    variable out [file normalize build/kit]
}

# Give the port list of a subcircuit in a SPICE file
proc kit_rc::ports {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text [regsub -all {\n\+} $text " "]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$path has no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Extract one kit cell into build/kit/CELL.spice
proc kit_rc::write {cell} {
    variable library
    variable out
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref $library]
    set view [file join $kit mag $cell.mag]
    if {![file exists $view]} {
        error "no .mag view of $cell at $view"
    }

    # Keep the .ext files out of the source tree
    set scratch [file join $out $cell]
    file mkdir $scratch
    cd $scratch
    drc off
    load $view
    select top cell

    # the commands of signoff's resistance extraction
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    port makeall
    extract all
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    ext2spice extresist on
    ext2spice -o [file join $out $cell.spice]

    # The benches connect the kit's pins by position.
    set written [kit_rc::ports [file join $out $cell.spice] $cell]
    set expected [kit_rc::ports [file join $kit spice $library.spice] $cell]
    if {$written ne $expected} {
        error "$cell was written with the ports $written, not the kit's $expected"
    }
    puts "writing $cell"
}

if {[catch {kit_rc::write $::env(KIT_CELL)} message]} {
    puts "kit_rc: $message"
}
quit -noprompt

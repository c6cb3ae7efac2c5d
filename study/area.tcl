# Cell area on two terms
namespace eval area {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # A slice is one kit row, and a drawn cell carries half a rail at each edge
    variable pitch 2.72
    variable rails 0.48

    # Largest share by which two figures of one area may differ
    variable tolerance 1e-3
}

source [file join $area::root benches bench.tcl]
source [file join $area::root char lef.tcl]
source [file join $area::root char reader.tcl]

# Count the slices of a drawn cell from its height
proc area::slices {height} {
    variable pitch
    variable rails
    if {![bench::number $height]} {
        error "height '$height' is not a number"
    }
    set count [expr {($height - $rails) / $pitch}]
    set whole [expr {round($count)}]
    if {$whole < 1 || abs($count - $whole) > 1e-6} {
        error "a height of $height um is not a whole number of $pitch um slices with $rails um of rails"
    }
    return $whole
}

# Give a drawn cell's area with its half rails and on the kit's terms
proc area::cell {lef cell} {
    variable pitch
    lassign [lef::size $lef $cell] width height
    set slices [area::slices $height]
    return [dict create width $width height $height slices $slices \
        signoff_um2 [expr {$width * $height}] kit_um2 [expr {$width * $pitch * $slices}]]
}

# Hold signoff's area figure to the LEF's width by height
proc area::same {figure lef_um2 cell} {
    variable tolerance
    if {![bench::number $figure] || $figure <= 0} {
        error "signoff's area of $cell is '$figure', not a positive number"
    }
    if {abs($figure - $lef_um2) > $tolerance * $lef_um2} {
        error "signoff's area of $cell is $figure um2, but its LEF gives [format %.4f $lef_um2] um2"
    }
    return $figure
}

# Cut one cell's group out of a Liberty file, which may be the whole kit's
# Parsing the whole kit library takes about 30 s, so only the group is parsed.
proc area::liberty_group {path cell} {
    if {![file isfile $path]} {
        error "no Liberty file at $path"
    }
    set text [bench::slurp $path]
    set pattern {\mcell\s*\(\s*"?}
    append pattern [regsub -all {\W} $cell {\\&}] {"?\s*\)\s*\{}
    set starts [regexp -all -indices -inline $pattern $text]
    if {[llength $starts] != 1} {
        error "$path holds [llength $starts] cell groups of $cell, not one"
    }
    lassign [lindex $starts 0] start position
    set depth 0
    while {[regexp -start $position -indices {[{}]} $text brace]} {
        set index [lindex $brace 0]
        incr depth [expr {[string index $text $index] eq "\{" ? 1 : -1}]
        if {$depth == 0} {
            return [string range $text $start $index]
        }
        set position [expr {$index + 1}]
    }
    error "$path never closes the cell group of $cell"
}

# Give a kit cell's area from its Liberty file, and with half rails from its LEF
# The Liberty area must equal the LEF's width by height, which is the kit's terms.
proc area::kit_cell {liberty lef cell} {
    variable pitch
    variable rails
    variable tolerance
    set group [area::liberty_group $liberty $cell]
    set tree [reader::parse $liberty "library (cut) \{\n$group\n\}"]
    set area [reader::cell_attribute $tree $cell area]
    if {![bench::number $area] || $area <= 0} {
        error "the Liberty area of $cell is '$area', not a positive number"
    }

    lassign [lef::size $lef $cell] width height
    set slices [expr {round($height / $pitch)}]
    if {$slices < 1 || abs($height - $slices * $pitch) > 1e-6} {
        error "$cell is $height um tall in $lef, not a whole number of $pitch um rows"
    }
    if {abs($area - $width * $height) > $tolerance * $area} {
        error "the Liberty area of $cell is $area um2, but its LEF gives $width by $height um"
    }
    return [dict create width $width height $height slices $slices \
        signoff_um2 [expr {$width * ($slices * $pitch + $rails)}] kit_um2 $area]
}

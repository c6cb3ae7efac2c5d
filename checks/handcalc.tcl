# Hand calculation of a net's load

namespace eval handcalc {
    # Oxide permittivity
    variable eps0 8.8541878128e-12
    variable epsrox 3.9

    # Kit cards, toxe in m and overlaps in F/m
    variable cards [dict create]
    # every nshort_model bin of nfet_01v8 in combined/continuous/models_fet.spice, tt
    dict set cards sky130_fd_pr__nfet_01v8 {toxe 4.148e-9 cgso 2.449068e-10 cgdo 2.449068e-10}
    # every pshort_model bin of pfet_01v8 in combined/continuous/models_fet.spice, tt
    dict set cards sky130_fd_pr__pfet_01v8 {toxe 4.23e-9 cgso 5.248925e-11 cgdo 5.248925e-11}
    # every phighvt_model bin of pfet_01v8_hvt in combined/continuous/models_fet.spice, tt
    dict set cards sky130_fd_pr__pfet_01v8_hvt {toxe 4.23e-9 cgso 5.93202e-11 cgdo 5.93202e-11}

    # Accepted ratio of measured to hand
    variable band {0.7 1.3}

    # SPICE scale factors
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# Convert a SPICE value with an optional scale factor and farad unit
proc handcalc::spice_value {text} {
    variable scales
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # Read a lone F as femto, as ngspice does, so 1e-15F is 1e-30 F.
    if {![regexp -nocase "^($number)(meg|\[tgkmunpfa\])?f?\$" $text -> mantissa scale]} {
        error "not a number"
    }
    if {$scale eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $scale]]}]
}

# Join continuation lines, keeping the first line number of each
proc handcalc::logical_lines {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read netlist $path: $channel"
    }
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path:$number: continuation with nothing to continue: $line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Read the first .subckt of an extracted netlist
proc handcalc::read_netlist {path} {
    set netlist [dict create path $path name "" ports {} devices {} capacitors {}]
    set inside 0
    set ended 0
    foreach entry [logical_lines $path] {
        lassign $entry number line
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set where "$path:$number"
        set first [string tolower [string index $line 0]]
        set keyword [string tolower [lindex $words 0]]

        # Find the subcircuit
        if {!$inside} {
            if {$keyword eq ".subckt"} {
                if {[llength $words] < 2} {
                    error "$where: .subckt without a name: $line"
                }
                set inside 1
                dict set netlist name [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
                dict set netlist ports $ports
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set ended 1
            break
        }

        # Read a transistor
        if {$first eq "x" || $first eq "m"} {
            set nodes {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            if {[llength $nodes] < 5} {
                error "$where: device needs drain, gate, source, body and model: $line"
            }
            foreach key {w l} {
                if {![dict exists $params $key]} {
                    error "$where: device has no $key=: $line"
                }
            }
            set multiplier [expr {[dict exists $params m] ? [dict get $params m] : 1}]
            foreach value [list [dict get $params w] [dict get $params l] $multiplier] {
                if {![string is double -strict $value] || $value <= 0} {
                    error "$where: device w, l and m must be positive numbers in microns: $line"
                }
            }
            lassign $nodes drain gate source body
            dict lappend netlist devices [dict create \
                name [lindex $words 0] line $number text $line \
                drain $drain gate $gate source $source body $body \
                model [lindex $nodes end] \
                w [dict get $params w] l [dict get $params l] m $multiplier]
            continue
        }

        # Read a capacitor in fF
        if {$first eq "c"} {
            if {[llength $words] < 4} {
                error "$where: capacitor needs two nodes and a value: $line"
            }
            if {[catch {spice_value [lindex $words 3]} farads]} {
                error "$where: capacitor value is not a number: $line"
            }
            dict lappend netlist capacitors [dict create \
                name [lindex $words 0] line $number text $line \
                a [lindex $words 1] b [lindex $words 2] fF [expr {$farads * 1e15}]]
        }
    }

    if {!$inside} {
        error "no .subckt in $path"
    }
    if {!$ended} {
        error "no .ends for [dict get $netlist name] in $path"
    }
    return $netlist
}

# List the pieces of a net, the net itself and every NET__* node
proc handcalc::pieces {netlist net} {
    set nodes [dict get $netlist ports]
    foreach device [dict get $netlist devices] {
        foreach key {drain gate source body} {
            lappend nodes [dict get $device $key]
        }
    }
    foreach capacitor [dict get $netlist capacitors] {
        lappend nodes [dict get $capacitor a] [dict get $capacitor b]
    }

    set found {}
    foreach node [lsort -unique $nodes] {
        if {$node eq $net || [string first ${net}__ $node] == 0} {
            lappend found $node
        }
    }
    return $found
}

# Gate capacitance in fF of one switching receiver device
proc handcalc::gate_fF {model w l {m 1}} {
    variable cards
    variable eps0
    variable epsrox
    if {![dict exists $cards $model]} {
        error "no card for model $model"
    }
    set card [dict get $cards $model]

    # Convert F/m2 to fF/um2 and F/m to fF/um
    set cox [expr {$epsrox * $eps0 / [dict get $card toxe] * 1e3}]
    set source_overlap [expr {[dict get $card cgso] * 1e9}]
    set drain_overlap [expr {[dict get $card cgdo] * 1e9}]

    # Count the drain overlap twice, because the drain swings the other way
    return [expr {$m * ($w * $l * $cox + $w * ($source_overlap + 2 * $drain_overlap))}]
}

# Sum the gate and wiring capacitance on a net
proc handcalc::net_load {netlist net} {
    set pieces [pieces $netlist $net]
    if {![llength $pieces]} {
        error "unknown net $net in [dict get $netlist path]"
    }
    set on_net [dict create]
    foreach piece $pieces {
        dict set on_net $piece 1
    }

    # Add the gates
    set gate 0.0
    set gates 0
    foreach device [dict get $netlist devices] {
        if {![dict exists $on_net [dict get $device gate]]} {
            continue
        }
        set size {}
        foreach key {model w l m} {
            lappend size [dict get $device $key]
        }
        if {[catch {gate_fF {*}$size} capacitance]} {
            set where [dict get $netlist path]:[dict get $device line]
            error "$where: $capacitance: [dict get $device text]"
        }
        set gate [expr {$gate + $capacitance}]
        incr gates
    }
    if {!$gates} {
        error "no gate on net $net in [dict get $netlist path]"
    }

    set wiring [wiring_fF $netlist $net]
    return [dict create gate_fF $gate wiring_fF $wiring total_fF [expr {$gate + $wiring}]]
}

# Sum the wiring capacitance that leaves a net, in fF
proc handcalc::wiring_fF {netlist net} {
    set pieces [pieces $netlist $net]
    if {![llength $pieces]} {
        error "unknown net $net in [dict get $netlist path]"
    }
    set on_net [dict create]
    foreach piece $pieces {
        dict set on_net $piece 1
    }
    set wiring 0.0
    foreach capacitor [dict get $netlist capacitors] {
        if {[dict exists $on_net [dict get $capacitor a]] != [dict exists $on_net [dict get $capacitor b]]} {
            set wiring [expr {$wiring + [dict get $capacitor fF]}]
        }
    }
    return $wiring
}

# Check a measured load against the hand figure
proc handcalc::compare {measured hand} {
    variable band
    foreach {name value} [list measured $measured hand $hand] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "$name load must be a positive number, not \"$value\""
        }
    }
    set ratio [expr {double($measured) / $hand}]
    lassign $band low high
    if {$ratio < $low || $ratio > $high} {
        error [format "measured %g fF over hand %g fF is %.3f, outside %g to %g" \
            $measured $hand $ratio $low $high]
    }
    return $ratio
}

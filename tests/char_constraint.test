# Constraint search tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set project [file dirname $here]
source [file join $project benches bench.tcl]
foreach file {corners header deck measure constraint} {
    source [file join $project char $file.tcl]
}

# Compare nested lists, numbers to an absolute 1e-9 and words exactly
proc approx_tree {expected actual} {
    if {[string is double -strict $expected]} {
        return [expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-9}]
    }
    if {[catch {llength $actual} length] || $length != [llength $expected]} {
        return 0
    }
    if {$length == 1} {
        set inner [lindex $expected 0]
        if {$inner eq $expected} {
            return [expr {$expected eq $actual}]
        }
        return [approx_tree $inner [lindex $actual 0]]
    }
    foreach want $expected got $actual {
        if {![approx_tree $want $got]} {
            return 0
        }
    }
    return 1
}
customMatch approx_tree approx_tree

set pins {clock CLK enable GATE output GCLK}
set ports {CLK GATE GCLK VDD VSS}

puts "char constraint: reading cases in $cases"

# Judge one level by signoff's rule at 1.8 V
test holds-high-inside {a high level ending just over 70 % of the swing holds} -body {
    constraint::holds 1 1.2601 1.8 1.8
} -result 1

test holds-high-at-limit {a high level ending at exactly 70 % does not} -body {
    constraint::holds 1 1.26 1.8 1.8
} -result 0

test holds-low-inside {a low level ending just under 30 % of the swing holds} -body {
    constraint::holds 0 0.5399 0.6 1.8
} -result 1

test holds-low-at-limit {a low level ending at exactly 30 % does not} -body {
    constraint::holds 0 0.54 0.6 1.8
} -result 0

test holds-peak-short {a low level whose peak stays just under half the swing holds} -body {
    constraint::holds 0 0.0 0.8999 1.8
} -result 1

test holds-peak-at-half {a low level whose peak reaches half the swing does not} -body {
    constraint::holds 0 0.0 0.9 1.8
} -result 0

test holds-high-peak {a high level is not held to any peak} -body {
    constraint::holds 1 1.8 1.8 1.8
} -result 1

# Name trial outcomes
test verdict-rise {a rising GATE stores 1 or keeps 0, and a glitch past half is neither} -body {
    list [constraint::verdict rise 1.8 1.8 1.8] [constraint::verdict rise 0.0 0.1 1.8] [constraint::verdict rise 0.0 1.0 1.8]
} -result {new old neither}

test verdict-fall {a falling GATE stores 0 or keeps 1, and a level between is neither} -body {
    list [constraint::verdict fall 0.0 0.1 1.8] [constraint::verdict fall 1.8 1.8 1.8] [constraint::verdict fall 1.0 1.8 1.8]
} -result {new old neither}

test verdict-bad-edge {an edge that is neither rise nor fall fails} -body {
    constraint::verdict both 1.8 1.8 1.8
} -returnCodes error -result {GATE edge 'both' is neither rise nor fall}

# Order the grid
test order-grid {a 2 x 3 grid: the first row from the left, the second from above and the parallelogram} -body {
    constraint::order 2 3
} -result {{0 0 -1 -1 -1} {0 1 0 -1 -1} {0 2 1 -1 -1} {1 0 -1 0 -1} {1 1 3 1 0} {1 2 4 2 1}}

test order-one {one point has no seed} -body {
    constraint::order 1 1
} -result {{0 0 -1 -1 -1}}

# Take search settings
test settings-override {an override replaces one setting and keeps the rest} -body {
    constraint::settings {widenings 2}
} -result {resolution 0.3 half 10 wide 200 widenings 2 most 80 window 1000 lead 50}

test settings-unknown {an unknown setting fails} -body {
    constraint::settings {nokit 1}
} -returnCodes error -result {unknown search setting 'nokit'}

test settings-word {a setting that is a word fails} -body {
    constraint::settings {half wide}
} -returnCodes error -result {search setting half 'wide' is not a number of at least 0}

test settings-negative {a negative setting fails} -body {
    constraint::settings {half -10}
} -returnCodes error -result {search setting half '-10' is not a number of at least 0}

# Find one point's boundaries
set sharp {{-5 new} {10 old} {2.5 new} {6.25 old} {4.375 new} {5.3125 old} {4.84375 old} {4.609375 new}}

test boundaries-forward {the latest new value and the earliest old one} -body {
    constraint::boundaries $sharp 0.3 here
} -result {4.609375 4.84375}

test boundaries-backward {the same trials in the other order} -body {
    constraint::boundaries [lreverse $sharp] 0.3 here
} -result {4.609375 4.84375}

test boundaries-neither {a trial that does neither lies between the two boundaries} -body {
    constraint::boundaries {{-10 new} {-6.7 new} {-6.5 neither} {-6.2 neither} {-6 old} {10 old}} 0.3 here
} -result {-6.7 -6}

test boundaries-at-resolution {boundaries bracketed to exactly 0.3 ps pass} -body {
    constraint::boundaries {{1.0 new} {1.3 old}} 0.3 here
} -result {1.0 1.3}

test boundaries-wide-new {a new boundary bracketed to just over 0.3 ps fails} -body {
    constraint::boundaries {{1.0 new} {1.301 neither} {1.5 old}} 0.3 here
} -returnCodes error -result {here: the new boundary lies between 1.0 and 1.301 ps, wider than 0.3 ps}

test boundaries-wide-old {an old boundary bracketed to just over 0.3 ps fails} -body {
    constraint::boundaries {{1.0 new} {1.1 neither} {1.401 old}} 0.3 here
} -returnCodes error -result {here: the old boundary lies between 1.1 and 1.401 ps, wider than 0.3 ps}

test boundaries-no-new {trials that never store the new value fail} -body {
    constraint::boundaries {{1.0 old} {2.0 old}} 0.3 here
} -returnCodes error -result {here: no trial stored the new value}

test boundaries-no-old {trials that never keep the old value fail} -body {
    constraint::boundaries {{1.0 new} {2.0 neither}} 0.3 here
} -returnCodes error -result {here: no trial kept the old value}

test boundaries-all-new {trials that store the new value at both ends fail} -body {
    constraint::boundaries {{1.0 new} {2.0 new}} 0.3 here
} -returnCodes error -result {here: no trial kept the old value}

test boundaries-not-monotonic {a new value stored after a trial that lost it fails} -body {
    constraint::boundaries {{1.0 new} {1.2 old} {1.5 new} {1.7 old}} 0.3 here
} -returnCodes error -result {here: the new value is stored at 1.5 ps but not at 1.2 ps, so the outcome is not monotonic}

# Read search logs
set rise_log [file join $cases char_search_rise.out]
set fall_log [file join $cases char_search_fall.out]

test read-rise {the rising search on the latch: signed setup and hold in ns and the mean charge} -body {
    constraint::read $rise_log rise 1.8 1 2 2
} -match approx_tree -result {setup {{-0.010353 0.093679}} hold {{0.010548 -0.093521}} capacitance 0.004720075 trials 26}

test read-fall {the falling search holds a band where neither value is kept} -body {
    constraint::read $fall_log fall 1.8 1 2 2
} -match approx_tree -result {setup {{0.00664 0.097371}} hold {{-0.006055 -0.096245}} capacitance 0.00471612 trials 35}

test read-truncated {a log that stops in the middle of the search fails} -body {
    constraint::read [file join $cases char_search_truncated.out] rise 1.8 1 2 2
} -returnCodes error -match glob -result {*char_search_truncated.out ends before the rise search is done}

test read-garbled {a trial whose peak is nan fails} -body {
    constraint::read [file join $cases char_search_garbled.out] rise 1.8 1 2 2
} -returnCodes error -match glob -result {the peak on *char_search_garbled.out:107 is 'nan', which is not a finite number}

test read-verdict {a verdict that the levels do not bear out fails} -body {
    constraint::read [file join $cases char_search_verdict.out] rise 1.8 1 2 2
} -returnCodes error -match glob -result {*char_search_verdict.out:117: the search says new where an output ending at 5.14795E-07 V with a peak of 0.00359125 V is old}

test read-result {a result that the trials do not give fails} -body {
    constraint::read [file join $cases char_search_result.out] rise 1.8 1 2 2
} -returnCodes error -match glob -result {*char_search_result.out:148: the result 10.157 and 10.548 ps does not follow from the trials, which give 10.353 and 10.548 ps}

test read-other-edge {a rising log read as a falling search fails} -body {
    constraint::read $rise_log fall 1.8 1 2 2
} -returnCodes error -match glob -result {*char_search_rise.out:*: 'charge rise 0 4.71563E-15' does not belong to the fall search}

test read-charges {a log with fewer charge figures than slews fails} -body {
    constraint::read $rise_log rise 1.8 1 2 3
} -returnCodes error -match glob -result {*char_search_rise.out holds 2 charge figures of the rise search, not 3}

test read-larger-grid {a grid with a row that the log never reached fails} -body {
    constraint::read $rise_log rise 1.8 2 2 2
} -returnCodes error -match glob -result {*char_search_rise.out has no result for the rise search at point 1 0}

test read-smaller-grid {trials outside the grid fail} -body {
    constraint::read $rise_log rise 1.8 1 1 2
} -returnCodes error -match glob -result {*char_search_rise.out holds trials of the rise search at point 0 1, outside the 1 by 1 grid}

test read-missing {a log that does not exist fails} -body {
    constraint::read [file join $cases char_no_such_search.out] rise 1.8 1 2 2
} -returnCodes error -match glob -result {no search log at *char_no_such_search.out}

# Write search decks
test deck-points {a 3 x 3 deck sets every point's ramps and seeds} -setup {
    set folder [makeDirectory constraint_deck]
} -body {
    constraint::deck $folder cell tt $ports $pins rise 1.8 {0.01 0.12 0.5} {0.01 0.12 0.5} 0.02 0.005 header.spice netlist.spice
    set lines [split [bench::slurp [file join $folder deck.spice]] \n]
    list [lsearch -all -inline -regexp $lines {^let (lefts|aboves|corners)\[4\]}] \
        [lsearch -all -inline -regexp $lines {^let ramps_(clk|gate)\[5\]}] [llength [lsearch -all $lines {let rows\[*}]]
} -cleanup {
    removeDirectory constraint_deck
} -result {{{let lefts[4] = 3} {let aboves[4] = 1} {let corners[4] = 0}} {{let ramps_clk[5] = 200} {let ramps_gate[5] = 833.333}} 9}

test deck-sources {CLK rises once, GATE falls from vdd in a falling search, and the load is the light one} -setup {
    set folder [makeDirectory constraint_deck]
} -body {
    constraint::deck $folder cell tt $ports $pins fall 1.8 {0.01} {0.01} 0.02 0.005 header.spice netlist.spice
    lsearch -all -inline -regexp [split [bench::slurp [file join $folder deck.spice]] \n] {^(Vclk|Vgate|Cload|Xdut) }
} -cleanup {
    removeDirectory constraint_deck
} -result {{Vclk clk 0 pwl(0 0 {(tclk - rclk / 2) * 1e-12} 0 {(tclk + rclk / 2) * 1e-12} {vdd})} {Vgate gate 0 pwl(0 {vdd} {(tgate - rgate / 2) * 1e-12} {vdd} {(tgate + rgate / 2) * 1e-12} 0)} {Xdut clk gate gclk vdd 0 cell} {Cload gclk 0 0.02p}}

test deck-no-comparison-signs {the control block compares with words, because nutmeg takes > and < as redirections} -setup {
    set folder [makeDirectory constraint_deck]
} -body {
    constraint::deck $folder cell tt $ports $pins rise 1.8 {0.01 0.12} {0.01 0.12} 0.02 0.005 header.spice netlist.spice
    set lines [split [bench::slurp [file join $folder deck.spice]] \n]
    set control [lrange $lines [lsearch -exact $lines .control] end]
    lsearch -all -inline -regexp [lmap line $control {regsub -all {"[^"]*"} $line ""}] {[<>]}
} -cleanup {
    removeDirectory constraint_deck
} -result {}

# Run the search and a brute-force sweep on the small latch
set latch [file join $cases char_latch.spice]
set folder [makeDirectory constraint_run]
set header [file join $folder header.spice]
set channel [open $header w]
puts -nonewline $channel [header::text [corners::find [file join $project signoff spine.limits.toml] tt] [header::pdk_root]]
close $channel
set latch_ports {CLK GATE GCLK VDD VSS}
set gate_slews {0.01 0.5}

# Run one deck in ngspice, refusing any line that fails a session
proc run_deck {deck} {
    set log [file join [file dirname $deck] deck.out]
    exec ngspice -b $deck > $log 2>@1
    foreach line [split [bench::slurp $log] \n] {
        if {[bench::fails $line]} {
            error "ngspice reported '[string trim $line]'"
        }
    }
    return $log
}

# Search one edge on the latch once, and give its log and tables
proc search {edge} {
    global searched
    if {![info exists searched($edge)]} {
        set run [file join $::folder search_$edge]
        file mkdir $run
        constraint::deck $run char_latch tt $::latch_ports $::pins $edge 1.8 {0.01} $::gate_slews 0.02 0.005 $::header $::latch
        puts "char constraint: searching the latch's GATE $edge"
        set log [run_deck [file join $run deck.spice]]
        set searched($edge) [list $log [constraint::read $log $edge 1.8 1 2 2]]
    }
    return $searched($edge)
}

# Sweep one edge at 1 ps steps from 8 ps before the search's new boundary to 8 ps after its old one
proc sweep {edge} {
    lassign [search $edge] log found
    set run [file join $::folder sweep_$edge]
    file mkdir $run
    set settings [constraint::settings {}]
    set lines [constraint::circuit "latch sweep" $::header $::latch char_latch $::latch_ports $::pins $edge 0.02]
    lappend lines ".control" "set num_threads=1" "save v(gclk) i(vgate)" "let trials = 0"
    foreach j {0 1} slew $::gate_slews {
        set new [expr {-1000.0 * [lindex [dict get $found setup] 0 $j]}]
        set old [expr {1000.0 * [lindex [dict get $found hold] 0 $j]}]
        lappend lines "let row = 0" "let column = $j" \
            "let ramp_clk = [constraint::ramp 0.01]" "let ramp_gate = [constraint::ramp $slew]" \
            "let gap = [expr {floor($new) - 8}]" "while gap le [expr {ceil($old) + 8}]" \
            {*}[constraint::trial $edge 1.8 0.005 $::pins $settings] "let gap = gap + 1" "end"
    }
    deck::write $run $lines
    puts "char constraint: sweeping the latch's GATE $edge"
    constraint::trials [run_deck [file join $run deck.spice]] $edge 1.8
}

# Give the sweep's boundaries at one point, refusing outcomes out of order
proc swept {trials} {
    set new {}
    set old {}
    set last new
    foreach trial [lsort -real -index 0 $trials] {
        lassign $trial gap verdict
        if {[dict get {new 0 neither 1 old 2} $verdict] < [dict get {new 0 neither 1 old 2} $last]} {
            error "the sweep gives $verdict at $gap ps after $last"
        }
        set last $verdict
        if {$verdict eq "new"} {
            set new $gap
        }
        if {$verdict eq "old" && $old eq ""} {
            set old $gap
        }
    }
    list $new $old
}

# Compare the search with the sweep to within the resolution and one step
proc agrees {edge} {
    lassign [search $edge] log found
    set swept [sweep $edge]
    set wrong {}
    foreach j {0 1} {
        set new [expr {-1000.0 * [lindex [dict get $found setup] 0 $j]}]
        set old [expr {1000.0 * [lindex [dict get $found hold] 0 $j]}]
        lassign [swept [dict get $swept "0 $j"]] swept_new swept_old
        if {$swept_new eq "" || $swept_old eq "" || abs($new - $swept_new) > 1.3 || abs($old - $swept_old) > 1.3} {
            lappend wrong [list $j $new $swept_new $old $swept_old]
        }
    }
    return $wrong
}

test search-rise-sweep {a rising GATE's boundaries agree with a 1 ps sweep at both GATE slews} -body {
    agrees rise
} -result {}

test search-fall-sweep {a falling GATE's boundaries agree with a 1 ps sweep at both GATE slews} -body {
    agrees fall
} -result {}

test search-widens {the 0.5 ns point starts from the 10 ps point's boundary, far off, and widens its bracket} -body {
    lassign [search rise] log
    set widened [regexp -all -line {^widen rise 0 1 low } [bench::slurp $log]]
    expr {$widened >= 2}
} -result 1

test search-no-boundary {a bracket above the boundary that may widen once fails with a message} -setup {
    set run [file join $folder search_none]
    file mkdir $run
} -body {
    constraint::deck $run char_latch tt $latch_ports $pins rise 1.8 {0.01} {0.01} 0.02 0.005 $header $latch {first {150 170} widenings 1}
    run_deck [file join $run deck.spice]
} -returnCodes error -result {ngspice reported 'error: GATE rise at CLK slew 0.01 ns and GATE slew 0.01 ns stores the new value nowhere down to 130 ps after 1 widening'}

removeDirectory constraint_run
cleanupTests

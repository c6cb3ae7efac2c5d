# Driver sizing by the path method

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
source [file join [file dirname [file normalize [info script]]] script.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
set cases [file join $here cases]
source [file join $project study sizing.tcl]

set current {cin_fF 8.1677 load_fF 521.849 c_unit_fF 2.5331}
set skew_current [dict merge $current {
    tau_rise_ps 25.0870 intercept_rise_ps 11.2583 tau_fall_ps 22.0695 intercept_fall_ps 13.2805
    kit_rise_ps 479.091 kit_fall_ps 375.326
}]
puts "sizing tests: the path method against a hand calculation at cin [dict get $current cin_fF] fF,\
load [dict get $current load_fF] fF and c_unit [dict get $current c_unit_fF] fF"
puts "sizing tests: skewed stages against hand calculations and a brute-force search, on a grid of [llength $sizing::factors] factors a stage\
and on smaller grids"

# Keep the full grid of skew factors
set grid $sizing::factors

# Search three factors a stage, 81 combinations of four
proc small_grid {} {
    set sizing::factors {0.6 1.0 1.4}
}

proc full_grid {} {
    set sizing::factors $::grid
}

# Compare numbers to 5e-5, half the last place that sizes.tcl prints
proc places {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 5e-5} {
            return 0
        }
    }
    return 1
}
customMatch places places

# Compare numbers to 1e-3, the places of a hand calculation
proc thousandths {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-3} {
            return 0
        }
    }
    return 1
}
customMatch thousandths thousandths

# Size a chain again, back from the load
# Each stage is worked back from the load on its own, stage 1 is rounded
# down and the others to the nearest pair.
proc hand_sizes {inputs count} {
    dict with inputs {}
    set effort [expr {($load_fF / $cin_fF) ** (1.0 / $count)}]
    set real {}
    set pairs {}
    for {set stage 1} {$stage <= $count} {incr stage} {
        set size [expr {$load_fF / $effort ** ($count - $stage + 1) / $c_unit_fF}]
        lappend real $size
        lappend pairs [expr {$stage == 1 ? int($size) : int($size + 0.5)}]
    }
    return [dict create h $effort real $real pairs $pairs]
}

# List where a sized chain parts from the hand one
proc hand_differences {sized hand} {
    set found {}
    if {abs([dict get $sized h] - [dict get $hand h]) > 1e-9 * [dict get $hand h]} {
        lappend found "h [dict get $sized h], worked back [dict get $hand h]"
    }
    if {[llength [dict get $sized real]] != [llength [dict get $hand real]]} {
        lappend found "[llength [dict get $sized real]] stages, worked back [llength [dict get $hand real]]"
    }
    set stage 0
    foreach got [dict get $sized real] want [dict get $hand real] {
        incr stage
        if {$got eq "" || $want eq "" || abs($got - $want) > 1e-9 * $want} {
            lappend found "stage $stage real $got, worked back $want"
        }
    }
    if {[dict get $sized pairs] ne [dict get $hand pairs]} {
        lappend found "pairs [dict get $sized pairs], worked back [dict get $hand pairs]"
    }
    return $found
}

# Give the pairs of every driver
proc all_pairs {drivers} {
    dict map {name sized} $drivers {dict get $sized pairs}
}

# Write a file
proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Lay out a fake sign-off run with the current figures
# Changes replace figures by BENCH.NAME, and a figure changed to {} is left
# out of its log. The edge figures beside the sized ones differ from them, so
# that reading the wrong one shows.
proc fake_run {{changes {}} {report {{"version": "1.6c", "name": "spine", "verdict": "OPEN"}}}} {
    set top [makeDirectory sizing_run]
    set figures [dict merge {
        column.load_rise_fF 530.1 column.load_fF 521.849 column.load_fall_fF 512.3
        column.cin_kit_rise_fF 8.4 column.cin_kit_fF 8.1677 column.cin_kit_fall_fF 7.9
        column.H 63.89 fanout.unit_cin_fF 3.2 fanout.c_unit_fF 2.5331 fanout.unit_tau_ps 30.0
        fanout.slice_tau_ps 23.04 fanout.unit_tau_rise_ps 31.2 fanout.unit_intercept_rise_ps 40.1
        fanout.slice_tau_rise_ps 25.0870 fanout.slice_intercept_rise_ps 11.2583
        fanout.slice_tau_fall_ps 22.0695 fanout.slice_intercept_fall_ps 13.2805
        spine.clkbuf_16_upstream_rise_row63_ps 392.0 spine.clkbuf_16_rc_ramp_rise_row63_ps 450.2
        spine.clkbuf_16_rc_upstream_rise_row63_ps 479.091 spine.clkbuf_16_rc_upstream_fall_row63_ps 375.326
        spine.clkbuf_16_upstream_fall_row63_ps 334.0
    } $changes]
    dict for {figure value} $figures {
        lassign [split $figure .] bench name
        set log [file join $top spec $bench tt command.log]
        file mkdir [file dirname $log]
        set channel [open $log a]
        if {$value ne ""} {
            puts $channel "$name = $value"
        }
        close $channel
    }
    if {$report ne ""} {
        write_text [file join $top report.json] $report
    }
    return $top
}

# Read a committed sizes file's figures and source line
# The skew figures are read when the file has them.
proc committed_figures {path} {
    set interpreter [interp create -safe]
    $interpreter eval [bench::slurp $path]
    set figures [dict create]
    foreach key {cin_fF load_fF c_unit_fF tau_rise_ps intercept_rise_ps tau_fall_ps intercept_fall_ps kit_rise_ps kit_fall_ps} {
        if {[$interpreter eval [list info exists sizes::$key]]} {
            dict set figures $key [$interpreter eval [list set sizes::$key]]
        }
    }
    interp delete $interpreter
    if {![regexp -line {^# Generated by study/sizing\.tcl from (.*) \(make sizes\)\.$} [bench::slurp $path] -> source]} {
        error "$path has no source line"
    }
    return [list $figures $source]
}

# Give the text that a sizes file's own figures and skew factors write
proc own_text {path} {
    lassign [committed_figures $path] figures source
    set skewed [sizing::read_skewed $path]
    if {[dict size $skewed]} {
        set skewed [sizing::skewed $figures $skewed]
    }
    sizing::text $figures [sizing::drivers $figures] $source $skewed
}

# Make a candidate for the choice
proc candidate {name ratio duty limit} {
    dict create name $name ratio $ratio duty_pct $duty limit_pct $limit
}

# Give the name of the chosen candidate
proc chosen {args} {
    dict get [sizing::skew_choose $args] name
}

# Search the current grid by brute force
# Every combination is tried in grid order, stage 1 slowest, and the rule is
# applied in the open: within the duty limit, least ratio, the earlier on a tie.
proc hand_search {inputs} {
    set best {}
    set unfit 0
    set tried 0
    foreach first $sizing::factors {
        foreach second $sizing::factors {
            foreach third $sizing::factors {
                foreach fourth $sizing::factors {
                    incr tried
                    set factors [list $first $second $third $fourth]
                    if {[catch {sizing::skew_candidate $inputs $factors} found] || ![sizing::skew_fits $found]} {
                        incr unfit
                        continue
                    }
                    if {[dict get $found duty_pct] > [dict get $found limit_pct]} {
                        continue
                    }
                    if {$best eq "" || [dict get $found ratio] < [dict get $best ratio]} {
                        set best $found
                    }
                }
            }
        }
    }
    return [list [dict get $best factors] [dict get $best ratio] $unfit $tried]
}

# Give kit arrivals about the current mean whose own duty is duty
proc kit_at {inputs duty} {
    set mean [expr {([dict get $inputs kit_rise_ps] + [dict get $inputs kit_fall_ps]) / 2.0}]
    dict merge $inputs [dict create kit_rise_ps [expr {$mean * (1 + $duty / 200.0)}] \
        kit_fall_ps [expr {$mean * (1 - $duty / 200.0)}]]
}

# Size the current figures
test sizing-effort {each rival's stage effort is H to the power 1/N} -body {
    lmap name {spine_inv1 spine_chain2 spine_chain3 spine_chain4} {
        dict get [sizing::drivers $current] $name h
    }
} -match places -result {63.8918 7.9932 3.9977 2.8272}

test sizing-chain4-real {chain4's real sizes run from the input to the load} -body {
    dict get [sizing::drivers $current] spine_chain4 real
} -match places -result {3.2244 9.1161 25.7733 72.8671}

test sizing-chain4-pairs {chain4 is drawn as 3, 9, 26 and 73 pairs} -body {
    dict get [sizing::drivers $current] spine_chain4 pairs
} -result {3 9 26 73}

test sizing-chain4-error {chain4's rounding errors are the drawn sizes less the real ones} -body {
    dict get [sizing::drivers $current] spine_chain4 error
} -match places -result {-0.2244 -0.1161 0.2267 0.1329}

test sizing-all-pairs {every driver's pairs at the current figures} -body {
    all_pairs [sizing::drivers $current]
} -result {spine_inv1 3 spine_chain2 {3 26} spine_chain3 {3 13 52} spine_chain4 {3 9 26 73} spine_inv_large 26}

test sizing-rounding {stage 1 rounds down and every later stage to the nearest pair} -body {
    dict map {name sized} [sizing::drivers $current] {dict get $sized rounding}
} -result {spine_inv1 down spine_chain2 {down nearest} spine_chain3 {down nearest nearest} spine_chain4 {down nearest nearest nearest} spine_inv_large nearest}

foreach {name count} {spine_inv1 1 spine_chain2 2 spine_chain3 3 spine_chain4 4} {
    test sizing-hand-$name "$name matches the hand calculation to 1e-9" -body {
        hand_differences [dict get [sizing::drivers $current] $name] [hand_sizes $current $count]
    } -result {}
}

test sizing-input-stage {every rival's first stage is cin over c_unit} -body {
    set expected [expr {[dict get $current cin_fF] / [dict get $current c_unit_fF]}]
    lsort -unique [lmap name {spine_inv1 spine_chain2 spine_chain3 spine_chain4} {
        expr {abs([lindex [dict get [sizing::drivers $current] $name real] 0] - $expected) < 1e-12}
    }]
} -result 1

# Check spine_inv_large
test sizing-inv-large {spine_inv_large is chain2's last stage, rounded to the nearest pair} -body {
    set drivers [sizing::drivers $current]
    set chain2 [dict get $drivers spine_chain2]
    set large [dict get $drivers spine_inv_large]
    list [dict get $large N] [expr {[dict get $large real] == [lindex [dict get $chain2 real] end]}] \
        [expr {[dict get $large pairs] == [lindex [dict get $chain2 pairs] end]}] \
        [expr {[dict get $large error] == [lindex [dict get $chain2 error] end]}] \
        [dict get $large rounding] [format %.4f [dict get $large h]]
} -result {1 1 1 1 nearest 7.9932}

test sizing-inv-large-rounds-up {spine_inv_large rounds up at a real size of 9.7 pairs} -body {
    set inputs [dict create cin_fF 3.7 load_fF [expr {9.7 ** 2 / 3.7}] c_unit_fF 1.0]
    set large [dict get [sizing::drivers $inputs] spine_inv_large]
    list [format %.4f [dict get $large real]] [dict get $large pairs]
} -result {9.7000 10}

# Round stage 1 down
test sizing-stage-one-down {stage 1 of 3.7 pairs rounds down where stage 2 of 9.7 rounds up} -body {
    set inputs [dict create cin_fF 3.7 load_fF [expr {9.7 ** 2 / 3.7}] c_unit_fF 1.0]
    set chain2 [sizing::stages $inputs 2]
    list [lmap size [dict get $chain2 real] {format %.4f $size}] [dict get $chain2 pairs]
} -result {{3.7000 9.7000} {3 10}}

test sizing-stage-one-whole {a first stage of exactly 1 pair keeps its pair} -body {
    set inputs {cin_fF 3.0 load_fF 24.0 c_unit_fF 3.0}
    lmap count {1 2 3 4} {lindex [dict get [sizing::stages $inputs $count] pairs] 0}
} -result {1 1 1 1}

test sizing-stage-one-whole-four {a first stage of exactly 4 pairs keeps its 4 pairs} -body {
    set inputs {cin_fF 10.0 load_fF 640.0 c_unit_fF 2.5}
    list [lmap count {1 2 3 4} {lindex [dict get [sizing::stages $inputs $count] pairs] 0}] \
        [dict get [sizing::stages $inputs 3] pairs]
} -result {{4 4 4 4} {4 16 64}}

# Refuse stages of no pairs
test sizing-stage-one-zero {a first stage of 0.79 pairs rounds down to 0 and is refused} -body {
    sizing::stages {cin_fF 2.0 load_fF 500.0 c_unit_fF 2.5331} 3
} -returnCodes error -result {a stage of 0.790 pairs rounds to 0}

test sizing-later-stage-zero {a later stage under half a pair is refused} -body {
    sizing::stages {cin_fF 2.6 load_fF 0.5 c_unit_fF 2.5} 2
} -returnCodes error -result {a stage of 0.456 pairs rounds to 0}

test sizing-drivers-zero {sizing every driver fails when stage 1 rounds to 0} -body {
    sizing::drivers {cin_fF 2.0 load_fF 521.849 c_unit_fF 2.5331}
} -returnCodes error -result {a stage of 0.790 pairs rounds to 0}

# Refuse bad stage counts and rules
foreach count {0 -1 1.5 two {}} {
    test sizing-count-[expr {$count eq "" ? "empty" : $count}] "a stage count of '$count' is refused" -body {
        sizing::stages $current $count
    } -returnCodes error -result "stage count must be a whole number of at least 1, not '$count'"
}

test sizing-round-rule {an unknown rounding rule is refused} -body {
    sizing::round 3.5 up
} -returnCodes error -result {rounding rule must be down or nearest, not 'up'}

test sizing-edge-rule {an unknown rule has no edge} -body {
    sizing::edge 3.5 up
} -returnCodes error -result {rounding rule must be down or nearest, not 'up'}

# Find rounding edges
test sizing-edge-down-below {9.96 pairs rounded down lies below the edge at 10} -body {
    sizing::edge 9.96 down
} -result {10.0 9 10}

test sizing-edge-down-above {10.04 pairs rounded down lies above the edge at 10} -body {
    sizing::edge 10.04 down
} -result {10.0 9 10}

test sizing-edge-nearest-below {9.46 pairs rounded to nearest lies below the edge at 9.5} -body {
    sizing::edge 9.46 nearest
} -result {9.5 9 10}

test sizing-edge-nearest-above {9.54 pairs rounded to nearest lies above the edge at 9.5} -body {
    sizing::edge 9.54 nearest
} -result {9.5 9 10}

test sizing-edge-nearest-whole {10.04 pairs rounded to nearest takes the edge at 10.5} -body {
    sizing::edge 10.04 nearest
} -result {10.5 10 11}

# Size a skewed chain by hand
# cin 6, load 172.8 and c_unit 1 give H = 28.8. With factor 2 a stage's
# input is (n + 2 x 2n) / 3 = 5n/3, so stage 1 has g_r = (5/3) / 2 = 5/6,
# and with factor 0.5 it is 2n/3, so stage 2 has g_f = 2/3. G H is
# 5/9 x 28.8 = 16 and f = 4. Stage 1 is 3 x 6 / 5 = 3.6 nfets and 7.2 pfets,
# drawn 3 and 7 (both down). Stage 2's input is 6 x 4 / (5/6) = 28.8 fF, so
# 43.2 nfets and 21.6 pfets, drawn 43 and 22.
set hand_inputs {
    cin_fF 6.0 load_fF 172.8 c_unit_fF 1.0
    tau_rise_ps 20.0 tau_fall_ps 10.0 intercept_rise_ps 5.0 intercept_fall_ps 8.0
    kit_rise_ps 400.0 kit_fall_ps 200.0
}

test skew-hand-effort {factors 2 and 0.5 size a stage effort of 4} -body {
    dict get [sizing::skew_stages $hand_inputs {2 0.5}] f
} -match thousandths -result 4.0

test skew-hand-real {the hand chain's real fingers are 3.6 and 43.2 nfets, 7.2 and 21.6 pfets} -body {
    set sized [sizing::skew_stages $hand_inputs {2 0.5}]
    concat [dict get $sized real_nfet] [dict get $sized real_pfet]
} -match thousandths -result {3.6 43.2 7.2 21.6}

test skew-hand-drawn {the hand chain is drawn as 3 and 43 nfets, 7 and 22 pfets} -body {
    set sized [sizing::skew_stages $hand_inputs {2 0.5}]
    list [dict get $sized nfet] [dict get $sized pfet] [dict get $sized rounding]
} -result {{3 43} {7 22} {down nearest}}

test skew-hand-errors {the rounding errors are the drawn fingers less the real ones} -body {
    set sized [sizing::skew_stages $hand_inputs {2 0.5}]
    concat [dict get $sized error_nfet] [dict get $sized error_pfet]
} -match thousandths -result {-0.6 -0.2 -0.2 0.4}

# Predict the hand chain on its drawn fingers
# C_in1 = (3 + 2 x 7) / 3 = 17/3 and C_in2 = (43 + 2 x 22) / 3 = 29.
# Falling spine: stage 1 rises, 20 (17/21) (29 / (17/3)) + 5, and stage 2
# falls, 10 (29/43) (172.8/29) + 8, 136.043 ps in all. Rising spine: stage 1
# falls, 10 (17/9) (87/17) + 8, and stage 2 rises, 20 (29/22) (172.8/29) + 5,
# 266.758 ps. The ratio is the larger of 266.758/400 and 136.043/200, 0.6802.
# The duty is 130.714 over a mean of 201.400, 64.903 %, and the kit's own
# 200/300, 66.667 %.
test skew-hand-predict {the hand chain predicts 266.758 ps rising and 136.043 ps falling} -body {
    set predicted [sizing::skew_predict $hand_inputs {3 43} {7 22}]
    lmap key {rise_ps fall_ps ratio duty_pct limit_pct} {dict get $predicted $key}
} -match thousandths -result {266.758 136.043 0.6802 64.903 66.667}

test skew-hand-candidate {a candidate sizes and predicts the same chain} -body {
    set found [sizing::skew_candidate $hand_inputs {2 0.5}]
    list [dict get $found nfet] [dict get $found pfet] [format %.3f [dict get $found rise_ps]] [format %.3f [dict get $found fall_ps]]
} -result {{3 43} {7 22} 266.758 136.043}

# Take the larger of the two ratios
test skew-ratio-rise {the rise ratio is taken when it is the larger} -body {
    set inputs [dict merge $hand_inputs {kit_rise_ps 300.0 kit_fall_ps 250.0}]
    dict get [sizing::skew_predict $inputs {3 43} {7 22}] ratio
} -match thousandths -result 0.8892

test skew-ratio-fall {the fall ratio is taken when it is the larger} -body {
    set inputs [dict merge $hand_inputs {kit_rise_ps 500.0 kit_fall_ps 150.0}]
    dict get [sizing::skew_predict $inputs {3 43} {7 22}] ratio
} -match thousandths -result 0.9070

test skew-ratio-order {swapping the kit's arrivals swaps the ratio taken} -body {
    lmap kit {{400.0 150.0} {150.0 400.0}} {
        lassign $kit rise fall
        format %.4f [dict get [sizing::skew_predict [dict merge $hand_inputs [list kit_rise_ps $rise kit_fall_ps $fall]] {3 43} {7 22}] ratio]
    }
} -result {0.9070 1.7784}

# Size balanced stages as the rivals are sized
foreach count {1 2 3 4} {
    test skew-balanced-$count "factors of 1.0 give the $count-stage rival's pairs in both kinds" -body {
        set sized [sizing::skew_stages $current [lrepeat $count 1.0]]
        set pairs [dict get [sizing::stages $current $count] pairs]
        list [expr {[dict get $sized nfet] eq $pairs}] [expr {[dict get $sized pfet] eq $pairs}] \
            [format %.4f [dict get $sized f]] [dict get $sized nfet]
    } -result [list 1 1 [format %.4f [expr {(521.849 / 8.1677) ** (1.0 / $count)}]] [lindex {3 {3 26} {3 13 52} {3 9 26 73}} $count-1]]
}

test skew-balanced-whole {factors of 1.0 keep a whole first stage of 4 pairs, as the rivals do} -body {
    set inputs {cin_fF 10.0 load_fF 640.0 c_unit_fF 2.5}
    list [dict get [sizing::skew_stages $inputs {1.0 1.0 1.0}] nfet] [dict get [sizing::stages $inputs 3] pairs]
} -result {{4 16 64} {4 16 64}}

test skew-balanced-efforts {a balanced stage has an effort of 1 on both edges} -body {
    set efforts [sizing::efforts 7 7]
    list [dict keys $efforts] [expr {[dict values $efforts] eq {1.0 1.0}}]
} -result {{rise fall} 1}

# Give each stage's output edge
test skew-edge-fall {on the spine's falling edge, stages 1 and 3 rise and stages 2 and 4 fall} -body {
    lmap stage {1 2 3 4} {sizing::stage_edge $stage fall}
} -result {rise fall rise fall}

test skew-edge-rise {on the spine's rising edge, stages 1 and 3 fall and stages 2 and 4 rise} -body {
    lmap stage {1 2 3 4} {sizing::stage_edge $stage rise}
} -result {fall rise fall rise}

test skew-edge-wrong {a spine edge other than rise or fall is refused} -body {
    sizing::stage_edge 1 falling
} -returnCodes error -result {spine edge must be rise or fall, not 'falling'}

# Refuse factors and counts that cannot be sized
foreach factor {0 -0.5 high {}} {
    test skew-factor-[expr {$factor eq "" ? "empty" : $factor}] "a skew factor of '$factor' is refused" -body {
        sizing::skew_stages $current [list 1.0 $factor 1.0 1.0]
    } -returnCodes error -result "skew factor '$factor' is not a positive number"
}

test skew-factor-none {no skew factors are refused} -body {
    sizing::skew_stages $current {}
} -returnCodes error -result {no skew factors to size}

test skew-stage-zero {a first stage under one nfet is refused} -body {
    sizing::skew_stages {cin_fF 2.0 load_fF 500.0 c_unit_fF 2.5331} {2.0 1.0}
} -returnCodes error -result {stage 1 of factors 2.0 1.0 has 0.474 nfets, which round to 0}

foreach {name nfet pfet message} {
    unequal  {3 10} {3}     {2 nfet counts against 1 pfet counts}
    zero     {3 0}  {3 7}   {a stage of '0' fingers cannot be predicted}
    fraction {3 10} {3 2.5} {a stage of '2.5' fingers cannot be predicted}
    none     {}     {}      {0 nfet counts against 0 pfet counts}
} {
    test skew-predict-$name "a prediction of nfet {$nfet} and pfet {$pfet} is refused" -body {
        sizing::skew_predict $skew_current $nfet $pfet
    } -returnCodes error -result $message
}

# Fit the slices
# Stage 1 holds 30 fingers of a kind in one slice, a later stage 90 over three.
foreach {name nfet pfet fits} {
    first-full      {30 10 10 10} {30 10 10 10} 1
    first-nfet-over {31 10 10 10} {30 10 10 10} 0
    first-pfet-over {30 10 10 10} {31 10 10 10} 0
    later-spread    {3 31 10 10}  {3 10 31 10}  1
    later-full      {3 90 10 90}  {3 10 90 90}  1
    later-nfet-over {3 10 10 91}  {3 10 10 90}  0
    later-pfet-over {3 10 10 90}  {3 10 91 10}  0
    later-three     {3 3 3 3}     {3 3 3 3}     1
    later-two       {3 10 2 10}   {3 10 10 10}  0
} {
    test skew-fits-$name "nfet {$nfet} and pfet {$pfet} [expr {$fits ? "fit" : "do not fit"}] the slices" -body {
        sizing::skew_fits [dict create nfet $nfet pfet $pfet]
    } -result $fits
}

# Choose among candidates
test skew-choose-first {the least ratio wins when it comes first} -body {
    chosen [candidate a 0.74 20.0 24.3] [candidate b 0.76 20.0 24.3]
} -result a

test skew-choose-second {the least ratio wins when it comes second} -body {
    chosen [candidate a 0.76 20.0 24.3] [candidate b 0.74 20.0 24.3]
} -result b

test skew-choose-tie {the earlier of two equal ratios wins} -body {
    list [chosen [candidate a 0.75 20.0 24.3] [candidate b 0.75 10.0 24.3]] \
        [chosen [candidate b 0.75 10.0 24.3] [candidate a 0.75 20.0 24.3]]
} -result {a b}

test skew-choose-duty-hair {a duty a hair over its limit is left out} -body {
    chosen [candidate a 0.70 [expr {24.3 + 1e-9}] 24.3] [candidate b 0.80 20.0 24.3]
} -result b

test skew-choose-duty-past {a duty 0.01 % over its limit is left out} -body {
    chosen [candidate a 0.70 24.31 24.3] [candidate b 0.80 20.0 24.3]
} -result b

test skew-choose-duty-at {a duty exactly at its limit is kept} -body {
    chosen [candidate a 0.70 24.3 24.3] [candidate b 0.80 20.0 24.3]
} -result a

test skew-choose-none {no candidate within its limit fails} -body {
    chosen [candidate a 0.70 24.31 24.3] [candidate b 0.80 30.0 24.3]
} -returnCodes error -result {no combination of skew factors keeps its duty within clkbuf_16's}

test skew-choose-empty {no candidates at all fail} -body {
    sizing::skew_choose {}
} -returnCodes error -result {no combination of skew factors keeps its duty within clkbuf_16's}

foreach {name broken key} {
    no-ratio {name a duty_pct 20.0 limit_pct 24.3} ratio
    word-ratio {name a ratio low duty_pct 20.0 limit_pct 24.3} ratio
    no-duty {name a ratio 0.7 limit_pct 24.3} duty_pct
    word-duty {name a ratio 0.7 duty_pct small limit_pct 24.3} duty_pct
    no-limit {name a ratio 0.7 duty_pct 20.0} limit_pct
} {
    test skew-choose-$name "a candidate with [string map {- { }} $name] fails" -body {
        sizing::skew_choose [list [candidate b 0.8 20.0 24.3] $broken]
    } -returnCodes error -result "a candidate has no number for $key"
}

# Search the grid
test skew-search-small {the search of three factors a stage picks what a brute force picks} -setup {
    small_grid
} -body {
    set best [sizing::skew_search $skew_current 4]
    list [expr {[list [dict get $best factors] [dict get $best ratio] [dict get $best unfit] [dict get $best tried]] eq [hand_search $skew_current]}] \
        [dict get $best factors] [dict get $best tried]
} -cleanup {
    full_grid
} -result {1 {1.0 1.0 1.4 0.6} 81}

test skew-search-hand-inputs {the search of the hand inputs picks what a brute force picks} -setup {
    small_grid
} -body {
    set best [sizing::skew_search $hand_inputs 4]
    list [expr {[list [dict get $best factors] [dict get $best ratio] [dict get $best unfit] [dict get $best tried]] eq [hand_search $hand_inputs]}] \
        [dict get $best factors]
} -cleanup {
    full_grid
} -result {1 {1.0 0.6 1.4 0.6}}

test skew-search-limit {a duty limit moved just under the winner's duty changes the winner} -setup {
    small_grid
} -body {
    set duty [dict get [sizing::skew_search $skew_current 4] duty_pct]
    set above [sizing::skew_search [kit_at $skew_current [expr {$duty + 1e-6}]] 4]
    set below [sizing::skew_search [kit_at $skew_current [expr {$duty - 1e-6}]] 4]
    list [dict get $above factors] [expr {[dict get $above duty_pct] == $duty}] \
        [dict get $below factors] [expr {[dict get $below duty_pct] <= [dict get $below limit_pct]}] \
        [expr {[lindex [hand_search [kit_at $skew_current [expr {$duty - 1e-6}]]] 0] eq [dict get $below factors]}]
} -cleanup {
    full_grid
} -result {{1.0 1.0 1.4 0.6} 1 {1.0 0.6 1.4 1.0} 1 1}

test skew-search-unfit {a run on which no combination fits its slices says so} -setup {
    small_grid
} -body {
    sizing::skew_search [dict merge $skew_current {cin_fF 9.96 load_fF 637.44 c_unit_fF 1.0}] 4
} -cleanup {
    full_grid
} -returnCodes error -result {none of the 81 combinations of skew factors fits its slices}

test skew-search-current {the full grid picks factors 0.9, 0.7, 1.2 and 0.6 at the current figures} -body {
    set best [sizing::skew_search $skew_current 4]
    list [dict get $best factors] [dict get $best nfet] [dict get $best pfet] [format %.4f [dict get $best ratio]] \
        [format %.1f [dict get $best duty_pct]] [format %.1f [dict get $best limit_pct]] [dict get $best tried]
} -result {{0.9 0.7 1.2 0.6} {3 10 21 84} {3 7 25 50} 0.7564 23.8 24.3 65536}

# Judge committed factors against the best
# The best has a ratio of 0.75, and the band is 0.5 % either side of it.
foreach {name scale verdict} {
    above-past   1.0051 outside
    above-inside 1.0049 within
    below-past   0.9949 outside
    below-inside 0.9951 within
    same         1.0    within
} {
    test skew-judge-$name "a committed ratio of $scale times the best is $verdict" -body {
        set best [candidate best 0.75 20.0 24.3]
        dict get [sizing::skew_judge [candidate committed [expr {0.75 * $scale}] 20.0 24.3] $best] verdict
    } -result $verdict
}

test skew-judge-margin {the margin is the committed ratio over the best, less 1} -body {
    dict get [sizing::skew_judge [candidate committed 0.7515 20.0 24.3] [candidate best 0.75 20.0 24.3]] margin
} -match places -result 0.002

test skew-judge-duty {committed factors whose duty is past the limit are judged on duty} -body {
    dict get [sizing::skew_judge [candidate committed 0.75 24.31 24.3] [candidate best 0.75 20.0 24.3]] verdict
} -result duty

test skew-judge-duty-at {committed factors whose duty is at the limit stand} -body {
    dict get [sizing::skew_judge [candidate committed 0.75 24.3 24.3] [candidate best 0.75 20.0 24.3]] verdict
} -result within

# Size the skewed drivers
# An empty grid fails any search, so committed factors must be sized as they stand
test skew-skewed-committed {committed factors are sized without a search} -setup {
    set sizing::factors {}
} -body {
    set sized [dict get [sizing::skewed $skew_current {spine_skew4 {factors {0.9 0.7 1.2 0.6}}}] spine_skew4]
    list [dict get $sized nfet] [dict get $sized pfet] [format %.4f [dict get $sized ratio]]
} -cleanup {
    full_grid
} -result {{3 10 21 84} {3 7 25 50} 0.7564}

test skew-skewed-search {a search is made when it is asked for, over committed factors} -setup {
    small_grid
} -body {
    dict get [sizing::skewed $skew_current {spine_skew4 {factors {0.9 0.7 1.2 0.6}}} 1] spine_skew4 factors
} -cleanup {
    full_grid
} -result {1.0 1.0 1.4 0.6}

test skew-skewed-none {a driver with no committed factors is searched} -setup {
    small_grid
} -body {
    dict get [sizing::skewed $skew_current {}] spine_skew4 factors
} -cleanup {
    full_grid
} -result {1.0 1.0 1.4 0.6}

test skew-skewed-count {committed factors of the wrong count are refused} -body {
    sizing::skewed $skew_current {spine_skew4 {factors {0.9 0.7 1.2}}}
} -returnCodes error -result {spine_skew4 has 3 committed skew factors, not 4}

# Read the figures of a run
test inputs-read {the sized figures are read, not their edges} -body {
    dict values [sizing::inputs [fake_run]]
} -cleanup {
    removeDirectory sizing_run
} -match places -result {8.1677 521.849 2.5331}

test inputs-keys {the figures come back in a fixed order} -body {
    dict keys [sizing::inputs [fake_run]]
} -cleanup {
    removeDirectory sizing_run
} -result {cin_fF load_fF c_unit_fF}

test inputs-drivers {a run of the current figures gives the current pairs} -body {
    all_pairs [sizing::drivers [sizing::inputs [fake_run]]]
} -cleanup {
    removeDirectory sizing_run
} -result {spine_inv1 3 spine_chain2 {3 26} spine_chain3 {3 13 52} spine_chain4 {3 9 26 73} spine_inv_large 26}

test inputs-other-corner {a corner that was not run fails} -body {
    sizing::inputs [fake_run] ss
} -cleanup {
    removeDirectory sizing_run
} -returnCodes error -match glob -result {the run in *sizing_run has no output of bench column at ss}

# Refuse a missing or garbled report
test inputs-no-report {a run without report.json fails} -body {
    sizing::inputs [fake_run {} ""]
} -cleanup {
    removeDirectory sizing_run
} -returnCodes error -match glob -result {no report.json in *sizing_run}

foreach {name says} {
    cut_off {cut off}
    no_value {missing the verdict's value}
    no_verdict {without a verdict}
    blank blank
    text {a line of text}
    stray_word {an object with a stray word inside}
    trailing_word {an object and a word after it}
    second {two objects}
    array {an array}
    string {a string}
} {
    test inputs-report-$name "a report.json that is $says fails" -body {
        sizing::inputs [fake_run {} [bench::slurp [file join $cases sizing_report_$name.json]]]
    } -cleanup {
        removeDirectory sizing_run
    } -returnCodes error -match glob -result {*sizing_run/report.json is not a sign-off report}
}

# Refuse missing figures
foreach figure {column.cin_kit_fF column.load_fF fanout.c_unit_fF} {
    test inputs-missing-$figure "a run without $figure fails" -body {
        sizing::inputs [fake_run [list $figure {}]]
    } -cleanup {
        removeDirectory sizing_run
    } -returnCodes error -match glob -result "*command.log has no figure [lindex [split $figure .] 1]"
}

test inputs-missing-log {a run without the fanout bench's log fails} -body {
    set top [fake_run]
    file delete [file join $top spec fanout tt command.log]
    sizing::inputs $top
} -cleanup {
    removeDirectory sizing_run
} -returnCodes error -match glob -result {the run in *sizing_run has no output of bench fanout at tt}

# Refuse figures that are not positive numbers
foreach {figure value} {
    column.load_fF large
    column.cin_kit_fF nan
    fanout.c_unit_fF 2,5331
} {
    test inputs-text-$figure "$figure of '$value' fails" -body {
        sizing::inputs [fake_run [list $figure $value]]
    } -cleanup {
        removeDirectory sizing_run
    } -returnCodes error -match glob -result "[lindex [split $figure .] 1] in *command.log is '$value', which is not a finite number"
}

foreach {figure value} {
    column.cin_kit_fF 0
    column.cin_kit_fF -8.1677
    column.load_fF 0.0
    column.load_fF -521.849
    fanout.c_unit_fF 0
    fanout.c_unit_fF -2.5331
    column.load_fF 1e400
    fanout.c_unit_fF 1e400
} {
    test inputs-value-$figure-$value "$figure of $value fails" -body {
        sizing::inputs [fake_run [list $figure $value]]
    } -cleanup {
        removeDirectory sizing_run
    } -returnCodes error -result "$figure at tt is $value, not a positive capacitance"
}

test inputs-smallest {a figure of 1e-6 fF is still a capacitance} -body {
    dict get [sizing::inputs [fake_run {fanout.c_unit_fF 1e-6}]] c_unit_fF
} -cleanup {
    removeDirectory sizing_run
} -result 1e-6

# Read the skew figures of a run
test skew-inputs-read {the slice's lines and clkbuf_16's arrivals with resistance are read, not their neighbours} -body {
    set inputs [sizing::skew_inputs [fake_run]]
    list [dict keys $inputs] [places {8.1677 521.849 2.5331 25.0870 22.0695 479.091 375.326 11.2583 13.2805} [dict values $inputs]]
} -cleanup {
    removeDirectory sizing_run
} -result {{cin_fF load_fF c_unit_fF tau_rise_ps tau_fall_ps kit_rise_ps kit_fall_ps intercept_rise_ps intercept_fall_ps} 1}

test skew-inputs-rivals {a run without the rivals' figures gives no skew figures} -body {
    sizing::skew_inputs [fake_run {column.load_fF {}}]
} -cleanup {
    removeDirectory sizing_run
} -returnCodes error -match glob -result {*command.log has no figure load_fF}

set skew_figures {
    fanout.slice_tau_rise_ps fanout.slice_tau_fall_ps
    fanout.slice_intercept_rise_ps fanout.slice_intercept_fall_ps
    spine.clkbuf_16_rc_upstream_rise_row63_ps spine.clkbuf_16_rc_upstream_fall_row63_ps
}
foreach figure $skew_figures {
    set name [lindex [split $figure .] 1]
    test skew-inputs-missing-$name "a run without $figure fails" -body {
        sizing::skew_inputs [fake_run [list $figure {}]]
    } -cleanup {
        removeDirectory sizing_run
    } -returnCodes error -match glob -result "*command.log has no figure $name"

    foreach value {nan slow} {
        test skew-inputs-$value-$name "$figure of '$value' fails" -body {
            sizing::skew_inputs [fake_run [list $figure $value]]
        } -cleanup {
            removeDirectory sizing_run
        } -returnCodes error -match glob -result "$name in *command.log is '$value', which is not a finite number"
    }

    test skew-inputs-huge-$name "$figure of 1e400 fails" -body {
        sizing::skew_inputs [fake_run [list $figure 1e400]]
    } -cleanup {
        removeDirectory sizing_run
    } -returnCodes error -match glob -result "$figure at tt is 1e400, not *"
}

foreach figure {
    fanout.slice_tau_rise_ps fanout.slice_tau_fall_ps
    spine.clkbuf_16_rc_upstream_rise_row63_ps spine.clkbuf_16_rc_upstream_fall_row63_ps
} {
    foreach value {0 0.0 -375.326} {
        test skew-inputs-value-[lindex [split $figure .] 1]-$value "$figure of $value fails" -body {
            sizing::skew_inputs [fake_run [list $figure $value]]
        } -cleanup {
            removeDirectory sizing_run
        } -returnCodes error -result "$figure at tt is $value, not above zero"
    }
}

test skew-inputs-intercepts {intercepts of zero and below are read as they are} -body {
    set inputs [sizing::skew_inputs [fake_run {fanout.slice_intercept_rise_ps 0 fanout.slice_intercept_fall_ps -2.5}]]
    list [dict get $inputs intercept_rise_ps] [dict get $inputs intercept_fall_ps]
} -cleanup {
    removeDirectory sizing_run
} -result {0.0 -2.5}

# Read sizes files
test read-committed {layout/sizes.tcl reads as the five drivers} -body {
    dict keys [sizing::read [file join $project layout sizes.tcl]]
} -result {spine_inv1 spine_chain2 spine_chain3 spine_chain4 spine_inv_large}

test read-missing {a missing sizes file fails} -body {
    sizing::read [file join $cases sizing_no_such.tcl]
} -returnCodes error -match glob -result {no sizes file at *sizing_no_such.tcl}

test read-garbled {a sizes file cut off part way fails} -body {
    sizing::read [file join $cases sizing_garbled.tcl]
} -returnCodes error -match glob -result {*sizing_garbled.tcl does not read as a sizes file: *}

test read-no-drivers {a sizes file without drivers fails} -body {
    sizing::read [file join $cases sizing_no_drivers.tcl]
} -returnCodes error -match glob -result {*sizing_no_drivers.tcl does not read as a sizes file: *drivers*}

test read-empty-drivers {a sizes file with an empty drivers list fails} -body {
    sizing::read [file join $cases sizing_empty_drivers.tcl]
} -returnCodes error -match glob -result {*sizing_empty_drivers.tcl sizes no drivers}

test read-stage-count {a driver with fewer pairs than N fails} -body {
    sizing::read [file join $cases sizing_stage_count.tcl]
} -returnCodes error -match glob -result {*sizing_stage_count.tcl: driver spine_chain3 has 2 stages, not 3}

test read-no-real {a driver without its real sizes fails} -body {
    sizing::read [file join $cases sizing_no_real.tcl]
} -returnCodes error -match glob -result {*sizing_no_real.tcl: driver spine_chain2 has no real}

test read-fraction {a stage of 12.89 pairs fails} -body {
    sizing::read [file join $cases sizing_fraction.tcl]
} -returnCodes error -match glob -result {*sizing_fraction.tcl: driver spine_chain3 has a stage of '12.89' pairs}

test read-zero {a stage of 0 pairs fails} -body {
    sizing::read [file join $cases sizing_zero_pairs.tcl]
} -returnCodes error -match glob -result {*sizing_zero_pairs.tcl: driver spine_chain2 has a stage of '0' pairs}

test read-safe {a sizes file that runs a program fails without running it} -body {
    sizing::read [file join $cases sizing_exec.tcl]
} -returnCodes error -match glob -result {*sizing_exec.tcl does not read as a sizes file: invalid command name "exec"}

# Read the skewed drivers of sizes files
test read-skewed-none {a sizes file without a skewed block gives no skewed drivers} -body {
    dict size [sizing::read_skewed [file join $cases sizing_no_skewed.tcl]]
} -result 0

test read-skewed {a sizes file with a skewed block gives its factors and fingers} -body {
    set sized [dict get [sizing::read_skewed [file join $cases sizing_skewed.tcl]] spine_skew4]
    lmap key {N factors nfet pfet ratio} {dict get $sized $key}
} -result {4 {0.9 0.7 1.2 0.6} {3 10 21 84} {3 7 25 50} 0.7564}

test read-skewed-rivals {a sizes file with a skewed block still reads as the five rivals} -body {
    dict keys [sizing::read [file join $cases sizing_skewed.tcl]]
} -result {spine_inv1 spine_chain2 spine_chain3 spine_chain4 spine_inv_large}

test read-skewed-missing {a missing sizes file has no skewed drivers to read} -body {
    sizing::read_skewed [file join $cases sizing_no_such.tcl]
} -returnCodes error -match glob -result {no sizes file at *sizing_no_such.tcl}

test read-skewed-garbled {a garbled sizes file fails} -body {
    sizing::read_skewed [file join $cases sizing_garbled.tcl]
} -returnCodes error -match glob -result {*sizing_garbled.tcl does not read as a sizes file: *}

test read-skewed-safe {a sizes file that runs a program fails without running it} -body {
    sizing::read_skewed [file join $cases sizing_exec.tcl]
} -returnCodes error -match glob -result {*sizing_exec.tcl does not read as a sizes file: invalid command name "exec"}

foreach {name message} {
    no_factors       {skewed driver spine_skew4 has no factors}
    no_nfet          {skewed driver spine_skew4 has no nfet}
    no_pfet          {skewed driver spine_skew4 has no pfet}
    no_ratio         {skewed driver spine_skew4 has no ratio}
    word_ratio       {skewed driver spine_skew4 has a ratio of 'best'}
    factor_count     {skewed driver spine_skew4 has 3 factors, not 4}
    pfet_count       {skewed driver spine_skew4 has 5 pfet, not 4}
    zero_factor      {skewed driver spine_skew4 has a skew factor of '0'}
    word_factor      {skewed driver spine_skew4 has a skew factor of 'high'}
    zero_fingers     {skewed driver spine_skew4 has a stage of '0' fingers}
    fraction_fingers {skewed driver spine_skew4 has a stage of '2.5' fingers}
} {
    test read-skewed-[string map {_ -} $name] "sizing_skewed_$name.tcl is refused with its path" -body {
        sizing::read_skewed [file join $cases sizing_skewed_$name.tcl]
    } -returnCodes error -result "[file join $cases sizing_skewed_$name.tcl]: $message"
}

# Write and read back
test text-read-back {the text of the current sizes reads back to the same sizes} -setup {
    set drivers [sizing::drivers $current]
    set path [makeFile [sizing::text $current $drivers "the current figures"] sizing_sizes.tcl]
} -body {
    set read [sizing::read $path]
    list [expr {[all_pairs $read] eq [all_pairs $drivers]}] \
        [dict map {name sized} $read {dict get $sized N}] \
        [places [concat {*}[lmap {name sized} $drivers {dict get $sized real}]] \
            [concat {*}[lmap {name sized} $read {dict get $sized real}]]]
} -cleanup {
    removeFile sizing_sizes.tcl
} -result {1 {spine_inv1 1 spine_chain2 2 spine_chain3 3 spine_chain4 4 spine_inv_large 1} 1}

test text-figures {the text keeps the figures and their source} -body {
    set path [makeFile [sizing::text $current [sizing::drivers $current] "a test run"] sizing_sizes.tcl]
    committed_figures $path
} -cleanup {
    removeFile sizing_sizes.tcl
} -result {{cin_fF 8.1677 load_fF 521.8490 c_unit_fF 2.5331} {a test run}}

test text-committed {layout/sizes.tcl is exactly the text of its own figures and skew factors} -body {
    set path [file join $project layout sizes.tcl]
    expr {[own_text $path] eq [bench::slurp $path]}
} -result 1

test text-skewed {a sizes file with a skewed driver is exactly the text of its own figures and skew factors} -body {
    set skewed [sizing::skewed $skew_current {spine_skew4 {factors {0.9 0.7 1.2 0.6}}}]
    set path [makeFile [sizing::text $skew_current [sizing::drivers $current] "a test run" $skewed] sizing_sizes.tcl]
    list [expr {[own_text $path] eq [bench::slurp $path]}] [dict keys [lindex [committed_figures $path] 0]]
} -cleanup {
    removeFile sizing_sizes.tcl
} -result {1 {cin_fF load_fF c_unit_fF tau_rise_ps intercept_rise_ps tau_fall_ps intercept_fall_ps kit_rise_ps kit_fall_ps}}

test text-skewed-read-back {the text of a skewed driver reads back to its factors, fingers and ratio} -body {
    set skewed [sizing::skewed $skew_current {spine_skew4 {factors {0.9 0.7 1.2 0.6}}}]
    set path [makeFile [sizing::text $skew_current [sizing::drivers $current] "a test run" $skewed] sizing_sizes.tcl]
    set read [dict get [sizing::read_skewed $path] spine_skew4]
    list [lmap key {N factors nfet pfet ratio duty_pct rise_ps fall_ps} {dict get $read $key}] \
        [places [dict get $skewed spine_skew4 real_nfet] [dict get $read real_nfet]] \
        [places [dict get $skewed spine_skew4 error_pfet] [dict get $read error_pfet]]
} -cleanup {
    removeFile sizing_sizes.tcl
} -result {{4 {0.9 0.7 1.2 0.6} {3 10 21 84} {3 7 25 50} 0.7564 23.8 360.6 283.9} 1 1}

test text-no-skewed {the text without skewed drivers has no skewed block} -body {
    sizing::read_skewed [makeFile [sizing::text $skew_current [sizing::drivers $current] "a test run"] sizing_sizes.tcl]
} -cleanup {
    removeFile sizing_sizes.tcl
} -result {}

test write-run {sizing::write sizes a run and names it as the source} -setup {
    set top [fake_run]
    small_grid
} -body {
    set path [file join $top sizes.tcl]
    sizing::write $top $path
    list [all_pairs [sizing::read $path]] [string match "*the sign-off run in $top*" [bench::slurp $path]] \
        [dict get [sizing::read_skewed $path] spine_skew4 factors]
} -cleanup {
    full_grid
    removeDirectory sizing_run
} -output "sizing: spine_skew4 factors 1.0 1.0 1.4 0.6, nfet 3 8 17 81, pfet 3 8 23 48,\
predicted 358.0 / 294.4 ps (rise / fall), ratio 0.7844, duty 19.5 %\nsizing: wrote [file join [temporaryDirectory] sizing_run sizes.tcl]\n" \
    -result {{spine_inv1 3 spine_chain2 {3 26} spine_chain3 {3 13 52} spine_chain4 {3 9 26 73} spine_inv_large 26} 1 {1.0 1.0 1.4 0.6}}

test write-keeps-factors {sizing::write keeps the skew factors that the sizes file holds} -setup {
    set top [fake_run]
    small_grid
} -body {
    set path [file join $top sizes.tcl]
    file copy [file join $cases sizing_skewed.tcl] $path
    sizing::write $top $path
    set sized [dict get [sizing::read_skewed $path] spine_skew4]
    list [dict get $sized factors] [dict get $sized nfet] [dict get $sized pfet]
} -cleanup {
    full_grid
    removeDirectory sizing_run
} -match glob -output "sizing: spine_skew4 factors 0.9 0.7 1.2 0.6, *\nsizing: wrote *" \
    -result {{0.9 0.7 1.2 0.6} {3 10 21 84} {3 7 25 50}}

test write-search {sizing::write searches over the held factors when asked to} -setup {
    set top [fake_run]
    small_grid
} -body {
    set path [file join $top sizes.tcl]
    file copy [file join $cases sizing_skewed.tcl] $path
    sizing::write $top $path "" 1
    dict get [sizing::read_skewed $path] spine_skew4 factors
} -cleanup {
    full_grid
    removeDirectory sizing_run
} -match glob -output "sizing: spine_skew4 factors 1.0 1.0 1.4 0.6, *\nsizing: wrote *" -result {1.0 1.0 1.4 0.6}

test write-rivals-file {sizing::write searches for a skewed driver that the sizes file lacks} -setup {
    set top [fake_run]
    small_grid
} -body {
    set path [file join $top sizes.tcl]
    file copy [file join $cases sizing_no_skewed.tcl] $path
    sizing::write $top $path
    dict get [sizing::read_skewed $path] spine_skew4 factors
} -cleanup {
    full_grid
    removeDirectory sizing_run
} -match glob -output * -result {1.0 1.0 1.4 0.6}

test write-garbled-skewed {sizing::write leaves a sizes file with a garbled skewed block as it is} -setup {
    set top [fake_run]
    small_grid
} -body {
    set path [file join $top sizes.tcl]
    file copy [file join $cases sizing_skewed_zero_factor.tcl] $path
    list [catch {sizing::write $top $path} message] $message [expr {[bench::slurp $path] eq [bench::slurp [file join $cases sizing_skewed_zero_factor.tcl]]}]
} -cleanup {
    full_grid
    removeDirectory sizing_run
} -match glob -result {1 {*sizes.tcl: skewed driver spine_skew4 has a skew factor of '0'} 1}

test write-skew-missing {sizing::write writes nothing for a run without clkbuf_16's arrivals} -setup {
    set top [fake_run {spine.clkbuf_16_rc_upstream_fall_row63_ps {}}]
} -body {
    set path [file join $top sizes.tcl]
    list [catch {sizing::write $top $path}] [file exists $path]
} -cleanup {
    removeDirectory sizing_run
} -result {1 0}

test write-no-report {sizing::write writes nothing for a run without report.json} -setup {
    set top [fake_run {} ""]
} -body {
    set path [file join $top sizes.tcl]
    list [catch {sizing::write $top $path}] [file exists $path]
} -cleanup {
    removeDirectory sizing_run
} -result {1 0}

# Run the command line
test script-write {the command line writes the sizes and exits 0} -setup {
    set top [fake_run]
} -body {
    set path [file join $top sizes.tcl]
    lassign [run_script [file join $project study sizing.tcl] $top $path "a test run"] code output
    list $code $output [dict get [sizing::read $path] spine_chain4 pairs] [dict get [sizing::read_skewed $path] spine_skew4 nfet]
} -cleanup {
    removeDirectory sizing_run
} -match glob -result {0 {sizing: spine_skew4 factors 0.9 0.7 1.2 0.6, nfet 3 10 21 84, pfet 3 7 25 50, predicted 360.6 / 283.9 ps (rise / fall), ratio 0.7564, duty 23.8 %
sizing: wrote *sizes.tcl} {3 9 26 73} {3 10 21 84}}

test script-refuse {the command line exits 1 on a garbled report} -setup {
    set top [fake_run {} [bench::slurp [file join $cases sizing_report_cut_off.json]]]
} -body {
    run_script [file join $project study sizing.tcl] $top [file join $top sizes.tcl]
} -cleanup {
    removeDirectory sizing_run
} -match glob -result {1 {sizing: *report.json is not a sign-off report}}

test script-keeps-factors {the command line keeps the held skew factors and exits 0} -setup {
    set top [fake_run]
} -body {
    set path [file join $top sizes.tcl]
    file copy [file join $cases sizing_skewed.tcl] $path
    lassign [run_script [file join $project study sizing.tcl] $top $path "a test run"] code output
    list $code [lindex [split $output \n] 0] [string match "*from a test run (make sizes)*" [bench::slurp $path]]
} -cleanup {
    removeDirectory sizing_run
} -result {0 {sizing: spine_skew4 factors 0.9 0.7 1.2 0.6, nfet 3 10 21 84, pfet 3 7 25 50, predicted 360.6 / 283.9 ps (rise / fall), ratio 0.7564, duty 23.8 %} 1}

test script-search-usage {the command line wants two or three arguments after --search} -body {
    run_script [file join $project study sizing.tcl] --search only_one
} -result {2 {usage: tclsh study/sizing.tcl [--search] RUN_FOLDER SIZES_FILE [SOURCE]}}

test script-usage {the command line wants two or three arguments} -body {
    run_script [file join $project study sizing.tcl] only_one
} -result {2 {usage: tclsh study/sizing.tcl [--search] RUN_FOLDER SIZES_FILE [SOURCE]}}

cleanupTests

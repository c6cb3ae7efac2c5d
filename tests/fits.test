# Fanout fit tables and plots

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
source [file join [file dirname [file normalize [info script]]] script.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
source [file join $project study fits.tcl]
source [file join $project study results.tcl]

# Lay out a run folder from the case, whose command logs are kept as .txt
# because the repository ignores *.log
proc case_run {name} {
    set folder [makeDirectory $name]
    foreach path [glob [file join $::here cases fits_run spec * * *]] {
        set relative [lrange [file split $path] end-2 end]
        set target [file join $folder spec {*}$relative]
        if {[file tail $path] eq "command.txt"} {
            set target [file join [file dirname $target] command.log]
        }
        file mkdir [file dirname $target]
        file copy -force $path $target
    }
    return $folder
}
set run [case_run fits_run]
puts "fits tests: tables, plots and the results page from tests/cases/fits_run, laid out in $run"

# Run the command line, giving its exit code and output
proc run_fits {args} {
    run_script [file join $::project study fits.tcl] {*}$args
}

# Copy the case run so that one file can be changed
proc copied_run {} {
    return [case_run fits_copy]
}

test fits-print {the command line prints the loads, fits and the best N at each corner} -body {
    lassign [run_fits $run $run] code output
    list $code [regexp -line {^\s+tt\s+2\.5331\s+8\.1677\s+521\.849\s+63\.892$} $output] \
        [regexp -all -line {^fits: best N at (tt|ss|ff) = 4$} $output] \
        [regexp -line {^solver: best N = 3$} $output]
} -result {0 1 3 1}

test fits-plot {every case at every corner gets a plot} -setup {
    set folder [makeDirectory fits_plots]
} -body {
    set written [fits::plot $run $folder]
    list [llength $written] [llength [glob -directory $folder *.svg]] \
        [string match *<svg* [bench::slurp [file join $folder fit_nor2_B_ss.svg]]]
} -cleanup {
    removeDirectory fits_plots
} -result {18 18 1}

test fits-plot-line {the plotted line is the bench's fit} -setup {
    set folder [makeDirectory fits_plots]
} -body {
    fits::plot $run $folder
    set script [bench::slurp [file join $folder fits.gp]]
    regexp {unit at tt: d = ([0-9.]+) ps \+ ([0-9.]+) ps x h} $script -> intercept slope
    list [format %.3f $slope] [format %.3f [figure::read $run fanout.unit_tau_ps tt]] \
        [format %.2f $intercept] [format %.2f [figure::read $run fanout.unit_intercept_ps tt]]
} -cleanup {
    removeDirectory fits_plots
} -result {27.305 27.305 18.67 18.67}

test fits-plot-no-gnuplot {plotting without gnuplot fails} -setup {
    set folder [makeDirectory fits_plots]
    set saved $::env(PATH)
    set ::env(PATH) [file join $folder nowhere]
    auto_reset
} -body {
    fits::plot $run $folder
} -cleanup {
    set ::env(PATH) $saved
    auto_reset
    removeDirectory fits_plots
} -returnCodes error -result {gnuplot is not installed, so the fits cannot be plotted}

test fits-plot-empty {a gnuplot that writes empty plots fails} -setup {
    set folder [makeDirectory fits_plots]
    set bin [makeDirectory fits_bin]
    file copy -force [file join $here cases fits_empty_gnuplot.sh] [file join $bin gnuplot]
    file attributes [file join $bin gnuplot] -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $bin:$saved
    auto_reset
} -body {
    fits::plot $run $folder
} -cleanup {
    set ::env(PATH) $saved
    auto_reset
    removeDirectory fits_bin
    removeDirectory fits_plots
} -returnCodes error -match glob -result {gnuplot wrote no plot at *fits_plots/fit_*.svg}

test fits-plot-no-points {a corner without its points fails} -setup {
    set copy [copied_run]
    file delete [file join $copy spec fanout ss points.tsv]
    set folder [makeDirectory fits_plots]
} -body {
    fits::plot $copy $folder
} -cleanup {
    removeDirectory fits_copy
    removeDirectory fits_plots
} -returnCodes error -match glob -result {no fanout points at *ss*points.tsv}

test fits-plot-missing-case {a corner without one case fails} -setup {
    set copy [copied_run]
    set path [file join $copy spec fanout ff points.tsv]
    set lines [lsearch -all -inline -not [split [string trim [bench::slurp $path]] \n] nor2_A*]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    set folder [makeDirectory fits_plots]
} -body {
    fits::plot $copy $folder
} -cleanup {
    removeDirectory fits_copy
    removeDirectory fits_plots
} -returnCodes error -result {the ff points hold no case nor2_A}

test fits-missing-figure {a missing figure stops the command line} -setup {
    set copy [copied_run]
    set path [file join $copy spec fanout ss command.log]
    set lines [lsearch -all -inline -not [split [bench::slurp $path] \n] slice_p_inv*]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
} -body {
    lassign [run_fits $copy $copy] code output
    list $code [lindex [split $output \n] end]
} -cleanup {
    removeDirectory fits_copy
} -match glob -result {1 {fits: *command.log has no figure slice_p_inv}}

test fits-usage {the command line wants two or three arguments} -body {
    run_fits $run
} -result {2 {usage: tclsh study/fits.tcl FANOUT_RUN COLUMN_RUN ?PLOT_FOLDER?}}

test results-fits {the results page holds both templates at three corners and the example} -body {
    set lines [results::fits $run]
    list [llength [lsearch -all $lines "   * - spine_inv_unit"]] \
        [llength [lsearch -all $lines "   * - spine_nand2_unit"]] \
        [lrange $lines [lsearch $lines "   * - best N"] end]
} -result {3 9 {{   * - best N} {     -} {     - 3} {     - 4} {     - 4} {     - 4} {     - 4} {     - 4} {     - 4}}}

test results-fits-table {the table's first row is the slide's and the fitted columns follow} -body {
    set lines [results::fits $run]
    set first [lsearch $lines "   * - 1"]
    lrange $lines $first [expr {$first + 7}]
} -result {{   * - 1} {     - 4.00} {     - 5.13} {     - 5.48} {     - 5.83} {     - 4.99} {     - 5.06} {     - 4.98}}

# Expected rho from a separate bisection of p_inv + rho (1 - ln rho) = 0
test results-fits-rho {the stage table's last row gives rho at each column's p_inv} -body {
    set lines [results::fits $run]
    set first [lsearch -exact $lines "   * - rho"]
    lrange $lines $first [expr {$first + 7}]
} -result {{   * - rho} {     - 2.718} {     - 3.266} {     - 3.432} {     - 3.591} {     - 3.199} {     - 3.231} {     - 3.195}}

removeDirectory fits_run
cleanupTests

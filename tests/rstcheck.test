# reStructuredText checker tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] scratch.tcl]
source [file join [file dirname [file normalize [info script]]] script.tcl]
configure -tmpdir [scratch_folder] -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set checker [file join [file dirname $here] study rstcheck.py]

proc check_case {args} {
    run_command python3 $::checker {*}[lmap name $args {file join $::cases $name}]
}

puts "rstcheck: checking cases in $cases"

# Pass clean files
test clean-table {a list-table whose rows all have three cells passes} -body {
    check_case rstcheck_table.rst
} -match glob -result {0 {rstcheck: *rstcheck_table.rst parses without warnings}}

test info-only {a duplicate section title, an INFO message, passes} -body {
    check_case rstcheck_same_title.rst
} -match glob -result {0 {rstcheck: *rstcheck_same_title.rst parses without warnings}}

# Refuse broken files
test short-underline {a title underline one character short, a WARNING, fails} -body {
    check_case rstcheck_short_underline.rst
} -match glob -result {1 {*rstcheck_short_underline.rst:2: (WARNING/2) Title underline too short.*rstcheck: *has docutils messages of level WARNING or above}}

test broken-table {a list-table row with a + bullet fails, naming the file and line} -body {
    check_case rstcheck_broken_table.rst
} -match glob -result {1 {*rstcheck_broken_table.rst:4: (ERROR/3) Error parsing content block for the "list-table" directive*rstcheck: *has docutils messages of level WARNING or above}}

test local-config {a docutils.conf in the working folder cannot hide a WARNING} -setup {
    set folder [makeDirectory rstcheck_config]
    file copy -force [file join $cases rstcheck_docutils.conf] [file join $folder docutils.conf]
    cd $folder
} -body {
    check_case rstcheck_short_underline.rst
} -cleanup {
    cd $here
    removeDirectory rstcheck_config
} -match glob -result {1 {*(WARNING/2) Title underline too short.*}}

test missing-file {a file that does not exist fails} -body {
    check_case rstcheck_no_such.rst
} -match glob -result {1 {rstcheck: no file at *rstcheck_no_such.rst}}

test not-utf8 {a file in Latin-1 fails} -body {
    check_case rstcheck_latin1.rst
} -match glob -result {1 {rstcheck: *rstcheck_latin1.rst is not UTF-8 text *}}

test no-argument {no argument gives the usage line} -body {
    run_command python3 $checker
} -result {2 {usage: python3 study/rstcheck.py FILE}}

test two-arguments {a second file gives the usage line} -body {
    check_case rstcheck_table.rst rstcheck_table.rst
} -result {2 {usage: python3 study/rstcheck.py FILE}}

cleanupTests

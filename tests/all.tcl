# arrtune test suite

package require tcltest 2.5
namespace import ::tcltest::*

set suite 1
set started [clock milliseconds]
configure -testdir [file dirname [file normalize [info script]]] -file *.test -singleproc 1 \
    -verbose {start pass skip error} {*}$argv

# Count the tests of every file
# The hook runs once at the end of each file and once more for the whole run, so a
# file that stops before its end shows up as one hook call fewer than files sourced.
set hook_calls 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    variable numTestFiles
    array set ::totals [array get numTests]
    set ::sourced $numTestFiles
    incr ::hook_calls
}

runAllTests

# Add the files that stopped early to the failures
set broken [expr {$sourced - ($hook_calls - 1)}]
set passed $totals(Passed)
set failed [expr {$totals(Failed) + $broken}]
if {$broken > 0} {
    puts "$broken test file(s) stopped early with an error"
}

# Run the pytest files of the rule deck
# pytest's own summary is read for its counts; a run that prints none counts as one failure.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set pytest_files [glob -nocomplain -directory [configure -testdir] test_*.py]
if {[llength $pytest_files] > 0} {
    puts "all.tcl: running pytest on [llength $pytest_files] file(s)"
    flush stdout
    set code [catch {exec $python -m pytest -v -p no:cacheprovider {*}$pytest_files 2>@1} output]
    puts $output
    set summary [lindex [split [string trim $output] \n] end]
    set counted 0
    foreach {kind variable} {passed passed failed failed error failed errors failed} {
        if {[regexp "(\\d+) $kind" $summary -> count]} {
            incr $variable $count
            incr counted $count
        }
    }
    if {$counted == 0 || ($code != 0 && ![regexp {failed|error} $summary])} {
        puts "all.tcl: pytest gave no usable summary"
        incr failed
    }
}
if {[info exists scratch]} {
    file delete -force $scratch
}

puts [format "Tests took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

# Sum up the known misses
# They stay out of the counts, but a broken declaration or an unknown outcome is a
# failure. The work is done in a proc to keep clear of the test files' globals.
proc summarize_misses {} {
    set outcomes [expr {[info exists ::misses::outcomes] ? $::misses::outcomes : {}}]
    set named [dict create passes {} fails {} errored {} broken {}]
    foreach outcome $outcomes {
        lassign $outcome name state
        if {$state ni {passes fails errored}} {
            set state broken
        }
        dict lappend named $state $name
    }
    dict with named {
        set ran [expr {[llength $passes] + [llength $fails] + [llength $errored]}]
        puts "Known misses: $ran ran, [expr {[llength $fails] + [llength $errored]}] still fail, [llength $passes] pass"
        if {[llength $errored] > 0} {
            puts "Known misses that errored: [join $errored {, }]"
        }
        if {[llength $passes] > 0} {
            puts "Known misses that pass and should be promoted: [join $passes {, }]"
        }
        if {[llength $broken] > 0} {
            puts "Known misses that are broken, counted as failures: [join $broken {, }]"
        }
    }
    return [llength [dict get $named broken]]
}
incr failed [summarize_misses]

puts "$totals(Skipped) skipped"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

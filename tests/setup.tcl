# Test setup

package require tcltest 2.5
namespace import -force ::tcltest::*

# Load arrtune from this tree
set root [file normalize [file join [file dirname [info script]] ..]]
set library [file join $root lib]
if {$library ni $auto_path} {
    lappend auto_path $library
}
package require arrtune
cd $root
set cases [file join $root tests cases]

# Report each test as it starts and ends
configure -verbose {start pass skip error} {*}$argv

# Keep made files out of the tree
if {![info exists scratch]} {
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] arrtune-tests-[pid]]
    file mkdir $scratch
    configure -tmpdir $scratch
}

# Run the known misses only when asked
# Name the constraint on the command line to run them: -constraints knownMiss
testConstraint knownMiss [expr {"knownMiss" in [configure -constraints]}]

# Compare numbers to a relative tolerance
proc matches_within {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach wanted $expected found $actual {
        if {![string is double -strict $found] || ![string is double -strict $wanted]} {
            return 0
        }
        if {abs($found - $wanted) > $tolerance * abs($wanted)} {
            return 0
        }
    }
    return 1
}
customMatch close {matches_within 1e-9}
customMatch percent {matches_within 0.01}

# End a test file
# A file run on its own also removes the scratch folder; all.tcl does that for the suite.
proc finish {} {
    cleanupTests
    if {![info exists ::suite]} {
        file delete -force $::scratch
    }
}
